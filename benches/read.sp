read: keeper droop and read-1 differential at sense enable
* -----------------------------------------------------------------------------
* read.sp  worst read-0 droop and read-1 differential
* -----------------------------------------------------------------------------
* Three abutted columns, extracted as one array, read the far-end row of
* sector 0 and then of sector 1, while row 5 is written with toggling data.
* The middle column reads the opposite of its neighbours, so while its
* selected bitline should hold, both neighbouring read bitlines fall beside
* it, and every write bitline swings. The other rows hold the worst data.
*
* | Access | Row | Middle column    | Outer columns    |
* |--------|-----|------------------|------------------|
* | 0      | 63  | read-0, sector 0 | read-1, sector 0 |
* | 1      | 127 | read-1, sector 1 | read-0, sector 1 |
*
* For a read-0 the selected sector's other cells hold 1 and the reference's
* hold 0; for a read-1 the other way round. Both figures are reference minus
* selected bitline at SAE (10% rising, at the columns). The outer columns give
* the other two cases with one drawn neighbour each.

.include control.spice
.include array.spice
.include ../build/extracted/loads.spice
.include read_stimulus.spice

* supply
VSUP VDD 0 {vdd}

* macro with three simulated columns
XM CLK RST_N RE RA0 RA1 RA2 RA3 RA4 RA5 RA6 WE WA0 WA1 WA2 WA3 WA4 WA5 WA6 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 SKEW0 SKEW1
+ READY RBL0A RBL1A DOUTA RBL0B RBL1B DOUTB RBL0C RBL1C DOUTC VDD VDD 0 macro3

* output loads, a kit flip-flop input and 20 fF each
XFFA CLK DOUTA 0 0 VDD VDD QFFA sky130_fd_sc_hd__dfxtp_1
XFFB CLK DOUTB 0 0 VDD VDD QFFB sky130_fd_sc_hd__dfxtp_1
XFFC CLK DOUTC 0 0 VDD VDD QFFC sky130_fd_sc_hd__dfxtp_1
CDOUTA DOUTA 0 20f
CDOUTB DOUTB 0 20f
CDOUTC DOUTC 0 20f

.csparam vddc={vdd}
* Solver settings for a run of some 4,500 kit devices. KLU and xtrtol, which
* keeps the usual truncation tolerance that ngspice otherwise cuts to 1 for
* the controller's XSPICE devices, save time. Device bypass is left off here
* because it would blur the millivolts measured. The run starts from the
* stored data in .ic, with no operating point, and the controller holds the
* macro in reset while the supplies settle.
.options klu xtrtol=7
.tran 20p {tstop} uic

.control
save v(xm.sae) v(rbl0a) v(rbl1a) v(rbl0b) v(rbl1b) v(rbl0c) v(rbl1c) v(douta) v(doutb) v(doutc) v(clk)
run
let half = vddc/2

* waveforms for the datasheet's read plot, the middle column first
set wr_singlescale
set wr_vecnames
wrdata read.dat v(clk) v(xm.sae) v(rbl0b) v(rbl1b) v(rbl0a) v(rbl1a) v(doutb) v(douta)

* SAE of each read, at 10% of its swing at the column pin, before the
* latch's kick-back reaches the bitlines; the trip bench takes the same point
let tenth = vddc/10
meas tran tsae0 when v(xm.sae)=$&tenth rise=1
meas tran tsae1 when v(xm.sae)=$&tenth rise=2

* bitlines at SAE
meas tran a0sel find v(rbl0a) at=tsae0
meas tran a0ref find v(rbl1a) at=tsae0
meas tran b0sel find v(rbl0b) at=tsae0
meas tran b0ref find v(rbl1b) at=tsae0
meas tran c0sel find v(rbl0c) at=tsae0
meas tran c0ref find v(rbl1c) at=tsae0
meas tran a1sel find v(rbl1a) at=tsae1
meas tran a1ref find v(rbl0a) at=tsae1
meas tran b1sel find v(rbl1b) at=tsae1
meas tran b1ref find v(rbl0b) at=tsae1
meas tran c1sel find v(rbl1c) at=tsae1
meas tran c1ref find v(rbl0c) at=tsae1

* DOUT at the end of each read
let tend0 = tsae0 + 5n
let tend1 = tsae1 + 5n
meas tran da0 find v(douta) at=$&tend0
meas tran db0 find v(doutb) at=$&tend0
meas tran dc0 find v(doutc) at=$&tend0
meas tran da1 find v(douta) at=$&tend1
meas tran db1 find v(doutb) at=$&tend1
meas tran dc1 find v(doutc) at=$&tend1

* middle column: read-0 in sector 0, read-1 in sector 1, both neighbours drawn
let droop_middle = 1000*(b0ref - b0sel)
let diff_middle = 1000*(b1ref - b1sel)

* outer columns: read-1 in sector 0, read-0 in sector 1, one neighbour drawn
let diff_a = 1000*(a0ref - a0sel)
let diff_c = 1000*(c0ref - c0sel)
let droop_a = 1000*(a1ref - a1sel)
let droop_c = 1000*(c1ref - c1sel)

let droop_mv = droop_middle
if droop_a > droop_mv
  let droop_mv = droop_a
end
if droop_c > droop_mv
  let droop_mv = droop_c
end
let diff_mv = diff_middle
if diff_a < diff_mv
  let diff_mv = diff_a
end
if diff_c < diff_mv
  let diff_mv = diff_c
end
let read_errors = (db0 gt half) + (da0 lt half) + (dc0 lt half) + (db1 lt half) + (da1 gt half) + (dc1 gt half)
print droop_middle droop_a droop_c diff_middle diff_a diff_c
print droop_mv
print diff_mv
print read_errors
.endc

.end
