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

* =============================================================================
* Wordline loads of the other columns
* =============================================================================
* One wide gate stands for the same gate in each of the other columns, since
* its gate capacitance scales with width. The 48 um of row wire (16 cells of
* about 3 um) adds 8 fF.

.subckt rwlload WL VSS ncol=15
XG  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w={ncol*0.42} l=0.15 ad={ncol*0.061} as={ncol*0.063} pd={ncol*0.71} ps={ncol*1.14}
CW  WL VSS {8f*sw_fox_cap}
.ends rwlload

.subckt wwlload WL VSS ncol=15
XG  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w={ncol*2*0.55} l=0.15 ad={ncol*2*0.080} as={ncol*2*0.160} pd={ncol*2*0.84} ps={ncol*2*1.68}
CW  WL VSS {8f*sw_fox_cap}
.ends wwlload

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
