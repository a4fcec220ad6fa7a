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
