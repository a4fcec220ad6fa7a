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
     - the corner list, and the crossing runs (not yet run).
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
     - the logic bench, releasing reset at each CLK offset (not yet built; listed as pending).
   * - 12
     - SKEW = 00 left the latch symmetric, so about half of the read-0s failed at tt.
     - moderate
     - SKEW = 00 is decoded as S2, and the datasheet says so.
     - the logic bench checks the decode (not yet built; listed as pending).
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
     - The flow is to bound the delay from the CLK pin to each control output, and the output bridges are then to carry the routed slow-corner delay of each output, clock tree included, for the access and margin runs.
     - flow (not built yet; listed as pending).
   * - 16
     - The trip and both margins were taken for sector 0 alone. An offset in the latch, such as unequal wiring on its two sides, raises one sector's trip and lowers the other's, so a failing sector can hide.
     - moderate
     - The trip bench takes the sector as a parameter. The project's own rows take the trip mean and sigma with sector 1 selected at every corner, with both margin goals. The read bench reads both sectors and keeps the worst droop and differential.
     - trip at sector = 1 (rows trip_mean_s1 and trip_sigma_s1, goals read0_margin_s1 and read1_margin_s1), and read.
   * - 17
     - RWL_EN rises on the falling CLK edge and SAE on the next rising edge, so the CLK low time sets the bitline window. With a 55% high time the window shrinks from 1.05 to 0.925 ns, and a benches' 50% clock hides the loss.
     - moderate
     - The datasheet gives the CLK high time as 45% to 55% of the period. The pattern, read and power benches run at the longest high time, 55%. The flow is to constrain the half-period paths at both limits.
     - pattern, read and power; flow (not built yet; listed as pending).
