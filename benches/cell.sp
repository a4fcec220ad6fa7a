oshskewread cell: write time and read port current of the bitcell
* -----------------------------------------------------------------------------
* cell.sp  write time and read port current of the bitcell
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
* Write bitlines of 128 rows, and the wordlines' other 15 cells of the word
XWD   din wen wbl wblb vdd vss wdrv
CWBL  wbl  0 110f
CWBLB wblb 0 110f
CWWL  wwl  0 20f
CRWL  rwl  0 20f

* The read bitline is held at VDD, so its source carries the port current.
XDUT  wbl wblb wwl rbl rwl vdd vss bitcell
VRBL  rbl 0 {vdd}

.ic v(xdut.q)={vdd} v(xdut.qb)=0
.save v(wwl) v(xdut.q) v(xdut.qb) i(vrbl)
.tran 2p 21n

* =============================================================================
* Figures
* =============================================================================
.csparam half = {vdd / 2}

.control
run

* flip: WWL at half supply to Q crossing QB
let split = v(xdut.q) - v(xdut.qb)
meas tran write0 trig v(wwl) val=$&half rise=1 targ split val=0 fall=1
meas tran write1 trig v(wwl) val=$&half rise=2 targ split val=0 rise=1
meas tran leak find i(vrbl) at=19.9n
meas tran read find i(vrbl) at=20.9n

let write0_ns = write0*1e9
let write1_ns = write1*1e9
let write_ns = write0_ns
if write1_ns > write0_ns
  let write_ns = write1_ns
end

* the source sinks what the port draws from the bitline
let read_ua = -read*1e6
let leak_na = -leak*1e9
print write0_ns write1_ns write_ns
print read_ua leak_na
.endc

.end
