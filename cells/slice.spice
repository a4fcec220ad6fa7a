* -----------------------------------------------------------------------------
* slice.spice  column core: sense latch, precharge, eight cells
* -----------------------------------------------------------------------------

.subckt slice RBL0 RBL1 WBL WBLB RWL00 RWL01 RWL02 RWL03 RWL10 RWL11 RWL12 RWL13
+ WWL00 WWL01 WWL02 WWL03 WWL10 WWL11 WWL12 WWL13 PCH_B SAE EN0A EN0B EN1A EN1B
+ SEL0 DOUT VDD VSS

* sense and precharge
XSA  RBL0 RBL1 SAE EN0A EN0B EN1A EN1B SEL0 DOUT VDD VSS asa
XPRE RBL0 RBL1 PCH_B VDD VSS rblpre

* sector 0, local rows 0 to 3
XC00 WBL WBLB WWL00 RBL0 RWL00 VDD VSS bitcell
XC01 WBL WBLB WWL01 RBL0 RWL01 VDD VSS bitcell
XC02 WBL WBLB WWL02 RBL0 RWL02 VDD VSS bitcell
XC03 WBL WBLB WWL03 RBL0 RWL03 VDD VSS bitcell

* sector 1, local rows 0 to 3
XC10 WBL WBLB WWL10 RBL1 RWL10 VDD VSS bitcell
XC11 WBL WBLB WWL11 RBL1 RWL11 VDD VSS bitcell
XC12 WBL WBLB WWL12 RBL1 RWL12 VDD VSS bitcell
XC13 WBL WBLB WWL13 RBL1 RWL13 VDD VSS bitcell

.ends slice
