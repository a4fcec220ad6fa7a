* -----------------------------------------------------------------------------
* model_macro.spice  whole-macro reads for the model's access check
* -----------------------------------------------------------------------------
* The macro with one simulated column reads the rows of the column bench in
* its order, one access every 10 ns from E0 = 12.5 ns, so DOUT rises and
* falls in both sectors. Each access also writes row 5, which no access
* reads, with toggling data. tools/model_check.py takes
* the access as pattern_check does, from E0 at the CLK pin to DOUT within
* 10% of its rail.
*
* | Access | E0 (ns) | Read row | Stored | DOUT     |
* |--------|---------|----------|--------|----------|
* | 0      | 12.5    | 62       | 0      | set to 0 |
* | 1      | 22.5    | 63       | 1      | rises    |
* | 2      | 32.5    | 126      | 0      | falls    |
* | 3      | 42.5    | 127      | 1      | rises    |
* | 4      | 52.5    | 62       | 0      | falls    |

.include array.spice
.include ../build/extracted/loads.spice

VSUP VPWR 0 {vdd}

* =============================================================================
* Inputs
* =============================================================================
* CLK at 400 MHz and 55% high; inputs move 1.2 ns ahead of the edge that
* samples them.

VCLK CLK_SRC 0 PULSE(0 {vdd} 0 100p 100p 1275p 2500p)
RCLK CLK_SRC CLK 1000
CCLK CLK 0 2f
VRST_N RST_N_SRC 0 PWL(0 0 3.70n 0 3.80n {vdd})
RRST_N RST_N_SRC RST_N 1000
CRST_N RST_N 0 2f
VREQ REQ_SRC 0 PWL(0 0 11.25n 0 11.35n {vdd})
RREQ REQ_SRC REQ 1000
CREQ REQ 0 2f
VRA0 RA0_SRC 0 PWL(0 0 21.25n 0 21.35n {vdd} 31.25n {vdd} 31.35n 0 41.25n 0 41.35n {vdd} 51.25n {vdd} 51.35n 0)
RRA0 RA0_SRC RA0 1000
CRA0 RA0 0 2f
VRA6 RA6_SRC 0 PWL(0 0 31.25n 0 31.35n {vdd} 51.25n {vdd} 51.35n 0)
RRA6 RA6_SRC RA6 1000
CRA6 RA6 0 2f
VDIN DIN_SRC 0 PWL(0 0 11.25n 0 11.35n {vdd} 21.25n {vdd} 21.35n 0 31.25n 0 31.35n {vdd} 41.25n {vdd} 41.35n 0 51.25n 0 51.35n {vdd})
RDIN DIN_SRC DIN 1000
CDIN DIN 0 2f
VHI HI 0 {vdd}
VLO LO 0 0

* read and write every access, write row 5, S2
XM CLK RST_N REQ RA0 HI HI HI HI HI RA6 REQ HI LO HI LO LO LO LO
+ DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN LO HI
+ READY RBL0 RBL1 DOUT VPWR VPWR 0 macro

* output load, a kit flip-flop input and 20 fF
XFF CLK DOUT 0 0 VPWR VPWR QFF sky130_fd_sc_hd__dfxtp_1
CDOUT DOUT 0 20f

* stored data, as in the column bench
.include model_macro_cells.spice

* =============================================================================
* Run
* =============================================================================
* Solver settings as the pattern bench's, from the stored data in .ic with no
* operating point.

.options klu bypass=1 xtrtol=7
.tran 0.5n 62.6n 0 50p uic

.control
save v(clk) v(dout) v(rbl0) v(rbl1)
run
set wr_singlescale
set wr_vecnames
wrdata model_macro.dat v(clk) v(dout) v(rbl0) v(rbl1)
.endc
