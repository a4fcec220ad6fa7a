* -----------------------------------------------------------------------------
* asa.spice  asymmetric sense latch with steered skew branches
* -----------------------------------------------------------------------------

.subckt asa RBL0 RBL1 SAE EN0A EN0B EN1A EN1B SEL0 DOUT VDD VSS

* =============================================================================
* Local sense enable
* =============================================================================
* The tail and the precharge devices take a sharp local edge, so that the trip
* does not follow the slew of the column-wide SAE wire.
XNSB    SAEB  SAE   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ about 4 fF on the shared SAE line
XPSB    SAEB  SAE   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2:1 for equal edges
XNSL    SAEL  SAEB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives about 30 fF of tail and precharge gates
XPSL    SAEL  SAEB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.450 as=1.450 pd=10.58 ps=10.58 $ 2:1 for equal edges

* =============================================================================
* Side 0, gates on RBL0
* =============================================================================
* Units are 0.84/0.40 rather than 0.42/0.40. The kit's mismatch model has a
* width term that penalises 0.42 um devices, so at equal gate area, and so
* equal load and kick-back on the bitline, the wider unit matches about 1.4
* times better (9.8 mV against 19.4 mV for twice the area).
* input units
XI00    X0    RBL0  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit, 9.8 mV of Vt sigma
XI01    X0    RBL0  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit
XI02    X0    RBL0  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit
XI03    X0    RBL0  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit

* branch A, used by S1 and S3
XA00    X0    RBL0  M0A   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit, one against four skews S1 by a quarter
XEA0    M0A   EN0A  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the unit width, a small drop against the long unit

* branch B, used by S2 and S3
XB00    X0    RBL0  M0B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit, three against four set the S2 trip at 137 mV at ss_cold, above the 125 mV floor
XB01    X0    RBL0  M0B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit
XB02    X0    RBL0  M0B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit
XEB0    M0B   EN0B  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ twice the unit width, a small drop against the long units

* =============================================================================
* Side 1, gates on RBL1
* =============================================================================
* input units
XI10    X1    RBL1  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit, 9.8 mV of Vt sigma
XI11    X1    RBL1  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit
XI12    X1    RBL1  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit
XI13    X1    RBL1  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit

* branch A, used by S1 and S3
XA10    X1    RBL1  M1A   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit, one against four skews S1 by a quarter
XEA1    M1A   EN1A  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the unit width, a small drop against the long unit

* branch B, used by S2 and S3
XB10    X1    RBL1  M1B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit, three against four set the S2 trip at 137 mV at ss_cold, above the 125 mV floor
XB11    X1    RBL1  M1B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit
XB12    X1    RBL1  M1B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching unit
XEB1    M1B   EN1B  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ twice the unit width, a small drop against the long units

* =============================================================================
* Tail, latch and precharge
* =============================================================================
XT      TAIL  SAEL  VSS   VSS  sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ pulls the tail down before the X nodes move, so the inputs decide near full overdrive

* The X capacitors stretch the input integration to about 100 ps, so the
* decision is taken after the tail has settled.
XCX0    VSS   X0    VSS   VSS  sky130_fd_pr__nfet_01v8 w=6.0  l=1.0  ad=1.740 as=1.740 pd=12.58 ps=12.58 $ MOS capacitor, about 50 fF above threshold
XCX1    VSS   X1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=6.0  l=1.0  ad=1.740 as=1.740 pd=12.58 ps=12.58 $ MOS capacitor, about 50 fF above threshold

* cross-coupled pair
XN0     OUT0  OUT1  X0    VSS  sky130_fd_pr__nfet_01v8 w=4.0  l=0.3  ad=1.160 as=1.160 pd=8.58 ps=8.58 $ 4 mV of Vt sigma, it acts while the input gain is still low
XN1     OUT1  OUT0  X1    VSS  sky130_fd_pr__nfet_01v8 w=4.0  l=0.3  ad=1.160 as=1.160 pd=8.58 ps=8.58 $ 4 mV of Vt sigma, it acts while the input gain is still low
XP0     OUT0  OUT1  VDD   VDD  sky130_fd_pr__pfet_01v8 w=2.0  l=0.3  ad=0.580 as=0.580 pd=4.58 ps=4.58 $ acts late, after the input gain, so 2.0/0.30 is enough
XP1     OUT1  OUT0  VDD   VDD  sky130_fd_pr__pfet_01v8 w=2.0  l=0.3  ad=0.580 as=0.580 pd=4.58 ps=4.58 $ acts late, after the input gain, so 2.0/0.30 is enough

* Every internal node is precharged to VDD. The input and branch units then
* start each read with no channel charge, whatever the last read left.
XPT     TAIL  SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ charges the tail within the precharge at ss_cold
XPX0    X0    SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ charges X and its capacitor within 1 ns at ss_cold
XPX1    X1    SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ charges X and its capacitor within 1 ns at ss_cold
XPM0A   M0A   SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the branch node is small
XPM0B   M0B   SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the branch node is small
XPM1A   M1A   SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the branch node is small
XPM1B   M1B   SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the branch node is small
XPO0    OUT0  SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the output node is small
XPO1    OUT1  SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the output node is small
XPEQ    OUT0  SAEL  OUT1  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears the last decision

* =============================================================================
* Output latch with sector polarity
* =============================================================================
* The selected side falls on a read-0 and the reference side on a read-1.
* SEL0 steers the falling output to set or reset, and the NAND latch holds
* DOUT while both outputs are precharged.
XND0    D0    OUT0  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same load on both latch outputs
XPD0    D0    OUT0  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ fast rise on a falling latch output
XND1    D1    OUT1  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same load on both latch outputs
XPD1    D1    OUT1  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ fast rise on a falling latch output
XNS1    SEL1  SEL0  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static during a read
XPS1    SEL1  SEL0  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static during a read

* set when the reference side falls
XNSET1  SETB  SEL0  SETNA VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two in series
XNSET2  SETNA D1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two in series
XNSET3  SETB  SEL1  SETNB VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two in series
XNSET4  SETNB D0    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two in series
XPSET1  SETPA SEL0  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
XPSET2  SETPA D1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
XPSET3  SETB  SEL1  SETPA VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
XPSET4  SETB  D0    SETPA VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series

* reset when the selected side falls
XNRST1  RSTB  SEL0  RSTNA VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two in series
XNRST2  RSTNA D0    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two in series
XNRST3  RSTB  SEL1  RSTNB VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two in series
XNRST4  RSTNB D1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two in series
XPRST1  RSTPA SEL0  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
XPRST2  RSTPA D0    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
XPRST3  RSTB  SEL1  RSTPA VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
XPRST4  RSTB  D1    RSTPA VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series

* set-reset latch
XNQ1    Q     SETB  QN    VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two in series
XNQ2    QN    QB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two in series
XPQ1    Q     SETB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ sets the latch in one gate delay
XPQ2    Q     QB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ same as XPQ1
XNQB1   QB    RSTB  QBN   VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two in series
XNQB2   QBN   Q     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two in series
XPQB1   QB    RSTB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ resets the latch in one gate delay
XPQB2   QB    Q     VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ same as XPQB1

* output driver
XNOUT   DOUT  QB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ a flip-flop input and 20 fF of wire
XPOUT   DOUT  QB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2:1 for equal edges

.ends asa
