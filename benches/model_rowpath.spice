* -----------------------------------------------------------------------------
* model_rowpath.spice  row path delays for the array model
* -----------------------------------------------------------------------------
* The controller, both decoders, and the wordline and control loads of all 16
* columns, cut from the extracted column, read row 63 at E0 = 12.5 ns and
* row 127 at E0 = 22.5 ns.
* tools/model_check.py includes this file after the corner header, the
* netlist, the kit cells and a copy of control.spice whose d_cosim path is
* absolute, and measures the waveform that it writes.

.include array.spice
.include ../build/extracted/loads.spice

VSUP VPWR 0 {vdd}

* =============================================================================
* Inputs
* =============================================================================
* CLK at 400 MHz and 55% high. Reset is released between the first two
* edges, so READY is up before the edge at 12.5 ns. Inputs move 1.2 ns ahead
* of the edge that samples them.

VCLK CLK_SRC 0 PULSE(0 {vdd} 0 100p 100p 1275p 2500p)
RCLK CLK_SRC CLK 1000
CCLK CLK 0 2f
VRST_N RST_N_SRC 0 PWL(0 0 3.70n 0 3.80n {vdd})
RRST_N RST_N_SRC RST_N 1000
CRST_N RST_N 0 2f
VRE RE_SRC 0 PWL(0 0 11.25n 0 11.35n {vdd})
RRE RE_SRC RE 1000
CRE RE 0 2f
VRA6 RA6_SRC 0 PWL(0 0 21.25n 0 21.35n {vdd})
RRA6 RA6_SRC RA6 1000
CRA6 RA6 0 2f
VHI HI 0 {vdd}
VLO LO 0 0

* row 63, then row 127; no write, S2
XR CLK RST_N RE HI HI HI HI HI HI RA6 LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO HI RWL0 RWL1 RWL2 RWL3 RWL4
+ RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21
+ RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37
+ RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53
+ RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60 RWL61 RWL62 RWL63 RWL64 RWL65 RWL66 RWL67 RWL68 RWL69
+ RWL70 RWL71 RWL72 RWL73 RWL74 RWL75 RWL76 RWL77 RWL78 RWL79 RWL80 RWL81 RWL82 RWL83 RWL84 RWL85
+ RWL86 RWL87 RWL88 RWL89 RWL90 RWL91 RWL92 RWL93 RWL94 RWL95 RWL96 RWL97 RWL98 RWL99 RWL100 RWL101
+ RWL102 RWL103 RWL104 RWL105 RWL106 RWL107 RWL108 RWL109 RWL110 RWL111 RWL112 RWL113 RWL114 RWL115
+ RWL116 RWL117 RWL118 RWL119 RWL120 RWL121 RWL122 RWL123 RWL124 RWL125 RWL126 RWL127 WWL0 WWL1 WWL2
+ WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18 WWL19
+ WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31 WWL32 WWL33 WWL34 WWL35
+ WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47 WWL48 WWL49 WWL50 WWL51
+ WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63 WWL64 WWL65 WWL66 WWL67
+ WWL68 WWL69 WWL70 WWL71 WWL72 WWL73 WWL74 WWL75 WWL76 WWL77 WWL78 WWL79 WWL80 WWL81 WWL82 WWL83
+ WWL84 WWL85 WWL86 WWL87 WWL88 WWL89 WWL90 WWL91 WWL92 WWL93 WWL94 WWL95 WWL96 WWL97 WWL98 WWL99
+ WWL100 WWL101 WWL102 WWL103 WWL104 WWL105 WWL106 WWL107 WWL108 WWL109 WWL110 WWL111 WWL112 WWL113
+ WWL114 WWL115 WWL116 WWL117 WWL118 WWL119 WWL120 WWL121 WWL122 WWL123 WWL124 WWL125 WWL126 WWL127
+ PCH_B SAE EN0A EN0B EN1A EN1B SEL0 WEN DIN_Q0 DIN_Q1 DIN_Q2 DIN_Q3 DIN_Q4 DIN_Q5 DIN_Q6 DIN_Q7
+ DIN_Q8 DIN_Q9 DIN_Q10 DIN_Q11 DIN_Q12 DIN_Q13 DIN_Q14 DIN_Q15 READY VPWR 0 rowpath

XL PCH_B SAE EN0A EN0B EN1A EN1B SEL0 WEN DIN_Q0 DIN_Q1 DIN_Q2 DIN_Q3 DIN_Q4 DIN_Q5 DIN_Q6 DIN_Q7
+ DIN_Q8 DIN_Q9 DIN_Q10 DIN_Q11 DIN_Q12 DIN_Q13 DIN_Q14 DIN_Q15 VPWR 0 colloads16

XROWS RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16
+ RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31 RWL32
+ RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47 RWL48
+ RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60 RWL61 RWL62 RWL63 RWL64
+ RWL65 RWL66 RWL67 RWL68 RWL69 RWL70 RWL71 RWL72 RWL73 RWL74 RWL75 RWL76 RWL77 RWL78 RWL79 RWL80
+ RWL81 RWL82 RWL83 RWL84 RWL85 RWL86 RWL87 RWL88 RWL89 RWL90 RWL91 RWL92 RWL93 RWL94 RWL95 RWL96
+ RWL97 RWL98 RWL99 RWL100 RWL101 RWL102 RWL103 RWL104 RWL105 RWL106 RWL107 RWL108 RWL109 RWL110
+ RWL111 RWL112 RWL113 RWL114 RWL115 RWL116 RWL117 RWL118 RWL119 RWL120 RWL121 RWL122 RWL123 RWL124
+ RWL125 RWL126 RWL127 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29
+ WWL30 WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45
+ WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61
+ WWL62 WWL63 WWL64 WWL65 WWL66 WWL67 WWL68 WWL69 WWL70 WWL71 WWL72 WWL73 WWL74 WWL75 WWL76 WWL77
+ WWL78 WWL79 WWL80 WWL81 WWL82 WWL83 WWL84 WWL85 WWL86 WWL87 WWL88 WWL89 WWL90 WWL91 WWL92 WWL93
+ WWL94 WWL95 WWL96 WWL97 WWL98 WWL99 WWL100 WWL101 WWL102 WWL103 WWL104 WWL105 WWL106 WWL107 WWL108
+ WWL109 WWL110 WWL111 WWL112 WWL113 WWL114 WWL115 WWL116 WWL117 WWL118 WWL119 WWL120 WWL121 WWL122
+ WWL123 WWL124 WWL125 WWL126 WWL127 0 rowloads16

* =============================================================================
* Run
* =============================================================================
* Solver settings as the pattern bench's, but with the step held to 50 ps:
* SAE's 10% point at ss_cold moved by 85 ps between 0.5 ns and 20 ps steps
* and by 15 ps between 50 ps and 20 ps, for 4 more seconds of run. The run
* starts with no operating point, and the controller holds the row path in
* reset meanwhile.

.options klu bypass=1 xtrtol=7
.tran 50p 27n uic

.control
save v(clk) v(rwl63) v(rwl127) v(sae) v(pch_b)
run
set wr_singlescale
set wr_vecnames
wrdata model_rowpath.dat v(clk) v(rwl63) v(rwl127) v(sae) v(pch_b)
.endc
