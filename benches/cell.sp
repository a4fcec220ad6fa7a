oshskewread cell: write through the driver and read port current of the bitcell
* -----------------------------------------------------------------------------
* cell.sp  write through the driver, and the bitcell's read port
* -----------------------------------------------------------------------------

VDD vdd 0 {vdd}
VSS vss 0 0

* =============================================================================
* Controls
* =============================================================================
* A 0 is written over the stored 1, then a 1 over the 0, each with a 1.0 ns
* write wordline inside WEN. The port's leakage is taken once the write
* bitlines have settled, and the port is then turned on with Q high.
VDIN din_src 0 PWL(0 0 5.00n 0 5.05n {vdd})
VWEN wen_src 0 PWL(0 0 1.00n 0 1.05n {vdd} 3.50n {vdd} 3.55n 0
+                  5.50n 0 5.55n {vdd} 8.00n {vdd} 8.05n 0)
VWWL wwl_src 0 PWL(0 0 2.00n 0 2.05n {vdd} 3.00n {vdd} 3.05n 0
+                  6.50n 0 6.55n {vdd} 7.50n {vdd} 7.55n 0)
VRWL rwl_src 0 PWL(0 0 20.00n 0 20.05n {vdd})

XBDIN din_src vss vss vdd vdd din sky130_fd_sc_hd__buf_2
XBWEN wen_src vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
XBWWL wwl_src vss vss vdd vdd wwl sky130_fd_sc_hd__buf_4
XBRWL rwl_src vss vss vdd vdd rwl sky130_fd_sc_hd__buf_4

* =============================================================================
* Column
* =============================================================================
* The driver and the cell bring their own extracted wire. The other 127 rows
* and about 10 um of track through the latch row (8.1 row pitches) add the
* bitcell strip's extracted share of each write bitline, 0.321 fF a row on
* WBL and 0.275 fF on WBLB (the larger of a lone and an abutted column).
XWD   din wen wbl wblb vdd vss wdrv
CWBL  wbl  0 {135.1*0.321f*sw_fox_cap}
CWBLB wblb 0 {135.1*0.275f*sw_fox_cap}
CWWL  wwl  0 20f
CRWL  rwl  0 20f

* 127 pass-gate drains on each write bitline, their wordlines low
XPGT wbl  vss vss vss sky130_fd_pr__nfet_01v8 w=53.34 l=0.15 ad=7.468 as=16.94 pd=88.90 ps=133.99 $ PG0 of 127 rows, drain 0.0588 um2 and 0.70 um each
XPGC wblb vss vss vss sky130_fd_pr__nfet_01v8 w=53.34 l=0.15 ad=8.801 as=11.07 pd=95.25 ps=106.05 $ PG1 of 127 rows, drain 0.0693 um2 and 0.75 um each

* The read bitline is held at VDD, so its source carries the port current.
XDUT  wbl wblb wwl rbl rwl vdd vss bitcell
VRBL  rbl 0 {vdd}

.ic v(xdut.q)={vdd} v(xdut.qb)=0
.save v(wen) v(wwl) v(wbl) v(wblb) v(xdut.q) v(xdut.qb) i(vrbl)
.tran 2p 21n

* =============================================================================
* Figures
* =============================================================================
.csparam half = {vdd / 2}
.csparam low  = {0.1 * vdd}
.csparam high = {0.9 * vdd}

.control
run

* flip: WWL at half supply to Q crossing QB
let split = v(xdut.q) - v(xdut.qb)
meas tran write0 trig v(wwl) val=$&half rise=1 targ split val=0 fall=1
meas tran write1 trig v(wwl) val=$&half rise=2 targ split val=0 rise=1
meas tran leak find i(vrbl) at=19.9n
meas tran read find i(vrbl) at=20.9n

* driver: WEN at half supply to the falling bitline at 10%, and WEN falling
* to its return to 90%
meas tran pull0 trig v(wen) val=$&half rise=1 targ v(wbl)  val=$&low  fall=1
meas tran pull1 trig v(wen) val=$&half rise=2 targ v(wblb) val=$&low  fall=1
meas tran lift0 trig v(wen) val=$&half fall=1 targ v(wbl)  val=$&high rise=1
meas tran lift1 trig v(wen) val=$&half fall=2 targ v(wblb) val=$&high rise=1

let write0_ns = write0*1e9
let write1_ns = write1*1e9
let write_ns = write0_ns
if write1_ns > write0_ns
  let write_ns = write1_ns
end

let wen0_ns = pull0*1e9
let wen1_ns = pull1*1e9
let wen_ns = wen0_ns
if wen1_ns > wen0_ns
  let wen_ns = wen1_ns
end

let restore0_ns = lift0*1e9
let restore1_ns = lift1*1e9
let restore_ns = restore0_ns
if restore1_ns > restore0_ns
  let restore_ns = restore1_ns
end

* the source sinks what the port draws from the bitline
let read_ua = -read*1e6
let leak_na = -leak*1e9
print write0_ns write1_ns write_ns
print wen0_ns wen1_ns wen_ns
print restore0_ns restore1_ns restore_ns
print read_ua leak_na
.endc

.end
