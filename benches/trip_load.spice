* -----------------------------------------------------------------------------
* trip_load.spice  read ports of one sector outside the slice
* -----------------------------------------------------------------------------
* Word lines are low and the cells hold 1, the leakier state, which also
* keeps the node between the two devices tied down. The read port is
* included here for the slice's own configuration, which lists only the
* drawn slice; where rdport is a listed cell, its own netlist serves.

.include ../cells/rdport.spice

.subckt sectorports RBL VDD VSS
XP00 RBL VSS VDD VSS rdport
XP01 RBL VSS VDD VSS rdport
XP02 RBL VSS VDD VSS rdport
XP03 RBL VSS VDD VSS rdport
XP04 RBL VSS VDD VSS rdport
XP05 RBL VSS VDD VSS rdport
XP06 RBL VSS VDD VSS rdport
XP07 RBL VSS VDD VSS rdport
XP08 RBL VSS VDD VSS rdport
XP09 RBL VSS VDD VSS rdport
XP10 RBL VSS VDD VSS rdport
XP11 RBL VSS VDD VSS rdport
XP12 RBL VSS VDD VSS rdport
XP13 RBL VSS VDD VSS rdport
XP14 RBL VSS VDD VSS rdport
XP15 RBL VSS VDD VSS rdport
XP16 RBL VSS VDD VSS rdport
XP17 RBL VSS VDD VSS rdport
XP18 RBL VSS VDD VSS rdport
XP19 RBL VSS VDD VSS rdport
XP20 RBL VSS VDD VSS rdport
XP21 RBL VSS VDD VSS rdport
XP22 RBL VSS VDD VSS rdport
XP23 RBL VSS VDD VSS rdport
XP24 RBL VSS VDD VSS rdport
XP25 RBL VSS VDD VSS rdport
XP26 RBL VSS VDD VSS rdport
XP27 RBL VSS VDD VSS rdport
XP28 RBL VSS VDD VSS rdport
XP29 RBL VSS VDD VSS rdport
XP30 RBL VSS VDD VSS rdport
XP31 RBL VSS VDD VSS rdport
XP32 RBL VSS VDD VSS rdport
XP33 RBL VSS VDD VSS rdport
XP34 RBL VSS VDD VSS rdport
XP35 RBL VSS VDD VSS rdport
XP36 RBL VSS VDD VSS rdport
XP37 RBL VSS VDD VSS rdport
XP38 RBL VSS VDD VSS rdport
XP39 RBL VSS VDD VSS rdport
XP40 RBL VSS VDD VSS rdport
XP41 RBL VSS VDD VSS rdport
XP42 RBL VSS VDD VSS rdport
XP43 RBL VSS VDD VSS rdport
XP44 RBL VSS VDD VSS rdport
XP45 RBL VSS VDD VSS rdport
XP46 RBL VSS VDD VSS rdport
XP47 RBL VSS VDD VSS rdport
XP48 RBL VSS VDD VSS rdport
XP49 RBL VSS VDD VSS rdport
XP50 RBL VSS VDD VSS rdport
XP51 RBL VSS VDD VSS rdport
XP52 RBL VSS VDD VSS rdport
XP53 RBL VSS VDD VSS rdport
XP54 RBL VSS VDD VSS rdport
XP55 RBL VSS VDD VSS rdport
XP56 RBL VSS VDD VSS rdport
XP57 RBL VSS VDD VSS rdport
XP58 RBL VSS VDD VSS rdport
XP59 RBL VSS VDD VSS rdport
.ends sectorports
