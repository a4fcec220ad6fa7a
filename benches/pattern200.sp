pattern200: checkerboard and inverse at 200 MHz
* -----------------------------------------------------------------------------
* pattern200.sp  whole macro, checkerboard and inverse at 200 MHz
* -----------------------------------------------------------------------------
* The extracted critical column with its decoders and controller, the other
* 15 columns as loads cut from its extraction. The 48 rows of each sector that
* the sequence never reads hold 1, the worst leakage for a read-0.
* tools/pattern_check.py judges the waveform that is written.

.include control.spice
.include array.spice
.include ../build/extracted/loads.spice
.include pattern200_stimulus.spice

* supply
VSUP VDD 0 {vdd}

* macro
XM CLK RST_N RE RA0 RA1 RA2 RA3 RA4 RA5 RA6 WE WA0 WA1 WA2 WA3 WA4 WA5 WA6 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 SKEW0 SKEW1
+ READY RBL0 RBL1 DOUT VDD VDD 0 macro

* output load, a kit flip-flop input and 20 fF
XFF CLK DOUT 0 0 VDD VDD QFF sky130_fd_sc_hd__dfxtp_1
CDOUT DOUT 0 20f

* Solver settings for a run of some 4,500 kit devices. KLU and device bypass
* more than halve the time, and xtrtol keeps the usual truncation tolerance,
* which ngspice otherwise cuts to 1 for the controller's XSPICE devices. The
* run starts from the stored data in .ic, with no operating point, and the
* controller holds the macro in reset while the supplies settle. The step is
* held to 50 ps, as in the pattern bench, where steps of up to 0.5 ns moved
* access at ss_cold by 0.15 ns.
.options klu bypass=1 xtrtol=7
.tran 0.5n {tstop} 0 50p uic

.control
save v(clk) v(dout) v(rbl0) v(rbl1)
run
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(dout)
.endc

.end
