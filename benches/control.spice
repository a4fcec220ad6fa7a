* -----------------------------------------------------------------------------
* control.spice  rdctl co-simulated, with kit output buffers
* -----------------------------------------------------------------------------
* Build build/rdctl.vvp before a run. The d_cosim vectors follow the pin order
* of the subcircuit, element k of each vector being the k-th input or output.
* The bridges sense and drive against node 0, so VSS must be the bench ground.

* =============================================================================
* Controller delay
* =============================================================================
* d_cosim has no clock-to-output delay of its own, so its model carries the
* delay from the CLK pin to a controller output. The figures are the routed
* controller's worst CLK-to-output delay at each Liberty corner, from the
* flow bench (flow/run.sh: OpenRCX parasitics, the built clock tree of two
* buffers, each output loaded with a kit buffer input and 15 fF, no derate).
* A delay on the input bridges instead stops the run with a time reversal in
* the Icarus shim. A deck knows its corner only by its supply, so every deck
* at 1.62 V takes the slower of the two 1.60 V corners.
*
* | Liberty corner | Routed  | Kit Liberty, two buffers and dfrtp_1 at 6.5 fF |
* |----------------|---------|------------------------------------------------|
* | ss_n40C_1v60   | 1.51 ns | 1.53 ns                                        |
* | ss_100C_1v60   | 1.46 ns | 1.45 ns                                        |
* | tt_025C_1v80   | 0.77 ns | 0.77 ns                                        |
* | ff_100C_1v95   | 0.54 ns | 0.53 ns                                        |

.param ctl_delay = {vdd < 1.71 ? 1.51n : (vdd < 1.89 ? 0.77n : 0.54n)}

.subckt control
+ CLK RST_N RE RA0 RA1 RA2 RA3 RA4 RA5 RA6 WE WA0
+ WA1 WA2 WA3 WA4 WA5 WA6 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5
+ DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 SKEW0 SKEW1
+ RA_Q0 RA_Q1 RA_Q2 RA_Q3 RA_Q4 RA_Q5 RA_Q6 WA_Q0 WA_Q1 WA_Q2 WA_Q3 WA_Q4
+ WA_Q5 WA_Q6 DIN_Q0 DIN_Q1 DIN_Q2 DIN_Q3 DIN_Q4 DIN_Q5 DIN_Q6 DIN_Q7 DIN_Q8 DIN_Q9
+ DIN_Q10 DIN_Q11 DIN_Q12 DIN_Q13 DIN_Q14 DIN_Q15 PCH_B RWL_EN SAE SEL0 EN0A EN0B
+ EN1A EN1B WEN WWL_EN READY
+ VDD VSS

* =============================================================================
* Input bridges
* =============================================================================
* One threshold at half supply, so a pin between rails never reads as X.

AIN [CLK RST_N RE RA0 RA1 RA2 RA3 RA4 RA5 RA6 WE WA0
+    WA1 WA2 WA3 WA4 WA5 WA6 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5
+    DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 SKEW0 SKEW1]
+   [CLK_D RST_N_D RE_D RA0_D RA1_D RA2_D RA3_D RA4_D RA5_D RA6_D WE_D WA0_D
+    WA1_D WA2_D WA3_D WA4_D WA5_D WA6_D DIN0_D DIN1_D DIN2_D DIN3_D DIN4_D DIN5_D
+    DIN6_D DIN7_D DIN8_D DIN9_D DIN10_D DIN11_D DIN12_D DIN13_D DIN14_D DIN15_D SKEW0_D SKEW1_D]
+   control_in
.model control_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* =============================================================================
* Controller
* =============================================================================

ACORE [CLK_D RST_N_D RE_D RA0_D RA1_D RA2_D RA3_D RA4_D RA5_D RA6_D WE_D WA0_D
+      WA1_D WA2_D WA3_D WA4_D WA5_D WA6_D DIN0_D DIN1_D DIN2_D DIN3_D DIN4_D DIN5_D
+      DIN6_D DIN7_D DIN8_D DIN9_D DIN10_D DIN11_D DIN12_D DIN13_D DIN14_D DIN15_D SKEW0_D SKEW1_D]
+     [RA_Q0_D RA_Q1_D RA_Q2_D RA_Q3_D RA_Q4_D RA_Q5_D RA_Q6_D WA_Q0_D WA_Q1_D WA_Q2_D WA_Q3_D WA_Q4_D
+      WA_Q5_D WA_Q6_D DIN_Q0_D DIN_Q1_D DIN_Q2_D DIN_Q3_D DIN_Q4_D DIN_Q5_D DIN_Q6_D DIN_Q7_D DIN_Q8_D DIN_Q9_D
+      DIN_Q10_D DIN_Q11_D DIN_Q12_D DIN_Q13_D DIN_Q14_D DIN_Q15_D PCH_B_D RWL_EN_D SAE_EN_D SEL0_D EN0A_D EN0B_D
+      EN1A_D EN1B_D WEN_D WWL_EN_D READY_D]
+     control_core
.model control_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rdctl.vvp"] delay={ctl_delay}

* =============================================================================
* Output bridges
* =============================================================================
* The bridges drive only the buffer inputs below, so their ideal source stays
* inside the controller.

AOUT [RA_Q0_D RA_Q1_D RA_Q2_D RA_Q3_D RA_Q4_D RA_Q5_D RA_Q6_D WA_Q0_D WA_Q1_D WA_Q2_D WA_Q3_D WA_Q4_D
+     WA_Q5_D WA_Q6_D DIN_Q0_D DIN_Q1_D DIN_Q2_D DIN_Q3_D DIN_Q4_D DIN_Q5_D DIN_Q6_D DIN_Q7_D DIN_Q8_D DIN_Q9_D
+     DIN_Q10_D DIN_Q11_D DIN_Q12_D DIN_Q13_D DIN_Q14_D DIN_Q15_D PCH_B_D RWL_EN_D SAE_EN_D SEL0_D EN0A_D EN0B_D
+     EN1A_D EN1B_D WEN_D WWL_EN_D READY_D]
+    [RA_Q0_A RA_Q1_A RA_Q2_A RA_Q3_A RA_Q4_A RA_Q5_A RA_Q6_A WA_Q0_A WA_Q1_A WA_Q2_A WA_Q3_A WA_Q4_A
+     WA_Q5_A WA_Q6_A DIN_Q0_A DIN_Q1_A DIN_Q2_A DIN_Q3_A DIN_Q4_A DIN_Q5_A DIN_Q6_A DIN_Q7_A DIN_Q8_A DIN_Q9_A
+     DIN_Q10_A DIN_Q11_A DIN_Q12_A DIN_Q13_A DIN_Q14_A DIN_Q15_A PCH_B_A RWL_EN_A SAE_EN_A SEL0_A EN0A_A EN0B_A
+     EN1A_A EN1B_A WEN_A WWL_EN_A READY_A]
+    control_out
.model control_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* =============================================================================
* Output buffers
* =============================================================================

* row addresses, one decoder input and its wire each
XBRA0 RA_Q0_A VSS VSS VDD VDD RA_Q0 sky130_fd_sc_hd__buf_2  $ one decoder inverter and 10 fF of wire
XBRA1 RA_Q1_A VSS VSS VDD VDD RA_Q1 sky130_fd_sc_hd__buf_2  $ as XBRA0
XBRA2 RA_Q2_A VSS VSS VDD VDD RA_Q2 sky130_fd_sc_hd__buf_2  $ as XBRA0
XBRA3 RA_Q3_A VSS VSS VDD VDD RA_Q3 sky130_fd_sc_hd__buf_2  $ as XBRA0
XBRA4 RA_Q4_A VSS VSS VDD VDD RA_Q4 sky130_fd_sc_hd__buf_2  $ as XBRA0
XBRA5 RA_Q5_A VSS VSS VDD VDD RA_Q5 sky130_fd_sc_hd__buf_2  $ as XBRA0
XBRA6 RA_Q6_A VSS VSS VDD VDD RA_Q6 sky130_fd_sc_hd__buf_2  $ as XBRA0
XBWA0 WA_Q0_A VSS VSS VDD VDD WA_Q0 sky130_fd_sc_hd__buf_2  $ as XBRA0
XBWA1 WA_Q1_A VSS VSS VDD VDD WA_Q1 sky130_fd_sc_hd__buf_2  $ as XBRA0
XBWA2 WA_Q2_A VSS VSS VDD VDD WA_Q2 sky130_fd_sc_hd__buf_2  $ as XBRA0
XBWA3 WA_Q3_A VSS VSS VDD VDD WA_Q3 sky130_fd_sc_hd__buf_2  $ as XBRA0
XBWA4 WA_Q4_A VSS VSS VDD VDD WA_Q4 sky130_fd_sc_hd__buf_2  $ as XBRA0
XBWA5 WA_Q5_A VSS VSS VDD VDD WA_Q5 sky130_fd_sc_hd__buf_2  $ as XBRA0
XBWA6 WA_Q6_A VSS VSS VDD VDD WA_Q6 sky130_fd_sc_hd__buf_2  $ as XBRA0

* write data, one write driver each
XBD0  DIN_Q0_A  VSS VSS VDD VDD DIN_Q0  sky130_fd_sc_hd__buf_2  $ one write driver input and up to 50 um of wire
XBD1  DIN_Q1_A  VSS VSS VDD VDD DIN_Q1  sky130_fd_sc_hd__buf_2  $ as XBD0
XBD2  DIN_Q2_A  VSS VSS VDD VDD DIN_Q2  sky130_fd_sc_hd__buf_2  $ as XBD0
XBD3  DIN_Q3_A  VSS VSS VDD VDD DIN_Q3  sky130_fd_sc_hd__buf_2  $ as XBD0
XBD4  DIN_Q4_A  VSS VSS VDD VDD DIN_Q4  sky130_fd_sc_hd__buf_2  $ as XBD0
XBD5  DIN_Q5_A  VSS VSS VDD VDD DIN_Q5  sky130_fd_sc_hd__buf_2  $ as XBD0
XBD6  DIN_Q6_A  VSS VSS VDD VDD DIN_Q6  sky130_fd_sc_hd__buf_2  $ as XBD0
XBD7  DIN_Q7_A  VSS VSS VDD VDD DIN_Q7  sky130_fd_sc_hd__buf_2  $ as XBD0
XBD8  DIN_Q8_A  VSS VSS VDD VDD DIN_Q8  sky130_fd_sc_hd__buf_2  $ as XBD0
XBD9  DIN_Q9_A  VSS VSS VDD VDD DIN_Q9  sky130_fd_sc_hd__buf_2  $ as XBD0
XBD10 DIN_Q10_A VSS VSS VDD VDD DIN_Q10 sky130_fd_sc_hd__buf_2  $ as XBD0
XBD11 DIN_Q11_A VSS VSS VDD VDD DIN_Q11 sky130_fd_sc_hd__buf_2  $ as XBD0
XBD12 DIN_Q12_A VSS VSS VDD VDD DIN_Q12 sky130_fd_sc_hd__buf_2  $ as XBD0
XBD13 DIN_Q13_A VSS VSS VDD VDD DIN_Q13 sky130_fd_sc_hd__buf_2  $ as XBD0
XBD14 DIN_Q14_A VSS VSS VDD VDD DIN_Q14 sky130_fd_sc_hd__buf_2  $ as XBD0
XBD15 DIN_Q15_A VSS VSS VDD VDD DIN_Q15 sky130_fd_sc_hd__buf_2  $ as XBD0

* column controls, 16 columns each
XBPCH PCH_B_A VSS VSS VDD VDD PCH_B sky130_fd_sc_hd__buf_4  $ 16 precharge and equaliser sets and wire, about 75 fF, with 5 ns to switch
XBSEL SEL0_A  VSS VSS VDD VDD SEL0  sky130_fd_sc_hd__buf_4  $ 16 output latches and wire, about 165 fF, settled a period before SAE
XBE0A EN0A_A  VSS VSS VDD VDD EN0A  sky130_fd_sc_hd__buf_4  $ 16 branch A enables and wire, about 75 fF, settled a period before SAE
XBE0B EN0B_A  VSS VSS VDD VDD EN0B  sky130_fd_sc_hd__buf_4  $ 16 branch B enables and wire, about 135 fF, settled a period before SAE
XBE1A EN1A_A  VSS VSS VDD VDD EN1A  sky130_fd_sc_hd__buf_4  $ as XBE0A
XBE1B EN1B_A  VSS VSS VDD VDD EN1B  sky130_fd_sc_hd__buf_4  $ as XBE0B
XBWEN WEN_A   VSS VSS VDD VDD WEN   sky130_fd_sc_hd__buf_4  $ 16 write driver enables and wire, about 160 fF, a period ahead of WWL_EN

* wordline enables, two sector gates of one decoder each
* RWL_EN leaves the controller with the address. Two delay cells keep it the
* last input to reach the row gates, behind the predecoder's buffer, two
* inverters, NAND3 and line driver: at ss_cold the predecoded lines settle
* 0.74 ns after the address leaves the controller, and the sector enables
* would have risen 0.16 ns ahead of them through one cell.
XDRW1 RWL_EN_A    VSS VSS VDD VDD RWL_EN_MID  sky130_fd_sc_hd__dlygate4sd1_1  $ 0.42 to 0.53 ns at ss_n40C_1v60, 0.21 to 0.26 ns at tt
XDRW2 RWL_EN_MID  VSS VSS VDD VDD RWL_EN_LATE sky130_fd_sc_hd__dlygate4sd1_1  $ as XDRW1
XBRWL RWL_EN_LATE VSS VSS VDD VDD RWL_EN      sky130_fd_sc_hd__buf_4        $ two 8 fF sector gates and wire; a sharp edge keeps the decoder inside its 0.6 ns
XBWWL WWL_EN_A    VSS VSS VDD VDD WWL_EN      sky130_fd_sc_hd__buf_4        $ as XBRWL

* =============================================================================
* Sense enable
* =============================================================================
* SAE is E1's CLK high phase, gated in the row path rather than taken from a
* flip-flop, because the controller's clock tree and clock-to-Q would put it
* about 1 ns later at ss. The clock gate's latch is open while CLK is low, so
* SAE_EN, high from E0 to E1 plus the controller delay, is settled before
* E1 and held through its high phase. The AND-OR cell then holds SAE high
* from the gated clock until PCH_B falls, so the latch keeps its decision at
* a 45% CLK high time too.
XBCK  CLK      VSS VSS VDD VDD CLK_ROOT sky130_fd_sc_hd__clkbuf_8   $ stands for the root of the controller's clock tree
XCG   CLK_ROOT SAE_EN_A VSS VSS VDD VDD SAE_GATED sky130_fd_sc_hd__dlclkp_1  $ one gate input, 0.31 ns at ss_n40C_1v60
XDSAE SAE_GATED VSS VSS VDD VDD SAE_LATE sky130_fd_sc_hd__dlygate4sd1_1  $ holds the bitline window near 0.6 ns at ss_cold, where the wordline rises 2.9 ns after E0
XSAE  SAE   PCH_B    SAE_LATE VSS VSS VDD VDD SAE sky130_fd_sc_hd__a21o_4  $ 16 latch tails and wire, about 75 fF, on the access path; set by the gated clock, cleared with precharge

* ready
XBRDY READY_A VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2  $ one pin of the user's logic

.ends control
