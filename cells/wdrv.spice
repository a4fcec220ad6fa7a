* -----------------------------------------------------------------------------
* wdrv.spice  write bitline driver for one column
* -----------------------------------------------------------------------------

.subckt wdrv DIN WEN WBL WBLB VDD VSS

* data inverse
XDP DINB DIN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one NAND input of 3 um gate
XDN DINB DIN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* WBL, low only for WEN and not DIN
XTP0 WBL  WEN  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ restores WBL to 90% in 1.0 ns at fs_hot
XTP1 WBL  DINB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ holds WBL high while a 1 is written
XTN0 WBL  WEN  TN  VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.420 pd=4.58 ps=4.42 $ stack pulls the 95 fF column to 10% in 0.40 ns at fs_hot
XTN1 TN   DINB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.420 as=0.580 pd=4.42 ps=4.58 $ stack pulls the 95 fF column to 10% in 0.40 ns at fs_hot

* WBLB, low only for WEN and DIN
XCP0 WBLB WEN  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ restores WBLB to 90% in 1.0 ns at fs_hot
XCP1 WBLB DIN  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ holds WBLB high while a 0 is written
XCN0 WBLB WEN  CN  VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.420 pd=4.58 ps=4.42 $ stack pulls the 95 fF column to 10% in 0.40 ns at fs_hot
XCN1 CN   DIN  VSS VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.420 as=0.580 pd=4.42 ps=4.58 $ stack pulls the 95 fF column to 10% in 0.40 ns at fs_hot

.ends wdrv
