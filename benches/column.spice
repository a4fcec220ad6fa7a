* -----------------------------------------------------------------------------
* column.spice  column-level wire estimates and array loads
* -----------------------------------------------------------------------------
* Wire loads follow the kit's field-oxide capacitance factor (sw_fox_cap), so
* they move with the corner's cap setting. They are estimates, placed at the
* column level so that the drawn slice can replace its own share later.

* =============================================================================
* Read bitline wire, one sector
* =============================================================================
* 64 cell pitches of metal 1 (about 100 um) between VDD and VSS shield tracks
* at 0.28 um or more. The shields take most of the 24 fF; the residual
* coupling to the write bitlines and the neighbouring column's read bitline is
* what gets past them.

.subckt rblwire RBL WBL WBLB RBLN VSS
CSH  RBL VSS  {22.5f*sw_fox_cap}
CWT  RBL WBL  {0.5f*sw_fox_cap}
CWC  RBL WBLB {0.5f*sw_fox_cap}
CNB  RBL RBLN {0.5f*sw_fox_cap}
.ends rblwire

* The 60 pitches outside the drawn slice, whose own four pitches and latch
* wiring come from its extraction.
.subckt rblwire60 RBL WBL WBLB RBLN VSS
CSH  RBL VSS  {21.094f*sw_fox_cap}
CWT  RBL WBL  {0.469f*sw_fox_cap}
CWC  RBL WBLB {0.469f*sw_fox_cap}
CNB  RBL RBLN {0.469f*sw_fox_cap}
.ends rblwire60

* =============================================================================
* Wordline loads of the other columns
* =============================================================================
* One wide gate stands for the same gate in each of the other columns, since
* its gate capacitance scales with width. The 48 um of row wire (16 cells of
* about 3 um) adds 8 fF, or 7.5 fF on the rows of the drawn slice, whose
* extraction holds the critical column's share. Sizes are written out,
* because a parameter on a subcircuit makes ngspice expand the kit device
* once more for each instance and slows the setup of the whole macro by an
* order of magnitude.

.subckt rwlload15 WL VSS
XG  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.915 as=1.320 pd=10.65 ps=18.90 $ 15 read-port upper gates
CW  WL VSS {8f*sw_fox_cap}
.ends rwlload15

.subckt wwlload15 WL VSS
XG  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=16.5 l=0.15 ad=2.400 as=4.800 pd=25.2 ps=50.4 $ 30 write pass gates
CW  WL VSS {8f*sw_fox_cap}
.ends wwlload15

.subckt rwlload15d WL VSS
XG  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.915 as=1.320 pd=10.65 ps=18.90 $ as rwlload15
CW  WL VSS {7.5f*sw_fox_cap}
.ends rwlload15d

.subckt wwlload15d WL VSS
XG  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=16.5 l=0.15 ad=2.400 as=4.800 pd=25.2 ps=50.4 $ as wwlload15
CW  WL VSS {7.5f*sw_fox_cap}
.ends wwlload15d

.subckt wwlload16 WL VSS
XG  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=17.6 l=0.15 ad=2.560 as=5.120 pd=26.88 ps=53.76 $ 32 write pass gates, for rows with no full cell here
CW  WL VSS {8f*sw_fox_cap}
.ends wwlload16

* =============================================================================
* Write bitline wire, whole column
* =============================================================================
* 128 cell pitches (about 200 um) of metal 2 for WBL and WBLB, 30 fF each to
* the supplies, with 1 fF between the pair.

.subckt wblwire WBL WBLB VSS
CT  WBL  VSS  {30f*sw_fox_cap}
CC  WBLB VSS  {30f*sw_fox_cap}
CP  WBL  WBLB {1f*sw_fox_cap}
.ends wblwire

* =============================================================================
* Write bitline load of the rows with no full cell here
* =============================================================================
* 96 pass-gate drains on each write bitline, their wordlines low.

.subckt wblload WBL WBLB VSS
XT WBL  VSS VSS VSS sky130_fd_pr__nfet_01v8 w=52.8 l=0.15 ad=7.68 as=15.36 pd=80.64 ps=161.28 $ 96 pass gates at 0.55/0.15, half a shared contact each
XC WBLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=52.8 l=0.15 ad=7.68 as=15.36 pd=80.64 ps=161.28 $ 96 pass gates at 0.55/0.15, half a shared contact each
.ends wblload
