power: macro supply current at 100 MHz with a read and a write in every access
* -----------------------------------------------------------------------------
* power.sp  supply current of the column and the row path
* -----------------------------------------------------------------------------
* Every access reads a row holding 1, alternating sectors, and writes toggling
* data to another row. The column and the row path (controller buffers, both
* decoders, wordline and control loads) have their own supplies, and the
* macro current is 16 times the column's plus the row path's, averaged over
* six accesses after two that settle the bitlines.

.include control.spice
.include array.spice
.include ../build/extracted/loads.spice
.include power_stimulus.spice

* supplies
VSUPR VDDR 0 {vdd}
VSUPC VDDC 0 {vdd}
VSUPO VDDO 0 {vdd}

* macro
XM CLK RST_N RE RA0 RA1 RA2 RA3 RA4 RA5 RA6 WE WA0 WA1 WA2 WA3 WA4 WA5 WA6 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 SKEW0 SKEW1
+ READY RBL0 RBL1 DOUT VDDR VDDC 0 macro

* output load on its own supply, a kit flip-flop input and 20 fF
XFF CLK DOUT 0 0 VDDO VDDO QFF sky130_fd_sc_hd__dfxtp_1
CDOUT DOUT 0 20f

.csparam vddc={vdd}
.csparam twin0={tfirst+2*taccess}
.csparam twin1={tfirst+8*taccess}
* Solver settings for a run of some 4,500 kit devices. KLU and xtrtol, which
* keeps the usual truncation tolerance that ngspice otherwise cuts to 1 for
* the controller's XSPICE devices, save time. Device bypass is left off here
* because it would blur the millivolts measured. The run starts from the
* stored data in .ic, with no operating point, and the controller holds the
* macro in reset while the supplies settle.
.options klu xtrtol=7
.tran 50p {tstop} uic

.control
save i(vsupr) i(vsupc) v(dout) v(clk) v(rbl0) v(rbl1)
run
meas tran column_a avg i(vsupc) from=$&twin0 to=$&twin1
meas tran rowpath_a avg i(vsupr) from=$&twin0 to=$&twin1

* Both sectors must have read 1 in the window, or the current means nothing.
meas tran rbl0_low min v(rbl0) from=$&twin0 to=$&twin1
meas tran rbl1_low min v(rbl1) from=$&twin0 to=$&twin1
meas tran dout_end find v(dout) at=$&twin1
let half = vddc/2
let missed_reads = (rbl0_low gt half) + (rbl1_low gt half) + (dout_end lt half)
print missed_reads
let column_ma = -1000*column_a
let rowpath_ma = -1000*rowpath_a
let idd_ma = 16*column_ma + rowpath_ma
print column_ma rowpath_ma
print idd_ma
.endc

.end
