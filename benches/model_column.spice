* -----------------------------------------------------------------------------
* model_column.spice  bitline and sense timing for the array model
* -----------------------------------------------------------------------------
* The critical column, with the extracted slice, read five times at the
* timing of the row path run, one access every 10 ns from E0 = 5 ns:
*
* | Access | Row | Stored | Sector | DOUT    |
* |--------|-----|--------|--------|---------|
* | 0      | 62  | 0      | 0      | set to 0 |
* | 1      | 63  | 1      | 0      | rises   |
* | 2      | 126 | 0      | 1      | falls   |
* | 3      | 127 | 1      | 1      | rises   |
* | 4      | 62  | 0      | 0      | falls   |
*
* The other cells hold 1, as in the pattern bench. tools/model_check.py
* sets the parameters below from the row path run and measures the waveform
* that is written.

.include array.spice
.include ../build/extracted/loads.spice

* delays from E0 at the CLK pin, set by the run
.param pch_delay = 1.5n
.param rwl_delay = 2.7n
.param sae_delay = 0.6n
.param rwl_edge  = 0.3n
.param sae_edge  = 0.3n
.param rwl_ramp  = {rwl_edge/0.8}
.param sae_ramp  = {sae_edge/0.8}

VSUP VPWR 0 {vdd}

* =============================================================================
* Controls
* =============================================================================
* The column controls come from sources through kit buffers and 500 ohm, as
* in the trip bench, with the other 15 columns' gates and wire as load. SAE
* and the wordlines are ramps on the pins instead, with the edges of the row
* path run, so that the bitline window at the latch is the row path's: SAE
* reaches 10% sae_delay after E1 and falls with precharge at E2, and each
* wordline passes 50% rwl_delay after E0.

VPCH PCH_SRC 0 PULSE(0 {vdd} {5n+pch_delay-0.05n} 100p 100p {5n-100p} 10n)
VSEL SEL_SRC 0 PWL(0 {vdd} {25n+pch_delay-0.05n} {vdd} {25n+pch_delay+0.05n} 0 {45n+pch_delay-0.05n} 0 {45n+pch_delay+0.05n} {vdd})
VSEL1 SEL1_SRC 0 PWL(0 0 {25n+pch_delay-0.05n} 0 {25n+pch_delay+0.05n} {vdd} {45n+pch_delay-0.05n} {vdd} {45n+pch_delay+0.05n} 0)

RPCH  PCH_SRC  PCH_IN  500
RSEL  SEL_SRC  SEL_IN  500
RSEL1 SEL1_SRC SEL1_IN 500

XBPCH PCH_IN  0 0 VPWR VPWR PCH_B sky130_fd_sc_hd__buf_4
XBSEL SEL_IN  0 0 VPWR VPWR SEL0  sky130_fd_sc_hd__buf_4
XBE0B SEL_IN  0 0 VPWR VPWR EN0B  sky130_fd_sc_hd__buf_4
XBE1B SEL1_IN 0 0 VPWR VPWR EN1B  sky130_fd_sc_hd__buf_4
VE0A EN0A 0 0
VE1A EN1A 0 0

* sense enable
VSAE SAE 0 PULSE(0 {vdd} {7.5n+sae_delay-0.1*sae_ramp} {sae_ramp} {sae_ramp} {2.5n+pch_delay-sae_delay-1.4*sae_ramp} 10n)

* wordlines of the four rows read
VRWL62 RWL62 0 PWL(0 0 {5n+rwl_delay-rwl_ramp/2} 0 {5n+rwl_delay+rwl_ramp/2} {vdd} {7.5n+rwl_delay-rwl_ramp/2} {vdd} {7.5n+rwl_delay+rwl_ramp/2} 0 {45n+rwl_delay-rwl_ramp/2} 0 {45n+rwl_delay+rwl_ramp/2} {vdd} {47.5n+rwl_delay-rwl_ramp/2} {vdd} {47.5n+rwl_delay+rwl_ramp/2} 0)
VRWL63 RWL63 0 PWL(0 0 {15n+rwl_delay-rwl_ramp/2} 0 {15n+rwl_delay+rwl_ramp/2} {vdd} {17.5n+rwl_delay-rwl_ramp/2} {vdd} {17.5n+rwl_delay+rwl_ramp/2} 0)
VRWL126 RWL126 0 PWL(0 0 {25n+rwl_delay-rwl_ramp/2} 0 {25n+rwl_delay+rwl_ramp/2} {vdd} {27.5n+rwl_delay-rwl_ramp/2} {vdd} {27.5n+rwl_delay+rwl_ramp/2} 0)
VRWL127 RWL127 0 PWL(0 0 {35n+rwl_delay-rwl_ramp/2} 0 {35n+rwl_delay+rwl_ramp/2} {vdd} {37.5n+rwl_delay-rwl_ramp/2} {vdd} {37.5n+rwl_delay+rwl_ramp/2} 0)

* the other 15 columns' gates on the controls
XL PCH_B SAE EN0A EN0B EN1A EN1B SEL0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 VPWR 0 colloads15

* =============================================================================
* Column
* =============================================================================
* Write wordlines, write data and write enable are low.

XCOL RBL0 RBL1 WBL WBLB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL62 RWL63 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL126
+ RWL127 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PCH_B SAE EN0A EN0B EN1A EN1B
+ SEL0 0 0 DOUT VPWR 0 column

* DOUT into a flip-flop input and its wire
XFF 0 DOUT 0 0 VPWR VPWR QFF sky130_fd_sc_hd__dfxtp_1
CDOUT DOUT 0 20f

* stored data
.include model_column_cells.spice

* =============================================================================
* Run
* =============================================================================
* Device bypass is off, as in the read bench, so the millivolts at SAE hold.

.options klu xtrtol=7
.tran 20p 55n uic

.control
save v(rwl62) v(rwl63) v(rwl126) v(rwl127) v(rbl0) v(rbl1) v(sae) v(dout)
run
set wr_singlescale
set wr_vecnames
wrdata model_column.dat v(rwl62) v(rwl63) v(rwl126) v(rwl127) v(rbl0) v(rbl1) v(sae) v(dout)
.endc
