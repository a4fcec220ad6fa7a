.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their cover
.. ---------------------------------------------------------------------------

Design review
=============

1. Plan review
--------------

The plan was read before any design work by reviewers who had no part in it, working concrete cases through it by hand with device facts from the kit's model files and the standard-cell Liberty. The table below lists each fault that they could show, with its failing case, its severity, the fix taken into the plan, and the bench or run that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The row NAND3 took two predecoded lines and EN, so RA[6] reached no row. A read of row 5 also raised row 69, and a read-1 pulled both bitlines down, so the skew won and DOUT read 0.
     - serious
     - The third NAND3 input is a sector enable (EN gated with A6 low or high), and every read port in the benches is driven by the decoder.
     - pattern: every accessed row of sector 0 has a partner in sector 1 with the same A[5:0] and the opposite data. decode counts wrong wordlines.
   * - 2
     - Inputs were sampled one phase ahead of the read wordline while access time was timed from the later edge, which hid 2.5 ns of decode (6.8 ns from the sampling edge at ss_cold).
     - serious
     - The access starts at the sampling edge E0, RWL_EN rises on the following falling edge and SAE on the next rising edge, and access time is timed from E0.
     - pattern access_ns, from E0 at the CLK pin to DOUT within 10% of its rail.
   * - 3
     - A combinational decoder on the live address against a registered sector select let the decoder raise a row of the new sector while the latch still steered to the old one.
     - serious
     - The controller registers RA, WA, DIN, RE and WE at E0 and drives both decoders and the steering from the registered values.
     - pattern: consecutive reads alternate sectors.
   * - 4
     - A write bitline swinging beside the floating read bitline couples 3.5 to 8 fF over 100 um, a dip of 105 to 240 mV on 60 fF, and the neighbouring column's falling read bitline adds 35 to 190 mV, against a 25 mV droop budget.
     - serious
     - The read bitline runs between supply shields, the column's wire estimate carries the residual coupling to each aggressor, and droop is taken as reference minus selected bitline, so common-mode dips cancel.
     - read: the write bitlines toggle and the neighbouring column reads the inverse.
   * - 5
     - The cross corners were named from the kit's header comment, which has them the wrong way round. The section sf has fast NMOS and slow PMOS, so the plan ran the easiest read-1 and write instead of the hardest.
     - serious
     - The corners are fs_hot (slow NMOS, fast PMOS) and sf_hot (fast NMOS, slow PMOS), named after the kit's sections.
     - the corner list of the locked limits.
   * - 6
     - At 1.6 V the kit's NMOS is slower hot and its PMOS stronger hot, so read-1 and write against the PMOS are about 1.65 times worse at 105 C than at -40 C, and cold cross corners missed the worst case.
     - serious
     - Both cross corners run at 1.62 V and 105 C. The left-out crossings are run once outside CI.
     - the corner list, and make crossings, whose records are kept under runs/crossings.
   * - 7
     - Eight minimum-length input units a side give about 24 mV of trip sigma from the kit's 55 mV mismatch of one 0.42/0.15 device, twice the 12 mV row.
     - serious
     - Input and branch units of about 0.42/0.40, for 11.6 mV in all, with their 12 fF booked on the bitline.
     - trip, 50 fixed-seed samples at every corner of its rows.
   * - 8
     - A trip mean of 110 mV sat inside the old range, yet 110 - 4.5 x 12 - 25 = 31 mV misses the 40 mV read-0 margin.
     - serious
     - The trip mean must be at least 125 mV at the corner with the least overdrive, and the S2 branch is sized from that floor.
     - the read-0 margin goals at every corner.
   * - 9
     - 64 cell pitches of minimum-spaced metal 1 come to 25 to 31 fF, against an 18 fF share, and the long sense inputs add 12 fF more.
     - moderate
     - Shared read-port drains, shields at 0.28 um or more, and a new split of the 60 fF (ports 17, wire 24, sense inputs 12, precharge 3, reserve 4 fF).
     - rblcap prints each share beside the total.
   * - 10
     - The cycle fired every control unconditionally, so an access with WE low wrote DIN and one with RE low changed DOUT.
     - moderate
     - RWL_EN and SAE fire only for a read, WEN and WWL_EN only for a write.
     - pattern: an access with RE low and one with WE low, whose stray read or write would show. The logic bench (not yet built).
   * - 11
     - An asynchronous release of RST_N inside the flip-flops' recovery and removal window started the phase counter a period late, and a write landed in the wrong phase.
     - moderate
     - A two-stage release synchroniser, accesses started on demand at the edge that samples RE or WE, and a READY output.
     - the logic bench, whose reset test releases RST_N at 16 offsets of a CLK period, both edges included, at 45% and 55% high time.
   * - 12
     - SKEW = 00 left the latch symmetric, so about half of the read-0s failed at tt.
     - moderate
     - SKEW = 00 is decoded as S2, and the datasheet says so.
     - the logic bench checks the decode of every SKEW code in both sectors, and the model reads wrong data with an unskewed latch (planted fault tests/faults/rdctl_skew00_symmetric.patch).
   * - 13
     - The access budget took 0.6 ns for the controller's outputs, below the 0.70 to 0.81 ns clock-to-Q of sky130_fd_sc_hd__dfxtp_1 alone at the slow corner.
     - moderate
     - The controller's output bridge carries 0.8 ns at every corner, and the budget is 4.5 ns at ss_cold.
     - pattern access_ns.

The reviewers also worked through the order of precharge, wordline and SAE, the latch's decision for each data value and sector, the supply current, the controller's timing at 400 MHz and 200 MHz, and the CI time, and found no fault there.

2. Second review
----------------

A second reading of the plan and the specification, without simulation, raised four more cases. Each was checked against the first-cut circuits and benches, and the table gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A trip bench that holds the selected bitline through a source while SAE fires lets that line recover from the latch's kick-back while the reference stays kicked down, so the trip reads high and the read-0 margin is overstated (a true 21 mV margin read as 61 mV).
     - serious
     - The trip bench sets the selected bitline through a pass device that turns off before SAE, so both bitlines float on their keepers as in a read, and the differential is taken at SAE. The read bench takes its droop and differential at the same point. The kick-back seen is 250 to 300 mV on both lines.
     - trip and read.
   * - 15
     - The access budget takes the 0.8 ns clock-to-Q of a bare flip-flop for every controller output, while the routed controller adds a clock tree and a slower flip-flop with asynchronous reset, about 0.35 ns more at the slow corner, and RWL_EN has a gate that SAE has not.
     - moderate
     - The flow bounds the delay from the CLK pin to each control output at 1.6 ns, and the output bridges carry the routed worst delay of each corner, clock tree included (1.51 ns at 1.62 V, 0.77 ns at tt, 0.54 ns at 1.98 V), for the access and margin runs.
     - flow; pattern access_ns at every corner.
   * - 16
     - The trip and both margins were taken for sector 0 alone. An offset in the latch, such as unequal wiring on its two sides, raises one sector's trip and lowers the other's, so a failing sector can hide.
     - moderate
     - The trip bench takes the sector as a parameter. The project's own rows take the trip mean and sigma with sector 1 selected at every corner, with both margin goals. The read bench reads both sectors and keeps the worst droop and differential.
     - trip at sector = 1 (rows trip_mean_s1 and trip_sigma_s1, goals read0_margin_s1 and read1_margin_s1), and read.
   * - 17
     - RWL_EN rises on the falling CLK edge and SAE on the next rising edge, so the CLK low time sets the bitline window. With a 55% high time the window shrinks from 1.05 to 0.925 ns, and a benches' 50% clock hides the loss.
     - moderate
     - The datasheet gives the CLK high time as 45% to 55% of the period. The pattern, read and power benches run at the longest high time, 55%. The flow times the controller at both limits.
     - pattern, read and power; flow and logic at 45% and 55%.

3. Review of the first cut
--------------------------

The landed first cut was read as a design review: its netlists, benches and configuration, a clean clone's CI run, and a read at ss_cold with the latch's inner nodes plotted. The cycle, the steering, the kick-back handling and the trip bench held. The table gives the three faults found.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Every controller output took 0.8 ns at every corner, with no clock tree. The kit Liberty gives 1.53 ns from the CLK pin to a dfrtp_1 output through two clock-tree buffers at ss_n40C_1v60, so access at ss_cold went from 4.68 ns to about 5.4 ns. At tt the 0.8 ns bridge was near the real 0.77 ns.
     - serious
     - The controller's d_cosim delay was the Liberty figure of its corner (1.53 ns at 1.62 V, 0.77 ns at tt, 0.53 ns at 1.98 V), and is now the flow's routed figure (1.51, 0.77 and 0.54 ns). The cycle was changed to absorb it (section 4).
     - pattern access_ns at every corner.
   * - 19
     - The supply-current figure left out the controller's own flip-flops and clock tree, because the co-simulated controller draws no current.
     - moderate
     - The flow's power report at 400 MHz gives the controller's own current (1.05 mA at tt), and the goal supply_current_total adds it to the macro's (2.78 mA against 3 mA).
     - flow and the supply_current_total goal.
   * - 20
     - A whole-macro run holds about 2.8 to 3.6 GB. Eight at once on this 23 GB machine got one killed for memory, which reads as not measured.
     - moderate
     - make test and make crossings give signoff a -j bounded by the free memory at 3.2 GB a run as well as by the cores. The first bound, 3.6 GB, held -j at 6; the peaks measured later with GNU time (pattern, power, decode and the model's macro run, 2.63 to 2.88 GB) allow 7.
     - the CI run and make crossings.

4. Review of the cycle change
-----------------------------

The change of section 3's fix (SAE from a clock gate, RWL_EN delayed behind the address) was read before it was built by a reviewer who had no part in it and got only the specification and the changed plan. The reviewer worked the timing from the kit Liberty, with short runs of the kit cells, and reported the four faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - With SAE lasting only E1's CLK high time, a 45% high time gives a 1.08 ns pulse at ss_cold, against about 1.1 ns from SAE to DOUT, so the latch could release before the output latch is set.
     - serious
     - An AND-OR cell (a21o_4) is set by the gated clock and holds SAE until PCH_B falls, as in the first cut. It also drives the SAE line in place of buf_8.
     - pattern at every corner (55% high time); the logic bench and the flow at 45% and 55%.
   * - 22
     - The real-number model and the logic bench would keep the first cut's SAE, from a flip-flop at E1, and miss the clock gate.
     - moderate
     - The model gates its SAE from the clock with the delay of a block run, and the logic bench checks SAE_EN and RWL_EN and the gated SAE at both high times.
     - model and logic.
   * - 23
     - The 200 MHz bitline window does not scale with the clock, so it is the 100 MHz window less 1.25 ns, about 0.15 ns at tt rather than the 0.5 ns the plan gave.
     - minor
     - The figure is corrected. The stretch row is run and its result recorded.
     - pattern200 at tt.
   * - 24
     - The plan's wordline times left out the decoder (rise about 2.6 ns at ss, fall about 5.1 ns) and claimed a gain in window at ss_cold that is not there.
     - minor
     - The budget is restated from the runs. The read bench was run at ss_cold and ff_hot before the change was kept.
     - read at ss_cold and ff_hot.

The reviewer also checked, and found sound: the Liberty sums behind the controller delays, the clock gate's setup, hold and glitch cases at 45%, 50% and 55% high time, the decoder race with kit gates at every corner (thin at ff), precharge overlap, back-to-back accesses, a write and a read in one access, reset and the first access, and the supply current. The decoder race at ss_cold turned out worse in the macro than with kit gates, and was mended with a second delay cell (design notes).

5. Review of the drawn slice
----------------------------

The landed slice, model, logic bench, flow and datasheet were read as a design review: the netlists, the layout scripts and plot, the read waveforms at ss_cold, the pending list and a clean clone's CI run. The model, the logic bench, the flow and the faults held. The table gives the four faults found.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The drawn bitcell was 4.0 um along the bitline and 3.9 um across, while the column's wire estimate gave each of the 60 undrawn rows 1.56 um. With the drawn pitch in every row the read bitline came to 116 fF at ss_cold, and the read-1 margin to about 18 mV at ss_cold and 10 mV at fs_hot, so the slice's figures held only for a cell that was not drawn.
     - serious
     - A dense thin cell, 4.955 um across and 1.24 um along the bitline (6.14 um2), with the read bitline on metal3. The whole column is drawn and extracted, so no row's wire is estimated.
     - rblcap, read and trip at every corner on the extracted column.
   * - 26
     - The drawn latch was 65 x 37 um for one 3.9 um column, so 16 latches could not sit under the array, and its wiring (about 20 fF on each output and 27 fF on each X node) cost about 0.56 ns of access at ss_cold, leaving 5.06 ns against 5 ns.
     - serious
     - The latch, precharge and write driver are each drawn within the column's width, the latch's units interleaved along the column, and the output path cut to three gate stages and budgeted at 0.5 ns.
     - pattern access_ns at every corner and at the ss, 1.62 V, 105 C crossing; DRC of the three abutted columns.
   * - 27
     - Every row of the macro was labelled "on the schematic", because the decoders, the write driver, the other bitcells and read ports and the kit cells of the row path had no layout.
     - moderate
     - The whole column is drawn and every bench simulates its extraction. The row decoders and the row path's kit cells are not drawn yet, so the whole-macro rows keep that label, as the README says.
     - signoff's label on each row.
   * - 28
     - The 200 MHz run, about 10 minutes, started 19 minutes into CI because its row stood last, and then ran alone.
     - minor
     - Its row now stands beside the function rows in the locked limits. No limit moved.
     - the CI time of each landing.

6. Review of the plan at pitch
------------------------------

A reviewer who had no part in it read the plan for the column at pitch against the specification before it was built. The table gives its five findings, each fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - At 1.9 um a row and 0.27 fF/um, the wire of 64 rows is 32.7 fF, and with the ports, the latch and precharge gates and the latch's input strip the bitline came to 60.1 fF at ss_cold.
     - serious
     - The row is sized by its extracted share of the bitline, at most 0.31 fF at nominal, and the latch is booked as 10 fF of gates plus its strip. The drawn cell holds 0.256 fF a row at nominal and 0.307 fF at maximum capacitance.
     - rblcap at every corner on the extracted column.
   * - 30
     - signoff extracts once in Magic's nominal style and simulates that netlist at every corner, so cap = high moves no extracted wire. The kit's maximum-capacitance style is about 19% higher for this wiring, so a 55 fF line at nominal could be 60 fF at ss_cold's passives and still pass.
     - serious
     - The bitline budget holds at maximum capacitance. A pending row whose reason starts with 'tool:' names the limit, and signoff/maxcap.toml runs rblcap and read at ss_cold on the column and array extracted in the ngspice(hrhc) style, failing when the bitline passes 60 fF.
     - signoff/maxcap.toml in make test.
   * - 31
     - The 500 trip runs on the full column would hold about 1,210 devices each instead of 480, about 76 more CPU-minutes, and CI would take about 46 minutes.
     - serious
     - The trip bench holds the drawn slice, cut from the column by the same script, and the rest of each bitline as the read ports and wire of the column's own extraction (tools/loads.py). Only single-run benches hold the full column.
     - the CI time of each landing.
   * - 32
     - The access budget left out DOUT's own run across sector 0 (about 15 fF) and the slow hot crossing, which has run 0.04 to 0.06 ns slower than ss_cold.
     - minor
     - DOUT's run is drawn in the column and extracted, and the budget is 4.6 ns at ss_cold and 4.8 ns at ss, 1.62 V, 105 C.
     - pattern at ss_cold and at the ss_hot crossing.
   * - 33
     - A lone extracted column holds no net of its neighbour, so the read bench would lose the neighbouring falling read bitline, nearly all of the 10.7 mV droop at ff_hot.
     - minor
     - The read bench holds three abutted columns extracted as one array. The middle one reads the opposite of both neighbours, and every write bitline swings.
     - read at every corner.

7. Review of the output path
----------------------------

The change of the latch's output path to three gate stages (node L with stacks onto it and a keeper, then the DOUT inverter) was read before it was built by a reviewer who had no part in it and got only the specification and the changed plan. The reviewer rebuilt the latch as a schematic from the plan and simulated it at the corners. The table gives its three findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The keeper's NMOS (0.42/0.5) carried 72 uA against 44 uA of the two-PMOS pull-up stack at ss_cold, so L reached only 0.28 V of the 0.72 V that the DOUT inverter needs, and a read-0 after a read-1 left DOUT high at ss_cold and at tt.
     - serious
     - The keeper is off while SAE is high (a series device in each leg, gated by SAEB and SAEL), and the pull-up stacks are 2.0/0.15.
     - pattern at every corner, and the latch's timing at ss_cold.
   * - 35
     - The plan's access terms, 2.5 + 0.8 + 0.45 + 0.5 ns, add up to 4.25 ns, and the extracted first layout took its decision 4.30 ns after E0, so a 0.5 ns output path left about 4.8 ns at ss_cold and no margin at ss_hot.
     - serious
     - The 4.6 ns budget holds the pattern's 0.35 ns over the read bench, which the reviewer did not have. The latch is drawn to 0.45 ns from SAE to the decision and 0.45 ns from the decision to DOUT, both extracted.
     - pattern access_ns at every corner and at the ss_hot crossing.
   * - 36
     - The read-1 path took 498 ps from the decision to DOUT at ss_cold before any wire, and the weak 0.42 um PMOS of the D inverters gained nothing, because a losing output dipped no lower than 1.04 V.
     - moderate
     - The D inverters take a 0.84/0.15 PMOS.
     - the latch's timing at ss_cold.

The reviewer also checked, and found sound: the polarity in both sectors for both data values, a losing output's dip during regeneration, DOUT's hold through precharge, accesses with RE low, changes of SEL0 and coupling on its run, power-up, the balance of the loads on OUT0 and OUT1 (0.9 mV of trip), and the bitline budget with the latch's gates (6.5 to 6.8 fF).
