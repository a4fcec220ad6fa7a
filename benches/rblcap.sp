rblcap: read bitline capacitance
* -----------------------------------------------------------------------------
* rblcap.sp  read bitline load of each sector at the hold point
* -----------------------------------------------------------------------------
* C = Im(Y)/omega, so the keeper's conductance drops out. The 100 MHz reading
* is within 0.01% of a 1 MHz one, so the keeper's inner nodes count. The
* column is the extracted one, whose netlist holds every drawn wire. The
* read ports are measured again on their own, with their extracted sizes,
* and tools/rblshares.py adds the drawn wire of the measured bitline, summed
* from the netlist that the run simulated, and the rest (latch input gates
* and precharge).

.include ../build/extracted/loads.spice

* =============================================================================
* Column at the hold point
* =============================================================================
* SEL0 and the branch enables come in as logic levels, so each instance can
* set its own sector and skew. The write wordlines are held high with DIN
* high, so the operating point writes 1 into every cell, the leakier state,
* and leaves no cell metastable. The read wordlines are low.

.subckt holdcolumn RBL0 RBL1 SEL0_IN EN0A_IN EN0B_IN EN1A_IN EN1B_IN VPWR VSS

* static levels
XTIE  VSS VSS VPWR VPWR HI LO sky130_fd_sc_hd__conb_1
XBPCH HI      VSS VSS VPWR VPWR PCH_B sky130_fd_sc_hd__buf_2
XBSAE LO      VSS VSS VPWR VPWR SAE   sky130_fd_sc_hd__buf_2
XBSEL SEL0_IN VSS VSS VPWR VPWR SEL0  sky130_fd_sc_hd__buf_2
XB0A  EN0A_IN VSS VSS VPWR VPWR EN0A  sky130_fd_sc_hd__buf_2
XB0B  EN0B_IN VSS VSS VPWR VPWR EN0B  sky130_fd_sc_hd__buf_2
XB1A  EN1A_IN VSS VSS VPWR VPWR EN1A  sky130_fd_sc_hd__buf_2
XB1B  EN1B_IN VSS VSS VPWR VPWR EN1B  sky130_fd_sc_hd__buf_2
XBRWL LO      VSS VSS VPWR VPWR RWL   sky130_fd_sc_hd__buf_8
XBWWL HI      VSS VSS VPWR VPWR WWL   sky130_fd_sc_hd__buf_8
XBWEN HI      VSS VSS VPWR VPWR WEN   sky130_fd_sc_hd__buf_2
XBDIN HI      VSS VSS VPWR VPWR DIN   sky130_fd_sc_hd__buf_2

XCOL RBL0 RBL1 WBL WBLB RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL
+ RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL
+ RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL
+ RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL
+ RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL
+ RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL WWL WWL WWL WWL WWL
+ WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL
+ WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL
+ WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL
+ WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL
+ WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL
+ WWL WWL WWL WWL WWL WWL WWL WWL PCH_B SAE EN0A EN0B EN1A EN1B SEL0 DIN WEN DOUT VPWR VSS
+ column
XOUT DOUT VSS VSS VPWR VPWR OUTQ sky130_fd_sc_hd__buf_1

.ends holdcolumn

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

* sector 0 measured in XC0, sector 1 in XC1
XC0 P0 N0 HI  SKA SKB LO  LO  VDD VSS holdcolumn
XC1 N1 P1 LO  LO  LO  SKA SKB VDD VSS holdcolumn
IP0 0 P0 dc 0 ac 1
IP1 0 P1 dc 0 ac 1

* each sector's 64 read ports alone, held at the supply
XR0 R0 VDD VSS sector_ports0
XR1 R1 VDD VSS sector_ports1
VR0 R0 0 dc {vdd} ac 1
VR1 R1 0 dc {vdd} ac 1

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
set sector = 0

* both sectors at every skew setting, the largest kept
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
      let total = real(imag(1/v(p$s)))/omega*1e15
      if total > $cap
        set cap = "$&total"
        set sector = $s
        let ports = -real(imag(i(vr$s)))/omega*1e15
        set ports = "$&ports"
      end
    end
  end
end

let cal_ff = real(imag(1/v(cal)))/omega*1e15
let hold_v = $hold
let cap_ff = $cap
let ports_ff = $ports
let sector_measured = $sector
print hold_v
print cap_ff ports_ff cal_ff
print sector_measured
.endc

.end
