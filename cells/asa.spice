* -----------------------------------------------------------------------------
* asa.spice  asymmetric sense latch with steered skew branches
* -----------------------------------------------------------------------------

.subckt asa RBL0 RBL1 SAE EN0A EN0B EN1A EN1B SEL0 DOUT VDD VSS

* =============================================================================
* Local sense enable
* =============================================================================
* The tail and the precharge devices take a sharp local edge, so that the trip
* does not follow the slew of the column-wide SAE wire.
XNSB    SAEB  SAE   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.57 as=0.3119 pd=4.57 ps=2.34 $ skewed, so that SAEB falls early on the rising SAE; with XPSB the SAE line still sees 2.5 um of gate
XPSB    SAEB  SAE   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.1482 as=0.3508 pd=1.61 ps=2.84 $ weak, SAEB need only rise within the precharge
XNSL    SAEL  SAEB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.35 as=0.6681 pd=3.06 ps=5.41 $ drives the tail and precharge gates and about 27 fF of wire
XPSL    SAEL  SAEB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=0.7 as=1.063 pd=5.56 ps=8.41 $ 2:1 for equal edges

* =============================================================================
* Side 0, gates on RBL0
* =============================================================================
* Units are 0.84/0.40 rather than 0.42/0.40. The kit's mismatch model has a
* width term that penalises 0.42 um devices, so at equal gate area, and so
* equal load and kick-back on the bitline, the wider unit matches about 1.4
* times better (9.8 mV against 19.4 mV for twice the area).
* input units
XI00    X0    RBL0  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit, 9.8 mV of Vt sigma
XI01    X0    RBL0  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit
XI02    X0    RBL0  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit
XI03    X0    RBL0  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit

* branch A, used by S1 and S3
XA00    X0    RBL0  M0A   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.2394 pd=1.12 ps=2.25 $ matching unit, one against four skews S1 by a quarter
XEA0    M0A   EN0A  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.328 pd=3.93 ps=2.34 $ twice the unit width, a small drop against the long unit

* branch B, used by S2 and S3
XB00    X0    RBL0  M0B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit, three against four set the S2 trip at 137 mV at ss_cold, above the 125 mV floor
XB01    X0    RBL0  M0B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit
XB02    X0    RBL0  M0B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit
XEB0    M0B   EN0B  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=0.9492 as=0.7834 pd=7.85 ps=6.245 $ twice the unit width, a small drop against the long units

* strip end
XDM0    M0B  VSS   M0B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.2394 pd=1.12 ps=2.25 $ dummy, off, so the outer branch-B unit sees the same diffusion edge as the rest

* =============================================================================
* Side 1, gates on RBL1
* =============================================================================
* input units
XI10    X1    RBL1  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit, 9.8 mV of Vt sigma
XI11    X1    RBL1  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit
XI12    X1    RBL1  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit
XI13    X1    RBL1  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit

* branch A, used by S1 and S3
XA10    X1    RBL1  M1A   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.2394 pd=1.12 ps=2.25 $ matching unit, one against four skews S1 by a quarter
XEA1    M1A   EN1A  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.328 pd=3.93 ps=2.34 $ twice the unit width, a small drop against the long unit

* branch B, used by S2 and S3
XB10    X1    RBL1  M1B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit, three against four set the S2 trip at 137 mV at ss_cold, above the 125 mV floor
XB11    X1    RBL1  M1B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit
XB12    X1    RBL1  M1B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.1176 pd=1.12 ps=1.12 $ matching unit
XEB1    M1B   EN1B  TAIL  VSS  sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=0.9492 as=0.7834 pd=7.85 ps=6.245 $ twice the unit width, a small drop against the long units

* strip end
XDM1    M1B  VSS   M1B   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1176 as=0.2394 pd=1.12 ps=2.25 $ dummy, off, so the outer branch-B unit sees the same diffusion edge as the rest

* =============================================================================
* Tail, latch and precharge
* =============================================================================
XT      TAIL  SAEL  VSS   VSS  sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=1.282 as=1.12 pd=9.33 ps=9.12 $ pulls the tail down before the X nodes move, so the inputs decide near full overdrive

* The X capacitors stretch the input integration to about 100 ps, so the
* decision is taken after the tail has settled.
XCX0    VSS   X0    VSS   VSS  sky130_fd_pr__nfet_01v8 w=6.0  l=1.0  ad=1.71 as=1.71 pd=6.57 ps=6.57 $ MOS capacitor, about 50 fF above threshold
XCX1    VSS   X1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=6.0  l=1.0  ad=1.71 as=1.71 pd=6.57 ps=6.57 $ MOS capacitor, about 50 fF above threshold

* cross-coupled pair
XN0     OUT0  OUT1  X0    VSS  sky130_fd_pr__nfet_01v8 w=4.0  l=0.3 ad=0.56 as=1.14 pd=4.56 ps=9.14 $ 4 mV of Vt sigma, it acts while the input gain is still low
XN1     OUT1  OUT0  X1    VSS  sky130_fd_pr__nfet_01v8 w=4.0  l=0.3 ad=0.56 as=1.14 pd=4.56 ps=9.14 $ 4 mV of Vt sigma, it acts while the input gain is still low
XP0     OUT0  OUT1  VDD   VDD  sky130_fd_pr__pfet_01v8 w=2.0  l=0.3 ad=0.28 as=0.51 pd=2.56 ps=4.395 $ acts late, after the input gain, so 2.0/0.30 is enough
XP1     OUT1  OUT0  VDD   VDD  sky130_fd_pr__pfet_01v8 w=2.0  l=0.3 ad=0.28 as=0.51 pd=2.56 ps=4.395 $ acts late, after the input gain, so 2.0/0.30 is enough

* Every internal node is precharged to VDD. The input and branch units then
* start each read with no channel charge, whatever the last read left.
XPT     TAIL  SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.28 as=0.57 pd=2.56 ps=5.14 $ charges the tail within the precharge at ss_cold
XPX0    X0    SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.42 as=0.4395 pd=3.56 ps=3.665 $ charges X and its capacitor within 1 ns at ss_cold
XPX1    X1    SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.42 as=0.4395 pd=3.56 ps=3.665 $ charges X and its capacitor within 1 ns at ss_cold
XPM0A   M0A   SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ minimum, the branch node is small
XPM0B   M0B   SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ minimum, the branch node is small
XPM1A   M1A   SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ minimum, the branch node is small
XPM1B   M1B   SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ minimum, the branch node is small
XPO0    OUT0  SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.2145 pd=1.41 ps=1.84 $ minimum, the output node is small
XPO1    OUT1  SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.2145 pd=1.41 ps=1.84 $ minimum, the output node is small
XPEQ    OUT0  SAEL  OUT1  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ minimum, clears the last decision

* =============================================================================
* Output path
* =============================================================================
* The selected side's OUT falls on a read-0 and the reference side's on a
* read-1. Node L is the complement of DOUT: a read-0 lifts it through the
* pfet stack of the falling OUT, and a read-1 pulls it down through the nfet
* stack of the rising D, the stacks picked by SEL0 and SEL1. While SAE is
* low both OUT are high and both D low, so every stack is off and the keeper
* holds L, and a change of SEL0 cannot move DOUT.
XND0    D0    OUT0  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1207 pd=2.25 ps=1.165 $ a read-1 turns the pull-down on within one gate delay
XPD0    D0    OUT0  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3591 as=0.1732 pd=3.09 ps=1.585 $ D0 rises ahead of its pull-down stack on a read-1, 0.33 ns from decision to DOUT at ss_cold in the schematic
XND1    D1    OUT1  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 $ as XND0
XPD1    D1    OUT1  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3591 as=0.3591 pd=3.09 ps=3.09 $ as XPD0
XNS1    SEL1  SEL0  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ static during a read
XPS1    SEL1  SEL0  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 $ static during a read

* L pulled up on a read-0: OUT0 with SEL1, OUT1 with SEL0
XPUS1   PU0   SEL1  VDD   VDD  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=0.5 as=0.56 pd=4.25 ps=4.28 $ two in series lift L and its DOUT driver gates within 0.31 ns of decision at ss_cold in the schematic
XPUO0   L     OUT0  PU0   VDD  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=0.56 as=0.5 pd=4.28 ps=4.25 $ the switching input nearest L
XPUS0   PU1   SEL0  VDD   VDD  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=0.5 as=1.14 pd=4.25 ps=8.57 $ as XPUS1
XPUO1   L     OUT1  PU1   VDD  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=0.56 as=0.5 pd=4.28 ps=4.25 $ as XPUO0

* L pulled down on a read-1: D1 with SEL0, D0 with SEL1
XPDS0   PD1   SEL0  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.25 as=0.57 pd=2.25 ps=4.57 $ half the pull-up width for about its strength, in one row height
XPDD1   L     D1    PD1   VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.28 as=0.25 pd=2.28 ps=2.25 $ the switching input nearest L
XPDS1   PD0   SEL1  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.25 as=0.28 pd=2.25 ps=2.28 $ as XPDS0
XPDD0   L     D0    PD0   VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.28 as=0.25 pd=2.28 ps=2.25 $ as XPDD1

* Keeper from DOUT back onto L. Its series devices turn it off while SAE is
* high, so that the stacks need not overpower it.
XKPD    L     DOUT  KPU   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1197 as=0.0525 pd=1.41 ps=0.67 $ weak, holds L through precharge and idle accesses
XKPS    KPU   SAEL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0525 as=0.1732 pd=0.67 ps=1.585 $ minimum, off while SAE is high
XKND    L     DOUT  KPD   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1197 as=0.0525 pd=1.41 ps=0.67 $ weak, as XKPD
XKNS    KPD   SAEB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0525 as=0.1207 pd=0.67 ps=1.165 $ minimum, off while SAE is high

* DOUT driver
XNOUT   DOUT  L     VSS   VSS  sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 ad=0.56 as=0.85 pd=4.56 ps=6.85 $ a flip-flop input, 20 fF and the 15 fF run across sector 0
XPOUT   DOUT  L     VDD   VDD  sky130_fd_pr__pfet_01v8 w=8.0  l=0.15 ad=1.12 as=1.7 pd=8.56 ps=12.85 $ 2:1 for equal edges

.ends asa
