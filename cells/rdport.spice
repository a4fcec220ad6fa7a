* -----------------------------------------------------------------------------
* rdport.spice  8T cell decoupled read stack
* -----------------------------------------------------------------------------
* Mirrored rows share the RBL contact, so the upper device books half of it.
* The node between the gates is uncontacted diffusion, split evenly.

.subckt rdport RBL RWL Q VSS
XRA RBL RWL MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0872 pd=0.75  ps=0.835 $ minimum, least bitline; regular Vt, a port holding 1 leaks 36 pA at ff_hot
XRB MID Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0872 as=0.1625 pd=0.835 ps=1.265 $ minimum, the stack sinks 59 uA at fs_hot and 70 uA at ss_cold against 13 uA needed
.ends rdport
