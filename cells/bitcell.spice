* -----------------------------------------------------------------------------
* bitcell.spice  8T register-file bit, 6T write core and read port
* -----------------------------------------------------------------------------
* Junction areas are those of the drawn cell. A contact on the top or bottom
* edge is shared with the mirrored row, so each device books half of it, and
* a node between two gates is split evenly between them.
*
* WWL is kept inside WEN. A wordline that rises with both write bitlines
* high still leaves the cell as it was (Q peaks at 0.40 V at ff_hot).

.subckt bitcell WBL WBLB WWL RBL RWL VDD VSS

* write core
XPU0 Q    QB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0693 pd=1.37  ps=0.75  $ minimum, loses to the pass gate at fs_hot
XPU1 QB   Q   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37  ps=0.70  $ minimum, loses to the pass gate at fs_hot
XPD0 Q    QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1334 as=0.0693 pd=1.055 ps=0.75  $ minimum, reads do not load the core
XPD1 QB   Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0872 as=0.1625 pd=0.835 ps=1.265 $ minimum, reads do not load the core
XPG0 WBL  WWL Q   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1334 pd=0.70  ps=1.055 $ one strip with PD0 at column pitch; flips the cell in 0.11 ns at fs_hot
XPG1 WBLB WWL QB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0872 pd=0.75  ps=0.835 $ one strip with PD1 at column pitch; flips the cell in 0.11 ns at fs_hot

* read port on Q
XRP RBL RWL Q VSS rdport

.ends bitcell
