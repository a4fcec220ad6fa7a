* -----------------------------------------------------------------------------
* bitcell.spice  8T register-file bit, 6T write core and read port
* -----------------------------------------------------------------------------

.subckt bitcell WBL WBLB WWL RBL RWL VDD VSS

* The pass gates are wider than the pull-downs, so WWL is kept inside WEN. A
* wordline that rises with both write bitlines high still does not flip the
* cell (Q peaks at 0.49 V at ff_hot).

* write core
XPU0 Q    QB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, loses to the pass gate at fs_hot
XPU1 QB   Q   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, loses to the pass gate at fs_hot
XPD0 Q    QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, reads do not load the core
XPD1 QB   Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, reads do not load the core
XPG0 WBL  WWL Q   VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.080 as=0.160 pd=0.84 ps=1.68 $ 1.3x the pull-up, flips the cell in 0.11 ns at fs_hot; half a shared contact
XPG1 WBLB WWL QB  VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.080 as=0.160 pd=0.84 ps=1.68 $ 1.3x the pull-up, flips the cell in 0.11 ns at fs_hot; half a shared contact

* read port on Q
XRP RBL RWL Q VSS rdport

.ends bitcell
