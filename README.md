# oshskewread

oshskewread is a 1R1W register-file macro for SKY130 with 128 words of 16 bits, built from 8T cells and read at 100 MHz from 1.62 to 1.98 V over -40 to 105 C. It serves as the packet-descriptor store of a switch chip. Each column is split into two sectors of 64 rows with one asymmetric sense latch between them. During a read the unselected sector's precharged read bitline, held by its keeper, is the reference. Two pull-down branches in the latch are switched onto the selected side, so the trip point sits above the keeper droop of a read-0 and below the bitline drop of a read-1 at sense enable. One latch serves 128 cells, and no local bitline sensing is needed.

## 1. Block diagram

The diagram shows one column and the shared row path.

```
   RA RE WA WE DIN SKEW RST_N      CLK (four periods per access)
        |                            |
   +----+----------------------------+----+
   | rdctl: input registers, sequencer    |--> READY
   +--+-------------+------------------+--+
      | RA_Q        | WA_Q             | PCH_B RWL_EN SAE_EN SEL0 EN0A EN0B EN1A EN1B WEN WWL_EN DIN_Q
   rowdec (read)  rowdec (write)       |
      | RWL[127:0]  | WWL[127:0]       |
   column (x16):                       v
   sector 0: 64 bitcells --RBL0--+ rblpre + asa +--RBL1-- sector 1: 64 bitcells
                                 +------+------+
   wdrv --WBL/WBLB-- all 128 rows       DOUT[i]
```

## 2. Pins

The macro's pins are listed below. An access starts at the rising CLK edge (E0) that samples RE or WE high while READY is high, and takes four CLK periods.

| Pin      | Direction | Width | Function |
|----------|-----------|-------|----------|
| CLK      | input     | 1     | Timing clock, 400 MHz for 100 MHz access (800 MHz for 200 MHz), high time 45% to 55% of the period |
| RST_N    | input     | 1     | Reset, asserted asynchronously, released through a two-stage synchroniser |
| RE, RA   | input     | 1, 7  | Read enable and read address, RA[6] selects the sector |
| WE, WA   | input     | 1, 7  | Write enable and write address |
| DIN      | input     | 16    | Write data |
| SKEW     | input     | 2     | Static skew setting: 01 is S1, 10 is S2, 11 is S3, and 00 is taken as S2 |
| DOUT     | output    | 16    | Read data, held until the next read |
| READY    | output    | 1     | High when the next rising edge may start an access |
| VDD, VSS | supply    |       | 1.62 to 1.98 V |

The controller registers the request at E0 and raises RWL_EN with the address. Two kit delay cells hold RWL_EN back in the row path, so the sector enable stays the last input to reach the row gates. SAE is the CLK high phase after E0 (E1), cut out by a kit clock gate whose enable settles half a period ahead, and an AND-OR cell holds it until precharge starts at the next rising edge. The read window therefore runs from the wordline to SAE and does not depend on the CLK high time, which may lie between 45% and 55% of the period. The benches run at 55%. A write and a read of different rows in one access are independent. A read of the row being written in the same access returns undefined data.

The table gives the events of a read at 100 MHz at ss_cold with the extracted slice, from the read and pattern benches of an earlier rehearsal (2026-12-22), which still carried the Liberty controller delay of 1.53 ns and steps of up to 0.5 ns in the pattern bench.

| Time from E0 | Event |
|--------------|-------|
| 0            | Request registered at the CLK pin |
| 1.63 ns      | Controller outputs move (clock tree and clock-to-Q of the flip-flops, 1.53 ns) |
| 2.6 to 2.9 ns | Read wordline up |
| 3.13 ns      | SAE at the columns (10% of its swing) |
| 4.75 ns      | DOUT valid in the read bench (5.19 ns at worst over the pattern then, 5.06 ns now with the routed delay and a 50 ps step) |
| 6.5 ns       | Precharge starts (E2 and the controller delay) and SAE falls |
| 10 ns        | Next E0 |

## 3. Results

The figures below come from the `.ci/run` rehearsal on a clean clone (2026-12-22), which runs every bench through `signoff run` at the corners of its rows. Every bench that holds the column slice simulates its capacitance-only extraction (build/extracted/slice.spice, from layout/slice.tcl). The decoders, write driver, the other bitcells and read ports, the controller's kit buffers and clock gate, and the column loads stay schematic with estimated wire, so the netlist column says "extracted slice" where the slice is drawn. The co-simulated controller carries the routed clock-to-output delays of its flow. Rows not met are listed in signoff/pending. The datasheet (doc/datasheet.rst) gives every row.

| Figure | Specification | Result | Run | Netlist |
|--------|---------------|--------|-----|---------|
| Failed reads, checkerboard and inverse with same-access write and read (66 checks) | 0 at every corner | 0 at tt, ss_cold, ff_hot, fs_hot and sf_hot | pattern, five corners | extracted slice |
| Clock to valid output | at most 5 ns at every corner | 5.06 ns at ss_cold, missed by 0.06 ns (tt 4.26, fs_hot 4.70, sf_hot 4.64, ff_hot 3.92); with the schematic slice 4.53 ns at ss_cold | pattern, five corners, 50 ps step | extracted slice |
| Clock to valid output at the slowest crossing | at most 5 ns | 5.25 ns at ss, 1.62 V, 105 C, missed, with the earlier 0.5 ns step (not rerun) | make crossings, pattern at ss_hot | extracted slice |
| Trip sigma at S2 | at most 12 mV at tt (stretch 8 mV) | 7.26 mV with sector 0 selected (95% interval 6.06 to 9.04 mV), 7.63 mV with sector 1 (6.37 to 9.51 mV); the stretch row is met on this draw of samples, not shown to be met | trip, 50 samples at tt | extracted slice |
| Read-0 margin, worst | at least 40 mV at every corner | 163.7 mV at ss_cold with sector 0 selected | trip (50 samples) and read, five corners | extracted slice |
| Read-1 margin, worst | at least 40 mV at every corner | 154.2 mV at fs_hot with sector 1 selected | trip (50 samples) and read, five corners | extracted slice |
| Read bitline capacitance, larger sector | under 60 fF | 74.3 fF at ss_cold, missed (tt 69.2 fF); the drawn slice holds 34.4 fF of it where the first cut's estimate booked 12.8 fF | rblcap, five corners | extracted slice |
| Macro supply current, read and write every access at 100 MHz | at most 3 mA at tt | 2.78 mA: 1.74 mA for 16 columns and the row path, and 1.05 mA for the controller's own flip-flops and clock tree | power at tt, and the flow's power report at 400 MHz | extracted slice; routed controller |
| Model access against the transistors | within 15% at every corner | 0.04 to 0.19%, and 0 failed reads in the model's march at every corner | model, five corners | model; extracted slice |
| Logic bench of the controller around the model | 0 failures | 0, at 45% and 55% CLK high time | logic | RTL and model |
| Reset test | 0 unknown outputs | 0 over 32 releases of RST_N (16 offsets a period at each high time, both edges included); DOUT is counted from the first read, since the latch has no reset | logic | RTL and model |
| Controller flow, setup and hold | no negative slack at slow and fast corners, 5% derate | setup +17 ps (ss_n40C_1v60), hold +66 ps (ff_100C_1v95), at both high times | flow | routed controller |
| Controller flow, routing | no violations | 0 | flow | routed controller |
| Failed reads at 200 MHz | stretch: 0 at tt | 0, clock to valid output 3.00 ns | pattern200 at tt | extracted slice |

The margins are built as the specification defines them, from the trip mean and sigma of 50 fixed-seed samples at S2 and the read bench's worst droop and smallest differential at the same corner, both taken as reference minus selected bitline at SAE (10% of its swing at the column). The table below gives them at each corner, from the same run, on the extracted slice.

| Corner | Trip mean, sector 0 / 1 (mV) | Trip sigma, sector 0 / 1 (mV) | Droop (mV) | Differential (mV) | Read-0 margin (mV) | Read-1 margin (mV) |
|--------|-------------|------------|------|--------|-------|--------|
| tt      | 281.1 / 284.8 | 7.26 / 7.63 | 11.6 | 1559 | 236.8 | 1240.2 |
| ss_cold | 202.1 / 205.1 | 7.33 / 7.40 | 5.4  | 408  | 163.7 | 169.3 |
| ff_hot  | 366.4 / 370.7 | 7.81 / 7.82 | 10.7 | 1856 | 320.5 | 1450.1 |
| fs_hot  | 241.4 / 244.6 | 7.28 / 7.56 | 6.1  | 433  | 202.5 | 154.2 |
| sf_hot  | 260.5 / 264.0 | 7.13 / 7.20 | 7.4  | 716  | 221.0 | 419.2 |

Each margin is the worse of the two sectors. A sigma from 50 samples is known only to within about -16% to +25% (95%, chi-square with 49 degrees of freedom), so every margin rests on this draw of samples as well. The two sectors' trips agree within 5 mV.

The controller goes through the kit's stock OpenROAD flow and is timed after routing at ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, each at 45% and 55% CLK high time with a 5% derate. Its routed clock-to-output delays, 1.51 ns at ss_n40C_1v60, 1.46 ns at ss_100C_1v60, 0.77 ns at tt and 0.54 ns at ff_100C_1v95, are the d_cosim delays of every transistor bench. The user's inputs must be valid 1.0 ns after the CLK edge at the pin (1.5 ns of setup at 400 MHz) and held 0.1 ns past it.

The crossings of supply, temperature and passives that the sign-off corners leave out were run once by `make crossings` on the extracted slice (runs/crossings, 2026-12-22). The table gives each crossing's nominal trip of both sectors and the read bench's worst droop and smallest differential, and access where the pattern ran.

| Crossing | Process, VDD, temperature, passives | Trip, sector 0 / 1 (mV) | Droop (mV) | Differential (mV) | Access (ns) |
|----------|------------------------------------|-------------------------|------------|-------------------|-------------|
| ss_hot        | ss, 1.62 V, 105 C, high | 249.2 / 251.3 | 5.7  | 332  | 5.25, 0 failed reads |
| ff_cold       | ff, 1.98 V, -40 C, low  | 330.1 / 331.7 | 9.3  | 1901 | 3.78, 0 failed reads |
| ff_low_hot    | ff, 1.62 V, 105 C, low  | 256.7 / 258.3 | 7.4  | 823  | not run |
| fs_cold       | fs, 1.62 V, -40 C, typical | 197.7 / 200.0 | 5.7 | 521 | not run |
| sf_cold       | sf, 1.62 V, -40 C, typical | 214.9 / 218.1 | 7.3 | 822 | not run |
| ss_cold_lowrc | ss, 1.62 V, -40 C, low  | 198.7 / 198.8 | 5.3  | 518  | not run |
| ff_hot_highrc | ff, 1.98 V, 105 C, high | 374.0 / 377.3 | 13.2 | 1829 | not run |

The slowest crossing, ss_hot, misses the 5 ns access limit by 0.25 ns, as ss_cold does, and is listed. Its read-1 margin is about 50 mV if its trip sigma matches the 7.2 mV of ss_cold (the crossing ran no mismatch samples), which is the thinnest margin found. Every read returned the right data at every crossing.

The drawn slice is shown below, from `make layout-plot` of this revision (the drawn layout). Sector 0's four bitcells lie below the latch and sector 1's, flipped, above it; the precharge sits on the latch's centre line at its right.

![Drawn column slice](doc/slice_layout.png)

## 4. Use

The main job, the whole circuit at one corner (tt unless CORNER is given):

    make pattern CORNER=tt

The tests, which build everything, run the project's own tests and then `signoff run` on each configuration in signoff/:

    make test

`make trip SKEW=2` runs the trip bench with 50 fixed-seed mismatch samples, and `make skew-sweep` runs it at S1, S2 and S3 and records every result, failures included, under runs/. `make read`, `make power`, `make rblcap`, `make decode` and `make pattern200` run one bench at CORNER.

`make layout` draws the column slice (build/layout/slice.gds) from layout/slice.tcl, which places the blocks of layout/asa.tcl, layout/bits.tcl and layout/rblpre.tcl. `make lvs` runs the match of signoff/slice.toml, and `make pex` writes the capacitance-only extraction to build/extracted/slice.spice, which every bench that holds the slice simulates. `make layout-plot` remakes doc/slice_layout.png.

`make model-check CORNER=ss_cold` runs the model bench at one corner: block runs of the row path, the critical column and the trip give the parameters of the real-number model (model/), which then runs its 128-word march in Icarus and is compared with a short transistor run of the whole macro. `make logic` runs the self-checking bench of the controller around the model and the Icarus reset test, and `make flow` takes the controller through the kit's stock OpenROAD flow (flow/run.sh) and times it after routing. `make datasheet` writes doc/datasheet.rst and its plots from the last `make test`.

`make crossings` runs trip, read and pattern once, outside CI, at the crossings of supply, temperature and passives that the sign-off corners leave out (runs/crossings.toml), and records each result with its command under runs/crossings/.

`make test` and `make crossings` give signoff a -j bounded by the free memory at 3.2 GB a run as well as by the cores, because a whole-macro run peaks at 2.88 GB. On this 8-core, 23 GB machine that is 7 runs at once. The `.ci/run` rehearsals of 2026-12-22 took 35.5 minutes at 6 runs at once and 34.0 minutes at 7, over the 30 that CI should take; pattern is the slowest bench (16 to 17 minutes a corner) and pattern200 is started last (design notes, section 1).

## 5. Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. It also needs ngspice with XSPICE and d_cosim, Icarus Verilog, Magic (the slice's layout), KLayout (the layout plot), OpenROAD, Yosys and the OpenROAD flow scripts under FLOW_HOME (the controller's flow), the SKY130 kit under PDK_ROOT, Python 3 with NumPy, pytest for the tests, and Matplotlib for `make datasheet`. `.ci/run` installs what a registry serves and checks for the rest.

## 6. Files

The table lists where each part lives.

| Path | Contents |
|------|----------|
| cells/ | One SPICE subcircuit per block: bitcell, rdport, rblpre, asa, wdrv, rowdec, slice |
| rtl/ | rdctl.sv, the read-cycle controller, and its d_cosim wrapper |
| model/ | The real-number model of the array and sense path, the macro model with the controller, its march and the parameters of a tt run |
| flow/ | The controller's OpenROAD flow: configuration, constraints and the script that runs and times it |
| benches/ | ngspice decks of the benches, the column level (column.spice), the controller as the decks see it (control.spice), and generated stimulus and array files |
| tools/ | The pattern sequence, the generators of the stimulus and array files, the pattern, model and flow measurements, and the datasheet and its plots |
| layout/ | The Magic Tcl of the drawn slice and its blocks, and the layout plot script |
| signoff/ | The sign-off configurations of the macro and of the drawn slice, the locked limits and the pending list |
| runs/ | Recorded runs outside CI: the skew sweep, and the crossings with their configuration |
| tests/ | Tests of the measurements and the generators, the controller's logic bench and reset test (tests/logic/), and the planted faults (tests/faults/) |
| doc/ | Datasheet (generated from doc/datasheet.in.rst), its plots, design review, design notes and the layout plot |
