rblcap read bitline capacitance
* -----------------------------------------------------------------------------
* rblcap.sp  read bitline load of each sector at the hold point
* -----------------------------------------------------------------------------
* C = Im(Y)/omega, so the keeper's conductance drops out. A 0 V probe in
* front of each share makes the shares add up to the total. The 100 MHz
* reading is within 0.01% of a 1 MHz one, so the keeper's inner nodes count.

.include column.spice

* =============================================================================
* Read ports
* =============================================================================
* Ports hold 1 with RWL low. Stored data moves the reading by under 0.01 fF.

.subckt ports8 RBL RWL Q VSS
XP0 RBL RWL Q VSS rdport
XP1 RBL RWL Q VSS rdport
XP2 RBL RWL Q VSS rdport
XP3 RBL RWL Q VSS rdport
XP4 RBL RWL Q VSS rdport
XP5 RBL RWL Q VSS rdport
XP6 RBL RWL Q VSS rdport
XP7 RBL RWL Q VSS rdport
.ends ports8

.subckt ports4 RBL RWL Q VSS
XP0 RBL RWL Q VSS rdport
XP1 RBL RWL Q VSS rdport
XP2 RBL RWL Q VSS rdport
XP3 RBL RWL Q VSS rdport
.ends ports4

.subckt ports60 RBL RWL Q VSS
XG0 RBL RWL Q VSS ports8
XG1 RBL RWL Q VSS ports8
XG2 RBL RWL Q VSS ports8
XG3 RBL RWL Q VSS ports8
XG4 RBL RWL Q VSS ports8
XG5 RBL RWL Q VSS ports8
XG6 RBL RWL Q VSS ports8
XG7 RBL RWL Q VSS ports4
.ends ports60

.subckt ports64 RBL RWL Q VSS
XG0 RBL RWL Q VSS ports8
XG1 RBL RWL Q VSS ports8
XG2 RBL RWL Q VSS ports8
XG3 RBL RWL Q VSS ports8
XG4 RBL RWL Q VSS ports8
XG5 RBL RWL Q VSS ports8
XG6 RBL RWL Q VSS ports8
XG7 RBL RWL Q VSS ports8
.ends ports64

* =============================================================================
* Column at the hold point
* =============================================================================
* SEL0 and the branch enables come in as logic levels, so each instance can
* set its own sector and skew. The neighbouring read bitline is taken to VDD,
* so its coupling counts in full. The drawn column holds the slice, whose
* extraction brings its four cells a sector, the latch, the precharge and
* their wiring, with 60 more ports and 60 pitches of estimated wire.

.subckt holdcolumn RBL0 RBL1 SEL0_IN EN0A_IN EN0B_IN EN1A_IN EN1B_IN VDD VSS

* static levels
XTIE  VSS VSS VDD VDD HI LO sky130_fd_sc_hd__conb_1
XBPCH HI      VSS VSS VDD VDD PCH_B sky130_fd_sc_hd__buf_2
XBSAE LO      VSS VSS VDD VDD SAE   sky130_fd_sc_hd__buf_2
XBSEL SEL0_IN VSS VSS VDD VDD SEL0  sky130_fd_sc_hd__buf_2
XB0A  EN0A_IN VSS VSS VDD VDD EN0A  sky130_fd_sc_hd__buf_2
XB0B  EN0B_IN VSS VSS VDD VDD EN0B  sky130_fd_sc_hd__buf_2
XB1A  EN1A_IN VSS VSS VDD VDD EN1A  sky130_fd_sc_hd__buf_2
XB1B  EN1B_IN VSS VSS VDD VDD EN1B  sky130_fd_sc_hd__buf_2
XBRW0 LO      VSS VSS VDD VDD RWL0  sky130_fd_sc_hd__buf_8
XBRW1 LO      VSS VSS VDD VDD RWL1  sky130_fd_sc_hd__buf_8
XBWWL LO      VSS VSS VDD VDD WWL   sky130_fd_sc_hd__buf_2
XBWEN LO      VSS VSS VDD VDD WEN   sky130_fd_sc_hd__buf_2
XBDIN LO      VSS VSS VDD VDD DIN   sky130_fd_sc_hd__buf_2

* write bitlines held high
XWD  DIN WEN WBL WBLB VDD VSS wdrv
XWW  WBL WBLB VSS wblwire

* sector 0
VPRT0 RBL0 PRT0 0
VWIR0 RBL0 WIR0 0
VSLC0 RBL0 SLC0 0
XS0   PRT0 RWL0 VDD VSS ports60
XW0   WIR0 WBL WBLB VDD VSS rblwire60

* sector 1
VPRT1 RBL1 PRT1 0
VWIR1 RBL1 WIR1 0
VSLC1 RBL1 SLC1 0
XS1   PRT1 RWL1 VDD VSS ports60
XW1   WIR1 WBL WBLB VDD VSS rblwire60

* slice
XSL  SLC0 SLC1 WBL WBLB RWL0 RWL0 RWL0 RWL0 RWL1 RWL1 RWL1 RWL1
+    WWL WWL WWL WWL WWL WWL WWL WWL PCH_B SAE EN0A EN0B EN1A EN1B
+    SEL0 DOUT VDD VSS slice
XOUT DOUT VSS VSS VDD VDD OUTQ sky130_fd_sc_hd__buf_1

.ends holdcolumn

* The first cut's estimate of the same column, with the latch and precharge
* as schematics, 64 ports and 64 pitches of estimated wire. Its share of the
* four drawn pitches is printed beside the drawn slice.

.subckt estcolumn RBL0 RBL1 SEL0_IN EN0A_IN EN0B_IN EN1A_IN EN1B_IN VDD VSS

* static levels
XTIE  VSS VSS VDD VDD HI LO sky130_fd_sc_hd__conb_1
XBPCH HI      VSS VSS VDD VDD PCH_B sky130_fd_sc_hd__buf_2
XBSAE LO      VSS VSS VDD VDD SAE   sky130_fd_sc_hd__buf_2
XBSEL SEL0_IN VSS VSS VDD VDD SEL0  sky130_fd_sc_hd__buf_2
XB0A  EN0A_IN VSS VSS VDD VDD EN0A  sky130_fd_sc_hd__buf_2
XB0B  EN0B_IN VSS VSS VDD VDD EN0B  sky130_fd_sc_hd__buf_2
XB1A  EN1A_IN VSS VSS VDD VDD EN1A  sky130_fd_sc_hd__buf_2
XB1B  EN1B_IN VSS VSS VDD VDD EN1B  sky130_fd_sc_hd__buf_2
XBRW0 LO      VSS VSS VDD VDD RWL0  sky130_fd_sc_hd__buf_8
XBRW1 LO      VSS VSS VDD VDD RWL1  sky130_fd_sc_hd__buf_8
XBWEN LO      VSS VSS VDD VDD WEN   sky130_fd_sc_hd__buf_2
XBDIN LO      VSS VSS VDD VDD DIN   sky130_fd_sc_hd__buf_2

* write bitlines held high
XWD  DIN WEN WBL WBLB VDD VSS wdrv
XWW  WBL WBLB VSS wblwire

* sector 0
VPRT0 RBL0 PRT0 0
VWIR0 RBL0 WIR0 0
VASA0 RBL0 ASA0 0
VPRE0 RBL0 PRE0 0
XS0   PRT0 RWL0 VDD VSS ports64
XW0   WIR0 WBL WBLB VDD VSS rblwire

* sector 1
VPRT1 RBL1 PRT1 0
VWIR1 RBL1 WIR1 0
VASA1 RBL1 ASA1 0
VPRE1 RBL1 PRE1 0
XS1   PRT1 RWL1 VDD VSS ports64
XW1   WIR1 WBL WBLB VDD VSS rblwire

* shared by both sectors
XPRE PRE0 PRE1 PCH_B VDD VSS rblpre
XSA  ASA0 ASA1 SAE EN0A EN0B EN1A EN1B SEL0 DOUT VDD VSS asa
XOUT DOUT VSS VSS VDD VDD OUTQ sky130_fd_sc_hd__buf_1

.ends estcolumn

* =============================================================================
* Bench
* =============================================================================

VDD VDD 0 {vdd}
VSS VSS 0 0
XTIE VSS VSS VDD VDD HI LO sky130_fd_sc_hd__conb_1

* branch enables of the measured side, stepped through off, S1, S2 and S3
VSKA SKA_S 0 0
VSKB SKB_S 0 0
RSKA SKA_S SKA 1k
RSKB SKB_S SKB 1k

* sector 0 measured in XC0 and XE0, sector 1 in XC1 and XE1
XC0 P0 N0 HI  SKA SKB LO  LO  VDD VSS holdcolumn
XC1 N1 P1 LO  LO  LO  SKA SKB VDD VSS holdcolumn
XE0 Q0 M0 HI  SKA SKB LO  LO  VDD VSS estcolumn
XE1 M1 Q1 LO  LO  LO  SKA SKB VDD VSS estcolumn
IP0 0 P0 dc 0 ac 1
IP1 0 P1 dc 0 ac 1
IQ0 0 Q0 dc 0 ac 1
IQ1 0 Q1 dc 0 ac 1

* known capacitor, shunted harder than any keeper
ICAL 0 CAL dc 0 ac 1
CCAL CAL VSS 50f
RCAL CAL VSS 20k

.control
op
let vhigh = v(vdd)
set high = "$&vhigh"
set hold = "$&vhigh"
set cap = 0
set est = 0

* both sectors at every skew setting, the largest kept with its shares
foreach b 0 1
  foreach a 0 1
    alter VSKA = $a*$high
    alter VSKB = $b*$high
    op
    foreach s 0 1
      let level = v(p$s)
      if level < $hold
        set hold = "$&level"
      end
    end

    ac lin 1 100meg 100meg
    let omega = 2*pi*real(frequency)
    foreach s 0 1
      let total  = real(imag(1/v(p$s)))/omega*1e15
      let ports  = real(imag(i(v.xc{$s}.vprt{$s})/v(p$s)))/omega*1e15
      let wire   = real(imag(i(v.xc{$s}.vwir{$s})/v(p$s)))/omega*1e15
      let drawn  = real(imag(i(v.xc{$s}.vslc{$s})/v(p$s)))/omega*1e15
      if total > $cap
        set cap    = "$&total"
        set ports  = "$&ports"
        set wire   = "$&wire"
        set drawn  = "$&drawn"
      end

      * the estimate's share of the slice: latch, precharge, 4 of 64 ports and pitches
      let etotal = real(imag(1/v(q$s)))/omega*1e15
      let eports = real(imag(i(v.xe{$s}.vprt{$s})/v(q$s)))/omega*1e15
      let ewire  = real(imag(i(v.xe{$s}.vwir{$s})/v(q$s)))/omega*1e15
      let esense = real(imag(i(v.xe{$s}.vasa{$s})/v(q$s)))/omega*1e15
      let epre   = real(imag(i(v.xe{$s}.vpre{$s})/v(q$s)))/omega*1e15
      let eslice = esense + epre + (eports + ewire)*4/64
      if etotal > $est
        set est    = "$&etotal"
        set eslice = "$&eslice"
      end
    end
  end
end

let cal_ff = real(imag(1/v(cal)))/omega*1e15
let hold_v = $hold
let cap_ff = $cap
let ports_ff = $ports
let wire_ff = $wire
let slice_ff = $drawn
let estimate_ff = $est
let slice_estimate_ff = $eslice
print hold_v
print cap_ff ports_ff wire_ff slice_ff cal_ff
print estimate_ff slice_estimate_ff
.endc

.end
