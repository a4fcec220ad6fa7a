* -----------------------------------------------------------------------------
* rowdec.spice  128-row static decoder and wordline drivers
* -----------------------------------------------------------------------------
* Row r is 64*A6 + 8*A[5:3] + A[2:0]. Each row gate is a NAND3 of one line
* from each predecoder and its sector enable, and the sector enable carries EN,
* so no wordline can rise while EN is low. The gates below are private to this
* cell, one fixed size each.

.subckt rowdec A0 A1 A2 A3 A4 A5 A6 EN
+ WL0   WL1   WL2   WL3   WL4   WL5   WL6   WL7   WL8   WL9   WL10  WL11  WL12  WL13  WL14  WL15
+ WL16  WL17  WL18  WL19  WL20  WL21  WL22  WL23  WL24  WL25  WL26  WL27  WL28  WL29  WL30  WL31
+ WL32  WL33  WL34  WL35  WL36  WL37  WL38  WL39  WL40  WL41  WL42  WL43  WL44  WL45  WL46  WL47
+ WL48  WL49  WL50  WL51  WL52  WL53  WL54  WL55  WL56  WL57  WL58  WL59  WL60  WL61  WL62  WL63
+ WL64  WL65  WL66  WL67  WL68  WL69  WL70  WL71  WL72  WL73  WL74  WL75  WL76  WL77  WL78  WL79
+ WL80  WL81  WL82  WL83  WL84  WL85  WL86  WL87  WL88  WL89  WL90  WL91  WL92  WL93  WL94  WL95
+ WL96  WL97  WL98  WL99  WL100 WL101 WL102 WL103 WL104 WL105 WL106 WL107 WL108 WL109 WL110 WL111
+ WL112 WL113 WL114 WL115 WL116 WL117 WL118 WL119 WL120 WL121 WL122 WL123 WL124 WL125 WL126 WL127
+ VDD VSS

* predecoders
XPL A0 A1 A2 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 VDD VSS rowdec_predec
XPH A3 A4 A5 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD VSS rowdec_predec

* sector enables
XS6B A6   A6B       VDD VSS rowdec_inva
XS6T A6B  A6T       VDD VSS rowdec_inva
XSG0 A6B  EN   SEB0 VDD VSS rowdec_nand2
XSG1 A6T  EN   SEB1 VDD VSS rowdec_nand2
XSD0 SEB0 SE0       VDD VSS rowdec_invs
XSD1 SEB1 SE1       VDD VSS rowdec_invs

* sector enable lines, 64 row pitches each
CSE0 SE0 VSS {15f*sw_fox_cap}
CSE1 SE1 VSS {15f*sw_fox_cap}

* row gates, eight rows a group
XR00 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH0 SE0 WL0   WL1   WL2   WL3   WL4   WL5   WL6   WL7   VDD VSS rowdec_octet
XR01 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH1 SE0 WL8   WL9   WL10  WL11  WL12  WL13  WL14  WL15  VDD VSS rowdec_octet
XR02 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH2 SE0 WL16  WL17  WL18  WL19  WL20  WL21  WL22  WL23  VDD VSS rowdec_octet
XR03 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH3 SE0 WL24  WL25  WL26  WL27  WL28  WL29  WL30  WL31  VDD VSS rowdec_octet
XR04 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH4 SE0 WL32  WL33  WL34  WL35  WL36  WL37  WL38  WL39  VDD VSS rowdec_octet
XR05 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH5 SE0 WL40  WL41  WL42  WL43  WL44  WL45  WL46  WL47  VDD VSS rowdec_octet
XR06 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH6 SE0 WL48  WL49  WL50  WL51  WL52  WL53  WL54  WL55  VDD VSS rowdec_octet
XR07 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH7 SE0 WL56  WL57  WL58  WL59  WL60  WL61  WL62  WL63  VDD VSS rowdec_octet
XR10 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH0 SE1 WL64  WL65  WL66  WL67  WL68  WL69  WL70  WL71  VDD VSS rowdec_octet
XR11 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH1 SE1 WL72  WL73  WL74  WL75  WL76  WL77  WL78  WL79  VDD VSS rowdec_octet
XR12 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH2 SE1 WL80  WL81  WL82  WL83  WL84  WL85  WL86  WL87  VDD VSS rowdec_octet
XR13 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH3 SE1 WL88  WL89  WL90  WL91  WL92  WL93  WL94  WL95  VDD VSS rowdec_octet
XR14 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH4 SE1 WL96  WL97  WL98  WL99  WL100 WL101 WL102 WL103 VDD VSS rowdec_octet
XR15 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH5 SE1 WL104 WL105 WL106 WL107 WL108 WL109 WL110 WL111 VDD VSS rowdec_octet
XR16 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH6 SE1 WL112 WL113 WL114 WL115 WL116 WL117 WL118 WL119 VDD VSS rowdec_octet
XR17 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PH7 SE1 WL120 WL121 WL122 WL123 WL124 WL125 WL126 WL127 VDD VSS rowdec_octet

.ends rowdec

* =============================================================================
* 3-to-8 predecoder
* =============================================================================

.subckt rowdec_predec A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS

* address true and complement
XB0 A0  A0B VDD VSS rowdec_inva
XB1 A1  A1B VDD VSS rowdec_inva
XB2 A2  A2B VDD VSS rowdec_inva
XT0 A0B A0T VDD VSS rowdec_invt
XT1 A1B A1T VDD VSS rowdec_invt
XT2 A2B A2T VDD VSS rowdec_invt

* line decode
XN0 A0B A1B A2B P0B VDD VSS rowdec_nand3
XN1 A0T A1B A2B P1B VDD VSS rowdec_nand3
XN2 A0B A1T A2B P2B VDD VSS rowdec_nand3
XN3 A0T A1T A2B P3B VDD VSS rowdec_nand3
XN4 A0B A1B A2T P4B VDD VSS rowdec_nand3
XN5 A0T A1B A2T P5B VDD VSS rowdec_nand3
XN6 A0B A1T A2T P6B VDD VSS rowdec_nand3
XN7 A0T A1T A2T P7B VDD VSS rowdec_nand3

* line drivers
XD0 P0B P0 VDD VSS rowdec_invp
XD1 P1B P1 VDD VSS rowdec_invp
XD2 P2B P2 VDD VSS rowdec_invp
XD3 P3B P3 VDD VSS rowdec_invp
XD4 P4B P4 VDD VSS rowdec_invp
XD5 P5B P5 VDD VSS rowdec_invp
XD6 P6B P6 VDD VSS rowdec_invp
XD7 P7B P7 VDD VSS rowdec_invp

* predecoded lines, the height of both sectors
CP0 P0 VSS {30f*sw_fox_cap}
CP1 P1 VSS {30f*sw_fox_cap}
CP2 P2 VSS {30f*sw_fox_cap}
CP3 P3 VSS {30f*sw_fox_cap}
CP4 P4 VSS {30f*sw_fox_cap}
CP5 P5 VSS {30f*sw_fox_cap}
CP6 P6 VSS {30f*sw_fox_cap}
CP7 P7 VSS {30f*sw_fox_cap}

.ends rowdec_predec

* =============================================================================
* Eight rows on one upper line and one sector enable
* =============================================================================

.subckt rowdec_octet P0 P1 P2 P3 P4 P5 P6 P7 PH SE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 VDD VSS

XG0 P0 PH SE G0 VDD VSS rowdec_nand3
XG1 P1 PH SE G1 VDD VSS rowdec_nand3
XG2 P2 PH SE G2 VDD VSS rowdec_nand3
XG3 P3 PH SE G3 VDD VSS rowdec_nand3
XG4 P4 PH SE G4 VDD VSS rowdec_nand3
XG5 P5 PH SE G5 VDD VSS rowdec_nand3
XG6 P6 PH SE G6 VDD VSS rowdec_nand3
XG7 P7 PH SE G7 VDD VSS rowdec_nand3

XW0 G0 WL0 VDD VSS rowdec_invw
XW1 G1 WL1 VDD VSS rowdec_invw
XW2 G2 WL2 VDD VSS rowdec_invw
XW3 G3 WL3 VDD VSS rowdec_invw
XW4 G4 WL4 VDD VSS rowdec_invw
XW5 G5 WL5 VDD VSS rowdec_invw
XW6 G6 WL6 VDD VSS rowdec_invw
XW7 G7 WL7 VDD VSS rowdec_invw

.ends rowdec_octet

* =============================================================================
* Gates
* =============================================================================
* Contacted diffusion is 0.29 um long and the uncontacted node inside a stack
* 0.15 um. The last input of each NAND is on the device next to the output.
* The sizes are fixed rather than passed as parameters, because ngspice
* expands a parameterised subcircuit afresh for every instance, which made
* the two decoders take minutes to load.

* address input
.subckt rowdec_inva A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2.3 fF pin load, light enough for a kit buf_2
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ half the PMOS for a centred trip point
.ends rowdec_inva

* address true buffer
.subckt rowdec_invt A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four predecoder inputs and local wire, about 12 fF
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the PMOS
.ends rowdec_invt

* predecoded line driver
.subckt rowdec_invp A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 16 row gates and 200 um of line, about 70 fF, settled well inside the half period
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ half the PMOS
.ends rowdec_invp

* sector enable driver
.subckt rowdec_invs A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ 64 row gates and 100 um of line, about 170 fF, risen within 0.1 ns at tt
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the falling edge ends the wordline and is less critical
.ends rowdec_invs

* wordline driver
.subckt rowdec_invw A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ write wordline of 32 access gates and wire, about 36 fF, in about 50 ps at tt
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds an idle wordline low and ends a write in under 0.1 ns
.ends rowdec_invw

* sector gate, EN on the output side
.subckt rowdec_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ releases the sector enable at the end of EN
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XPA
XNB Y B M VSS   sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=6.30  $ 1.5 um of stack pulls the 25 fF driver gate down fast when EN rises
XNA M A VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.45 as=0.87 pd=6.30 ps=6.58  $ as XNB
.ends rowdec_nand2

* row and predecoder gate, C on the output side
.subckt rowdec_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ deselect edge only, small to keep 2.4 fF on each input
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ as XPA
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ as XPA
XNC Y C M2 VSS  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.30  $ three in series pull the 7 fF driver gate down in about 40 ps
XNB M2 B M1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.15 pd=2.30 ps=2.30  $ as XNC
XNA M1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.30 ps=2.58  $ as XNC
.ends rowdec_nand3
