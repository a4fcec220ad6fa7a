* -----------------------------------------------------------------------------
* rdport.spice  8T cell decoupled read stack
* -----------------------------------------------------------------------------
* Mirrored rows share the RBL contact, so the upper device books half of it.
* The node between the gates is uncontacted diffusion at poly spacing.

.subckt rdport RBL RWL Q VSS
XRA RBL RWL MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.088 pd=0.71 ps=1.26 $ minimum, 0.20 fF of bitline a port at tt; regular Vt, 63 ports holding 1 leak 2.6 nA at sf_hot
XRB MID Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=1.26 ps=1.42 $ minimum, the stack sinks 59 uA at fs_hot and 70 uA at ss_cold against 13 uA needed
.ends rdport
