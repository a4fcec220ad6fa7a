* -----------------------------------------------------------------------------
* wdrv.spice  write bitline driver for one column
* -----------------------------------------------------------------------------
* Junction areas are those of the drawn cell. WBL carries 78 fF of column at
* fs_hot, 44 fF of track and 34 fF of pass-gate drains, and WBLB 74 fF. The
* WEN device of each stack sits at VSS, because the drawn WEN rows run outside
* the data rows.

.subckt wdrv DIN WEN WBL WBLB VDD VSS

* data inverse
XDP DINB DIN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 $ minimum, DINB trails DIN by 0.19 ns at ss_cold
XDN DINB DIN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 $ minimum

* WBL, low only for WEN and not DIN
XTP0 WBL  WEN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.1428 pd=2.21 ps=1.18 $ restores WBL to 90% in 1.8 ns at ss_cold, inside the 2.5 ns that WEN is low between writes
XTP1 WBL  DINB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.1428 pd=2.21 ps=1.18 $ holds WBL high while a 1 is written, at the width of TP0's strip
XTN1 WBL  DINB TN  VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.318  as=0.204  pd=2.93 ps=1.54 $ stack pulls the column to 10% in 0.74 ns from WEN at fs_hot, well before WWL
XTN0 TN   WEN  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.204  as=0.318  pd=1.54 ps=2.93 $ stack pulls the column to 10% in 0.74 ns from WEN at fs_hot, well before WWL

* WBLB, low only for WEN and DIN
XCP0 WBLB WEN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.1428 pd=2.21 ps=1.18 $ restores WBLB to 90% in 2.0 ns at ss_cold, inside the 2.5 ns that WEN is low between writes
XCP1 WBLB DIN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.1428 pd=2.21 ps=1.18 $ holds WBLB high while a 0 is written, at the width of CP0's strip
XCN1 WBLB DIN  CN  VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.318  as=0.204  pd=2.93 ps=1.54 $ stack pulls the column to 10% in 0.69 ns from WEN at fs_hot, well before WWL
XCN0 CN   WEN  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.204  as=0.318  pd=1.54 ps=2.93 $ stack pulls the column to 10% in 0.69 ns from WEN at fs_hot, well before WWL

.ends wdrv
