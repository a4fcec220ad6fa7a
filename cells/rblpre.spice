* -----------------------------------------------------------------------------
* rblpre.spice  read bitline precharge, equaliser and keepers
* -----------------------------------------------------------------------------

.subckt rblpre RBL0 RBL1 PCH_B VDD VSS

* =============================================================================
* Precharge and equaliser
* =============================================================================
XPRE0 RBL0 PCH_B VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.127 as=0.2394 pd=1.18 ps=2.25 $ restores a fully read line to within 3 mV in 2 ns at ss_cold, inside the 5 ns precharge
XPRE1 RBL1 PCH_B VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.127 as=0.2394 pd=1.18 ps=2.25 $ same as XPRE0
XEQ   RBL0 PCH_B RBL1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.127 as=0.127 pd=1.18 ps=1.18 $ minimum, only trims the small precharge difference

* =============================================================================
* Keepers, three series PMOS with their gates at VSS
* =============================================================================
* Sized from the ends that bound them. Against leakage: 63 ports holding 1
* leak 3 to 6 nA at ff_hot and sf_hot with mismatch, and each keeper gives
* 0.30 uA at 25 mV of droop (sf_hot), so it holds the line within 1 mV.
* Against the read: at 220 mV of differential it sources 2.8 uA at fs_hot and
* 2.1 uA at ss_cold, under 5% of the 58 and 68 uA read-port current there.
* The margin over leakage is kept for coupling, which this keeper restores
* with a time constant of about 4 ns.
XK0A K0A  VSS K0B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0525 as=0.0525 pd=0.67 ps=0.67 $ 0.42/1.5 in all, see above
XK0B K0B  VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0525 as=0.1197 pd=0.67 ps=1.41 $ same unit
XK0C RBL0 VSS K0A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1197 as=0.0525 pd=1.41 ps=0.67 $ same unit
XK1A K1A  VSS K1B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0525 as=0.0525 pd=0.67 ps=0.67 $ 0.42/1.5 in all, see above
XK1B K1B  VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0525 as=0.1197 pd=0.67 ps=1.41 $ same unit
XK1C RBL1 VSS K1A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1197 as=0.0525 pd=1.41 ps=0.67 $ same unit

.ends rblpre
