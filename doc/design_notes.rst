.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design notes
============

1. Failures and fixes
---------------------

Each entry below is a failure met while building the first cut, with its cause and the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The whole-macro decks took 5 to 8 minutes to parse before any analysis.
     - A parameter on a subcircuit (w={wp} in the decoder's gates, ncol on the wordline loads) makes ngspice expand the kit device subcircuit, with its binned models and expressions, once more for every instance. A chain of 1,200 devices parsed in 36 s with parameters and 3.4 s without.
     - Every subcircuit of the macro is written with literal sizes. The decoder has one gate subcircuit for each size, and the wordline loads are rwlload15, wwlload15 and wwlload16.
   * - In the read bench no wordline rose, although RWL_EN and the address reached the decoder.
     - On an instance line of more than 100 nodes, ngspice's parameter pass takes a node named like the parameter vdd for that parameter, so the decoders' supply was a floating net.
     - The row path and column subcircuits take their supply as VPWR.
   * - A bench that ran several transients with reset and alterparam hung after the first.
     - d_cosim runs Icarus through a VVP simulation that cannot be reused after reset ("This VVP simulation has already run and can not be reused"), and ngspice then waits for ever.
     - Every bench with the controller runs one transient. The read bench puts its four cases into two neighbouring columns that read two rows.
   * - The whole-macro transient ran at about 1.7 s of CPU per nanosecond of circuit time.
     - About 4,500 kit devices are evaluated at every time point, ngspice cuts the truncation tolerance to 1 when XSPICE devices are present, and the sparse solver is slow at this size.
     - The macro decks use KLU, xtrtol=7 (the usual tolerance), no operating point (uic, with the cells set by .ic and the controller in reset while the supplies settle), and in the pattern benches device bypass.
   * - The first rising CLK edge after time zero was not seen by a d_cosim counter in a trial deck.
     - Not looked into further. It is most likely the co-simulation taking its first input event as the initial state.
     - The controller is held in reset for the first clocks of every bench, so no access starts on that edge.
   * - The write bitlines in the column carried only the 32 full cells, about 51 fF instead of 95 fF at fs_hot.
     - The other 96 rows of the column have no full cell in the bench, and their pass-gate drains were left out.
     - The column holds wblload, 96 pass-gate drains on each write bitline.
   * - ngspice comparisons on AC results in the rblcap bench were silently false.
     - Vectors from an AC analysis stay complex after imag(), and a complex value never passes an if.
     - Every figure of that bench is taken through real().
   * - The read bench's error count failed with "ambiguous input redirect".
     - In a .control block, > and < are redirections.
     - The comparisons use gt and lt.
   * - With two branch units against eight input units (a 25% skew, as in the reference paper's S2), the trip mean was 36 to 57 mV, far below the 125 mV floor.
     - The latch decided while the tail was still falling, at low overdrive, where a given skew moves the trip least.
     - A local SAE buffer with an 8 um tail device, a 50 fF MOS capacitor on each internal node to delay the decision until the tail has settled, and a larger skew: four input units, branch A one and branch B three, so S2 is 75%.
   * - Trip sigma came out at 16.3 mV with 0.42/0.40 units.
     - At SAE the input gates draw about 25 fF of channel charge from each 60 fF bitline, a 250 to 300 mV kick on both lines, and the kit's mismatch model penalises the 0.42 um width.
     - Units of 0.84/0.40 (about 1.4 times better matched for the same area), fewer idle units, and a larger latch NMOS. Sigma at tt is now 7.1 mV over 50 samples.
   * - Each trip trial depended on the one before, and one search never closed.
     - Internal latch nodes were not fully precharged, bitlines were released 20 to 80 mV above VDD, and read ports whose cells held 0 left a floating middle node that carried charge from read to read.
     - Every internal node of the latch is precharged, the bench precharges for 1.4 ns, and the bench cells hold 1.
   * - The trip moved by up to 13 mV with the time step.
     - The default truncation tolerance with a 100 ps step is too loose for a race between two nearly equal discharges.
     - trtol=3 and breakpoints inside the SAE phase hold the step near 5 to 30 ps while the latch decides. The result lies within 2 mV of a 5 ps fixed-step run at tt and ss_cold.
   * - At ss_cold the trip bench's pass device still conducted near SAE, and SAE was too short for the output latch to set.
     - The pull pulse and SAE were timed for the typical corner.
     - SAE comes 0.15 ns later and stays high 0.95 ns in the trip bench.
   * - A transient with a 10 ps time step ran about ten times longer than needed.
     - ngspice takes the print step of tran as the largest time step when none is given.
     - The decode and pattern benches give a coarse print step and let the error control refine the edges.
   * - In mismatch runs the trip search failed to close in 18 reads in five of 100 samples at sf_hot, and in one of 50 at S1 and S3 at tt.
     - Near the trip the differential of a read moves by up to 4 mV with the previous read's result, so the differential is not monotonic in the pull source there. The search kept each bracket end on the best differential of its side and aimed with a slope carried over from earlier reads, so the bracket could stop shrinking.
     - Each bracket end is the latest read on its side, and inside the bracket the pull source is bisected until the bracket spans 2 mV of differential. All 200 samples at sf_hot and tt then closed.
   * - The pattern, read and power benches carried the other columns' gates on the control lines but no wire on them or on the controller's outputs, while the decoder check carried hand-written copies of both.
     - The wire estimates were written into the decoder check alone, and its gate loads were copied by hand from an earlier cut of the sense latch.
     - The generated column loads carry the control-line wires, the generated row path carries the wires of the controller's outputs, and the decoder check uses the same generated loads.
   * - With the kit Liberty's delay from the CLK pin to a flip-flop output (1.53 ns at 1.62 V, from two clock-tree buffers and the clock-to-Q of dfrtp_1) on every controller output, access at ss_cold rose from 4.68 ns to about 5.4 ns.
     - SAE came from a flip-flop clocked at E1, so the whole controller delay lay on the access path, and at ss it exceeds half a CLK period, so nothing registered at E0 could be used at the next falling edge.
     - SAE is made in the row path from E1's CLK high phase by a kit clock gate, whose enable SAE_EN settles a half period ahead, and an AND-OR cell holds it until PCH_B falls. RWL_EN is a flip-flop output from E0 to E1, delayed behind the address. Access at ss_cold is 4.53 ns on the schematic.
   * - A delay on the controller's input bridges, tried in place of the d_cosim delay, stopped the run with a time reversal in the Icarus shim.
     - The delayed input events reach Icarus ahead of the analog time, and a rejected time step then moves back past them.
     - The d_cosim model carries the delay, which also holds for delays longer than half a CLK period (decode at ss_cold with 1.53 ns).
   * - With one delay cell on RWL_EN, the pattern at ss_cold failed 9 of 66 reads, all of them read-0s in sector 0 that returned 1.
     - The sector enable rose at 2.21 ns after E0 and the predecoded lines settled at 2.37 ns, so rows of the old and passing addresses pulsed while the enable was already high, and their read ports, which hold 1, pulled RBL0 down. The decoder check did not see it, because its pulses stayed under 10% of the supply.
     - Two delay cells (dlygate4sd1_1) on RWL_EN, so the enable trails the predecoded lines by about 0.25 ns at ss_cold. Pattern at ss_cold then gives 0 failed reads.
   * - With the sector enable held back, the read-1 differential at ss_cold fell to 358 mV on the row whose address bits all change.
     - The wordline of that row rises 2.6 to 2.9 ns after E0, and SAE reached the column 3.1 ns after E0, a window of about 0.5 ns.
     - One delay cell between the clock gate and the AND-OR cell puts SAE about 0.5 ns later. The smallest read-1 differential at ss_cold is 577 mV, and access 4.53 ns.
   * - With the extracted slice, the trip search stopped with DOUT still 0 at the largest pull.
     - The drawn bitline carries about 27 fF of wiring, so the 10 kohm pull source no longer reached the trip in its 0.2 ns pulse. With 5 kohm the search ended at the bottom of its range, where the pass device is still on at SAE, and gave trips up to 47 mV low.
     - A 2 kohm source. 2 and 3.3 kohm then agree within 0.3 mV at ss_cold, and the schematic trip does not move with the source (135 to 137 mV).
   * - With the extracted slice, the trip found depended on the search's path: 180 or 257 mV at ss_cold, 228 or 260 mV at fs_hot, with first targets 80 mV apart. The schematic gave 135 and 137 mV.
     - Near the trip the extracted latch and its output latch need more than the bench's 1 ns of SAE at ss_cold, so DOUT kept the previous read's value over a band of about 75 mV.
     - The trip bench holds SAE high for 2 ns, as the macro holds it until precharge, in a 4.05 ns cycle. The two paths then agree within 4.4 mV at ss_cold and 0.2 mV at fs_hot.
   * - After the latch was compacted, the trip search took a median of 7 to 9 reads a run at the five corners, and up to 12 (CI rehearsal of the compacted latch).
     - Its first target was still fitted to the first-cut latch, 61 mV above the nominal trip at ss_cold and 19 mV above it at tt.
     - The first target is fitted again to both sectors' nominal trips at the five corners, within 10 mV. The nominal runs of both sectors at the five corners then took 4 to 6 reads, and their trips moved by under 1.5 mV, inside the search's 2 mV bracket.
   * - With a predecoder line wired to the wrong address bit, the decode bench stopped with no figure instead of counting wrong wordlines.
     - A wordline that never rises leaves its crossing measure unfound, and a failed measure voids the run.
     - The bench lists those measures under may_fail. The deck already counts such a wordline as wrong, and now reports 10 wrong wordlines for that slip.
   * - In the model's column run, the read-0 rate of the selected bitline came out negative at ss_cold.
     - The release of precharge lifts both bitlines about 10 mV above VDD, and the rate was taken from VDD.
     - Each rate runs from the bitline's own level at the wordline's 50% point.
   * - In the model's column run, SAE driven through a kit buffer reached the latch 0.14 ns after the row-path run put it there at ss_cold.
     - The buffer's own delay was added to the row path's.
     - SAE and the wordlines are ramps on the pins, at the times and edges that the row-path run measured.
   * - The controller's flow missed setup by 0.2 to 0.6 ns at ss_n40C_1v60.
     - SEL0 resets high and mapped to a set flip-flop (1.39 ns from clock to output against 0.83 ns for dfrtp_1), and the load enables mapped to mux2 cells (0.73 to 0.85 ns from select). The request gates the load of about 35 flip-flops, so inputs at 1.6 ns after the edge could not close.
     - The set flip-flops and mux2 cells are kept out of the mapping, and inputs must be valid 1.0 ns after the CLK edge. Setup slack is then 17 ps against the 1.6 ns output bound.
   * - With no input hold time, the flow's hold repair stopped at -34 ps at ff_100C_1v95.
     - An input that changes on the CLK edge races the clock tree to the input flip-flops.
     - Inputs must hold 0.1 ns past the edge, which a user's flip-flop (0.26 ns from clock to output at ff_100C_1v95) gives with 0.16 ns of clock skew to spare.
   * - Synthesis merged the RWL_EN and SAE_EN flip-flops, which share their input, and drove SAE_EN through a buffer.
     - Equal registers are merged unless kept.
     - The flow gives each output port a flip-flop of its own before the repair (flow/ports.tcl).
   * - Access in the pattern bench moved with the solver's step: 5.21 ns at ss_cold with steps of up to 0.5 ns, 5.18 ns at 100 ps and 5.06 ns at 50 ps. The model's row-path run saw SAE move by 85 ps between 0.5 ns and 20 ps steps.
     - The deck set no maximum step, so ngspice took up to 0.5 ns between points, and the truncation tolerance that xtrtol keeps at 7 let the SAE and DOUT edges fall between them.
     - The pattern, pattern200 and model macro runs hold the step to 50 ps, which costs about a quarter more time a run.
   * - CI took 35.5 minutes on 8 cores against 30 (rehearsal of 2026-12-22). The five pattern runs take 16 to 17 minutes each, and pattern200 (10 minutes) starts last, after every trip, read, power, model, logic and flow run, because runs start in the order of the specification's rows.
     - -j was bounded at 6 by a 3.6 GB a run memory bound, above the 2.88 GB that a whole-macro run peaks at. Larger steps with a tighter truncation tolerance were no quicker: at ss_cold, 0.5 ns with xtrtol 1, 0.2 ns with 2 and 100 ps with 3 ran 56%, 26% and 16% longer than 50 ps with 7, and the 50 ps step reads access within 16 ps of a 20 ps run (5.063 against 5.047 ns; direct ngspice runs of the CI deck).
     - The memory bound was raised to 3.2 GB a run, so -j was 7, and the next rehearsal took 34.0 minutes (specification rows 1862 s, faults 160 s). The extracted column's read bench holds 3.55 GiB, so the bound is now 3.8 GiB (-j 6), and the rehearsal of 2026-12-23 took 78.7 minutes, with each pattern run 32 to 35 minutes long six at once. CI stays above 30 minutes.
   * - The column at pitch failed Magic's latch-up rule LU.2 on every row more than about 12 rows from a column end (179 places in a 64-row sector), though the cell, a pair and a 16-row strip were clean.
     - The pull-up well runs unbroken the length of the column, and a tap's reach is grown around a well, never across it, so the strips left of the well saw no tap but the ones near the column ends.
     - A substrate tap row (bittap, 0.70 um) lies every 16 rows, on the shared bottom edges after local rows 7, 23, 39 and 55. It carries the tracks and the well across and a tap butted on PD0's source strip.
   * - A first maximum-capacitance extraction of the slice gave 30.1 fF of wire on a read bitline, against 27.3 fF when the same layout was flattened first (23.5 fF at nominal).
     - Magic's hierarchical extraction counted the overlap of the arrays with their parent twice.
     - layout/extract_hrhc.tcl flattens the cell first, as signoff does, and the flattened labels keep their instance path, from which tools/hrhc.py gives the schematic's names.
   * - The first extraction of the latch at pitch gave S2 trips of 103 and 299 mV in the two sectors.
     - OUT0 and OUT1 coupled unequally to SAEL and to the branch nodes along the strip.
     - The latch's metal2 tracks are ordered as their own mirror image with the sides exchanged (SAEL OUT0 X0 M0B TAIL M1B X1 OUT1 SAEL), every via pad has a twin on the other side, and the upper side carries quiet stubs in place of the output rows' wiring. The trips now agree within 2 mV at tt.
   * - The read-port fault of the first cut, the read stack drawn 0.5 um long in the schematic only, could no longer be simulated, because the column's read ports are now extracted from its layout and LVS fails on the patched schematic.
     - A fault must stay a slip that LVS passes, and this cell has no room for a 0.5 um gate in both read devices.
     - The circuit fault on the model is now a slipped decimal in the sector enable driver (1.2 um for 12 um), which delays every wordline and so the read-1 bitline at sense enable.
   * - A whole-macro run with the extracted column spends about 5.5 minutes of its 18 loading the netlist before the transient starts (pattern at tt, 2026-12-23).
     - ngspice's setup grows with the square of the number of kit device instances (1,000 inverter devices load in 8 s, 2,000 in 60 s and 4,000 in 267 s in a test deck), and the extracted column adds about 600 devices to the macro.
     - None within the project's benches: every device of the column is needed, and signoff writes the deck's model header. The time is counted in the CI time.

2. Departures from the plan
---------------------------

The first cut differs from the plan in the following points, each forced by a simulation above.

- The sense latch's input and branch units are 0.84/0.40, not about 0.42/0.40.
- The S2 skew is three branch units against four input units, not two against eight, because the trip floor of 125 mV at ss_cold needs it. S1 is one unit and S3 four.
- rblpre has a VSS pin for the keeper gates, which the plan's port list lacks.
- The controller's d_cosim wrapper has two input and two output ports of at most 32 bits. The Icarus shim keeps each port in one 32-bit word, and a 36-bit port hung ngspice. d_cosim itself still sees one input vector and one output vector.

The column drawn at pitch differs from the plan in these points.

- The bitcell's pass gates are 0.42 um wide, not 0.55 um, because each shares its diffusion strip with its pull-down at the thin cell's pitch. The cell still flips in 0.12 ns at fs_hot with the extracted write driver and bitlines.
- A substrate tap row of 0.70 um lies every 16 rows (section 1), so a sector is 82.2 um long rather than 64 row pitches.
- The latch row is 85.4 um tall, with the precharge at its centre between the two halves of the input strip, so that both bitlines reach it over mirrored runs. Each bitline carries 8.9 fF of the row's wire against the 3.5 fF that the plan gave the input strip, and the two bitlines couple by 0.33 fF against 0.2 fF. The latch's schematic lists its two dummy units, which LVS does not drop.
- SAE at the latch pin to the decision takes 0.69 ns at ss_cold in the latch's timing run against 0.45 ns in the plan. SAE's own edge (0.15 ns), the local buffer (0.21 ns) and the X nodes with their capacitors (0.14 ns) take most of it. The decision reaches DOUT in 0.35 to 0.43 ns, inside its 0.45 ns.
- The output stacks are 4.0 um (pull-up) and 2.0 um (pull-down), the DOUT inverter 4.0 and 8.0 um and the D inverters' PMOS 1.26 um, up from the reviewed sizes, for the drawn wiring and DOUT's run.
- The write driver's WEN device sits at VSS in each stack rather than at the output, so that its rows pass the data inverter in the column's width.

3. Read access at ss_cold on the first drawn slice
--------------------------------------------------

This section describes the first drawn slice (4.0 um bitcell, 65 x 37 um latch), which the column at pitch replaced; on the column at pitch the sign-off run of 2026-12-23 on commit 8594219 gives 4.40 ns of access at ss_cold, SAE at the columns 3.10 ns after E0 and a read-1 DOUT 4.39 ns after E0 in the read bench.

The table splits the time from E1 to DOUT in the read bench at ss_cold, with the compacted latch of that slice (2026-12-22) and, for comparison, with its first-cut latch layout (second access, column 1 reading 0 from sector 1). Each time runs from E1 at the CLK pin (half swing) to the signal's half swing, unless noted.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Stage
     - After E1 (ns)
     - Share (ns)
     - First-cut layout, after E1 (ns)
   * - Clock-tree root and clock gate (gated clock)
     - 0.24
     - 0.24
     - 0.24
   * - Delay cell of the read window
     - 0.44
     - 0.20
     - 0.44
   * - AND-OR driver onto the SAE line of 16 columns
     - 0.78
     - 0.34
     - 0.80
   * - Local SAE buffer in the latch (SAEL)
     - 1.10
     - 0.32
     - 1.12
   * - Latch decision (OUT1 falls)
     - 1.44
     - 0.34
     - 1.52
   * - Output latch (RSTB falls, then QB rises)
     - 1.98
     - 0.54
     - 2.16
   * - DOUT within 10% of its rail
     - 2.20
     - 0.22
     - 2.38

The controller's own delay (1.53 ns at 1.62 V) does not lie on this path, because SAE is gated from the clock, but it sets when the wordline rises and so how late SAE may come. The latch's drawn wiring, about 20 fF on each output and 27 fF on each X node, slows the local buffer, the decision and the output latch, which took 0.64 ns at tt on the schematic against 1.04 ns extracted.

4. Rows missed on the first drawn slice
---------------------------------------

This section describes the first drawn slice, which the column at pitch replaced; on the column at pitch the sign-off run of 2026-12-23 on commit 8594219 meets both rows, with 4.40 ns of access at ss_cold and a read bitline of 52.44 fF at its worst corner (55.98 fF at maximum capacitance), so neither is in the pending list.

Two rows that the schematic met were missed once the drawn slice was simulated. Each was worked on three times on that slice, and both stayed in the pending list with their best figure until the column at pitch.

Clock to valid output (at most 5 ns at every corner) is set by the latch's drawn wiring, which the local SAE buffer, the decision and the output latch all drive.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Attempt
     - Access at ss_cold
     - Outcome
   * - First-cut latch layout, 70 x 57 um, output logic far from the core
     - 5.32 ns (sign-off run of all rows in a scratch copy)
     - About 28 fF of wiring on each latch output and 36 fF on each X node.
   * - X capacitors cut from 6.0/1.0 to 2.0/1.0 to offset the drawn X wiring
     - not reached
     - The trip rose to 312 and 338 mV at tt, and at ss_cold the decision did not settle within the trip bench's read. Not kept.
   * - Latch layout compacted to 65 x 37 um, core beside the array, mirrored channel between shields
     - 5.19 ns with steps of up to 0.5 ns, 5.06 ns with the 50 ps step (.ci/run rehearsals, 2026-12-22)
     - SAE to DOUT at tt 1.04 ns against 1.22 ns before and 0.64 ns on the schematic. The trip of the two sectors agrees within 3 mV.

A stronger predecoder (NAND3 and line driver twice as wide) was also tried. It moved the wordline only 63 ps earlier at ss_cold and was not kept. Meeting 5 ns needed an output latch drawn as compact gates next to the cross-coupled pair, or fewer stages from the decision to DOUT.

Read bitline capacitance (under 60 fF) is set by the drawn slice's share, 34.4 fF at ss_cold where the first cut's estimate booked 12.8 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Attempt
     - Larger sector at ss_cold
     - Outcome
   * - First-cut slice
     - 77.6 fF
     - 26.8 fF of drawn wiring on each bitline: 12.4 fF in the latch, 4.3 fF in the four bitcells, the rest in the channel and the branch to the precharge.
   * - Shields of the branch to the precharge removed
     - no change (26.5 fF of wiring)
     - The shields were not the cost. Restored.
   * - Latch layout compacted
     - 74.3 fF
     - The latch's share fell to 10.9 fF.

The drawn bitcell is 4.0 um tall, against the 1.56 um pitch on which the wire budget of the column rests, and its four rows alone hold 4.3 fF. A column of such cells would hold about 60 fF of wire alone, so the row needed a dense bitcell and a latch pitched to the column, which the column at pitch brings.
