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

The table gives the events of a read at 100 MHz at ss_cold on the extracted column, from the sign-off run of 2026-12-23 on commit 8594219: the read bench's middle column, the model bench's row-path run and the pattern bench. Times run from E0 at the CLK pin (half swing).

| Time from E0 | Event |
|--------------|-------|
| 0            | Request registered at the CLK pin |
| 1.51 ns      | Controller outputs move (the routed clock-to-output delay at ss_n40C_1v60) |
| 2.61 ns      | Read wordline at half swing, the latest of the model bench's row-path rows |
| 3.10 ns      | SAE at the columns at 10% of its swing (E1 and 0.60 ns), where both bitlines are measured |
| 4.39 ns      | DOUT of a read-1 within 10% of its rail in the read bench (4.29 ns for an outer column's read-0); 4.40 ns at worst over the pattern bench |
| 6.51 ns      | Precharge starts (E2 and the controller delay); SAE falls through half swing at the columns at 7.37 ns |
| 10 ns        | Next E0 |

## 3. Results

The figures below come from the `.ci/run` rehearsal on a clean clone of commit 8594219 (2026-12-23), which runs every bench through `signoff run` at the corners of its rows. The column (128 bitcells, the sense latch, precharge and write driver) is drawn at its pitch and every bench that holds it simulates the capacitance-only extraction of its layout (build/extracted/column.spice, from layout/column.tcl), with no estimated wire on a bitline or control line inside it. The read bench simulates three abutted columns extracted as one array, and the trip bench the extracted slice (the latch row with four bitcells a side) with the rest of each bitline cut from the extracted column. The decoders and the controller's kit buffers and clock gate stay schematic, and the other 15 columns load the wordlines and controls with the gates and wire cut from the column's extraction; the netlist column says "extracted column" where the column is extracted. The co-simulated controller carries the routed clock-to-output delays of its flow. Rows not met are listed in signoff/pending. The datasheet (doc/datasheet.rst) gives every row.

| Figure | Specification | Result | Run | Netlist |
|--------|---------------|--------|-----|---------|
| Failed reads, checkerboard and inverse with same-access write and read (66 checks) | 0 at every corner | 0 at tt, ss_cold, ff_hot, fs_hot and sf_hot | pattern, five corners | extracted column |
| Clock to valid output | at most 5 ns at every corner | 4.40 ns at ss_cold, 0.60 ns inside the limit (tt 3.78, ff_hot 3.53, fs_hot 4.08, sf_hot 4.06) | pattern, five corners, 50 ps step | extracted column |
| Clock to valid output at the slowest crossing | at most 5 ns | 5.25 ns at ss, 1.62 V, 105 C on the first drawn slice, not rerun on the column at pitch (listed in signoff/pending) | make crossings, pattern at ss_hot, 2026-12-22 | first drawn slice |
| Trip sigma at S2 | at most 12 mV at tt (stretch 8 mV) | 7.81 mV with sector 0 selected (95% interval 6.52 to 9.73 mV), 8.42 mV with sector 1 (7.03 to 10.49 mV); the stretch row, judged on sector 0, is met on this draw of samples, not shown to be met, and sector 1 lies above 8 mV | trip, 50 samples at tt | extracted slice, rest of the bitline from the column |
| Read-0 margin, worst | at least 40 mV at every corner | 103.1 mV at ss_cold with sector 1 selected | trip (50 samples) and read, five corners | extracted column |
| Read-1 margin, worst | at least 40 mV at every corner | 298.3 mV at fs_hot with sector 1 selected | trip (50 samples) and read, five corners | extracted column |
| Read bitline capacitance, larger sector | under 60 fF | 52.44 fF at fs_hot (tt 50.07, ss_cold 51.07, ff_hot 49.17, sf_hot 48.91 fF); 55.98 fF at ss_cold with the column extracted at maximum capacitance, where read returns the right data with 13.9 mV of droop and 486 mV of differential | rblcap, five corners; signoff/maxcap.toml (SIGNOFF PASS) | extracted column; extracted at maximum capacitance |
| Macro supply current, read and write every access at 100 MHz | at most 3 mA at tt | 2.69 mA: 1.64 mA for 16 columns and the row path, and 1.05 mA for the controller's own flip-flops and clock tree | power at tt, and the flow's power report at 400 MHz | extracted column; routed controller |
| Model access against the transistors | within 15% at every corner | 0.70 to 1.42%, and 0 failed reads in the model's march at every corner | model, five corners | model; extracted column |
| Logic bench of the controller around the model | 0 failures | 0, at 45% and 55% CLK high time | logic | RTL and model |
| Reset test | 0 unknown outputs | 0 over 32 releases of RST_N (16 offsets a period at each high time, both edges included); DOUT is counted from the first read, since the latch has no reset | logic | RTL and model |
| Controller flow, setup and hold | no negative slack at slow and fast corners, 5% derate | setup +17 ps (ss_n40C_1v60), hold +66 ps (ff_100C_1v95), at both high times | flow | routed controller |
| Controller flow, routing | no violations | 0 | flow | routed controller |
| Failed reads at 200 MHz | stretch: 0 at tt | 0, clock to valid output 2.51 ns | pattern200 at tt | extracted column |
| Drawn column and three abutted columns | zero DRC errors in both decks, LVS match | 0 errors, match; the planted unflipped sector is caught by LVS (SIGNOFF PASS) | signoff/column.toml | drawn layout |

signoff labels the transistor rows "on the schematic" because the row path (rowdec) and the kit cells of the controller's path and the benches' drivers have no layout, although every column that the benches simulate is extracted.

The margins are built as the specification defines them, from the trip mean and sigma of 50 fixed-seed samples at S2 and the read bench's worst droop and smallest differential at the same corner, both taken as reference minus selected bitline at SAE (10% of its swing at the column). The table below gives them at each corner, from the same run: the trip on the extracted slice with the rest of each bitline cut from the column, the bitlines in the middle of three extracted columns whose neighbours read the opposite data.

| Corner | Trip mean, sector 0 / 1 (mV) | Trip sigma, sector 0 / 1 (mV) | Droop (mV) | Differential (mV) | Read-0 margin (mV) | Read-1 margin (mV) |
|--------|-------------|------------|------|--------|-------|--------|
| tt      | 222.3 / 225.3 | 7.81 / 8.42 | 59.0 | 1681 | 128.1 | 1417.8 |
| ss_cold | 161.0 / 164.0 | 7.98 / 8.79 | 21.3 | 528  | 103.1 | 324.9 |
| ff_hot  | 299.1 / 303.0 | 8.80 / 9.25 | 55.6 | 1884 | 203.8 | 1539.7 |
| fs_hot  | 194.8 / 197.9 | 7.70 / 8.33 | 22.1 | 534  | 138.0 | 298.3 |
| sf_hot  | 208.1 / 210.8 | 7.53 / 8.48 | 39.2 | 904  | 133.5 | 655.2 |

Each margin is the worse of the two sectors. A sigma from 50 samples is known only to within about -16% to +25% (95%, chi-square with 49 degrees of freedom), so every margin rests on this draw of samples as well. The two sectors' trips agree within 4 mV. Most of the read-0 droop is coupling from the neighbouring read bitlines, which fall beside the victim's kept bitline in the read bench: at tt the outer columns, with one falling neighbour each, droop 29.2 and 30.6 mV against the middle column's 59.0 mV with two. The read-0 margin still keeps 103 mV at its worst corner.

The controller goes through the kit's stock OpenROAD flow and is timed after routing at ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, each at 45% and 55% CLK high time with a 5% derate. Its routed clock-to-output delays, 1.51 ns at ss_n40C_1v60, 1.46 ns at ss_100C_1v60, 0.77 ns at tt and 0.54 ns at ff_100C_1v95, are the d_cosim delays of every transistor bench. The user's inputs must be valid 1.0 ns after the CLK edge at the pin (1.5 ns of setup at 400 MHz) and held 0.1 ns past it.

The crossings of supply, temperature and passives that the sign-off corners leave out were run once by `make crossings` on the first drawn slice (4.0 um bitcell, 65 x 37 um latch and the rest of the column schematic with estimated wire; runs/crossings, 2026-12-22), which the column at pitch replaced. They are not rerun on the column at pitch, so the table below describes the first drawn slice. It gives each crossing's nominal trip of both sectors and the read bench's worst droop and smallest differential, and access where the pattern ran.

| Crossing | Process, VDD, temperature, passives | Trip, sector 0 / 1 (mV) | Droop (mV) | Differential (mV) | Access (ns) |
|----------|------------------------------------|-------------------------|------------|-------------------|-------------|
| ss_hot        | ss, 1.62 V, 105 C, high | 249.2 / 251.3 | 5.7  | 332  | 5.25, 0 failed reads |
| ff_cold       | ff, 1.98 V, -40 C, low  | 330.1 / 331.7 | 9.3  | 1901 | 3.78, 0 failed reads |
| ff_low_hot    | ff, 1.62 V, 105 C, low  | 256.7 / 258.3 | 7.4  | 823  | not run |
| fs_cold       | fs, 1.62 V, -40 C, typical | 197.7 / 200.0 | 5.7 | 521 | not run |
| sf_cold       | sf, 1.62 V, -40 C, typical | 214.9 / 218.1 | 7.3 | 822 | not run |
| ss_cold_lowrc | ss, 1.62 V, -40 C, low  | 198.7 / 198.8 | 5.3  | 518  | not run |
| ff_hot_highrc | ff, 1.98 V, 105 C, high | 374.0 / 377.3 | 13.2 | 1829 | not run |

On the first drawn slice the slowest crossing, ss_hot, missed the 5 ns access limit by 0.25 ns; it stays listed in signoff/pending until it is rerun on the column at pitch. Every read returned the right data at every crossing.

The drawn column is shown below, from `make layout-plot` (drawn layout, three abutted columns turned a quarter, so that the bitlines run left to right). The window holds the latch row, whose precharge sits at its centre, and the rows of both sectors nearest it. The bitcell is 4.955 x 1.24 um (6.144 um2) and the column, at a pitch of 4.955 um, is 255.5 um long with its two sectors of 64 rows, substrate tap rows every 16 rows, the latch row and the write driver: 1266 um2, or 9.9 um2 a bit.

![Three abutted columns around the latch row](doc/column_layout.png)

## 4. Use

The main job, the whole circuit at one corner (tt unless CORNER is given):

    make pattern CORNER=tt

The tests, which build everything, run the project's own tests and then `signoff run` on each configuration in signoff/:

    make test

`make trip SKEW=2` runs the trip bench with 50 fixed-seed mismatch samples, and `make skew-sweep` runs it at S1, S2 and S3 and records every result, failures included, under runs/. `make read`, `make power`, `make rblcap`, `make decode` and `make pattern200` run one bench at CORNER.

`make layout` runs layout/column.tcl, which places the blocks of layout/bitcell.tcl, layout/latchrow.tcl (with layout/asa.tcl and layout/rblpre.tcl) and layout/wdrv.tcl into the slice, the column and the three-column array (build/layout/slice.gds, column.gds and columns3.gds). `make lvs` runs the match of signoff/column.toml. `make pex` extracts the slice, the column and the array with `signoff extract signoff/column.toml` into build/extracted/, and cuts from them the loads of the other columns and the read bench's array (tools/loads.py). `make maxcap-netlists` extracts the column and the array again in the kit's maximum-capacitance style (layout/extract_hrhc.tcl, tools/hrhc.py) into build/hrhc/, which signoff/maxcap.toml simulates at ss_cold to hold the bitline under 60 fF at maximum capacitance. `make layout-plot` remakes doc/column_layout.png.

`make model-check CORNER=ss_cold` runs the model bench at one corner: block runs of the row path, the critical column and the trip give the parameters of the real-number model (model/), which then runs its 128-word march in Icarus and is compared with a short transistor run of the whole macro. `make logic` runs the self-checking bench of the controller around the model and the Icarus reset test, and `make flow` takes the controller through the kit's stock OpenROAD flow (flow/run.sh) and times it after routing. `make datasheet` writes doc/datasheet.rst and its plots from the last `make test`.

`make crossings` runs trip, read and pattern once, outside CI, at the crossings of supply, temperature and passives that the sign-off corners leave out (runs/crossings.toml), and records each result with its command under runs/crossings/.

`make test` and `make crossings` give signoff a -j bounded by the free memory at 3.8 GiB a run as well as by the cores, because the read bench's run of three extracted columns holds up to 3.55 GiB. On this 8-core, 23 GiB machine that is 6 runs at once. The `.ci/run` rehearsal of 2026-12-23 (commit 8594219, clean clone, empty HOME) took 78.7 minutes at 6 runs at once, over the 30 that CI should take; the macro's sign-off spent 61.6 minutes on its rows and 7.1 on its faults. pattern is the slowest bench, 32 to 35 minutes a corner with six runs at once, much of it in ngspice's set-up of the whole macro (design notes, section 1).

## 5. Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. It also needs ngspice with XSPICE and d_cosim, Icarus Verilog, Magic (the column's layout and extraction), KLayout (the layout plot), OpenROAD, Yosys and the OpenROAD flow scripts under FLOW_HOME (the controller's flow), the SKY130 kit under PDK_ROOT, Python 3 with NumPy, pytest for the tests, and Matplotlib for `make datasheet`. `.ci/run` installs what a registry serves and checks for the rest.

## 6. Files

The table lists where each part lives.

| Path | Contents |
|------|----------|
| cells/ | One SPICE subcircuit per block: bitcell, rdport, rblpre, asa, wdrv, rowdec, and the schematics of the slice, the column and the three-column array that LVS matches |
| rtl/ | rdctl.sv, the read-cycle controller, and its d_cosim wrapper |
| model/ | The real-number model of the array and sense path, the macro model with the controller, its march and the parameters of a tt run |
| flow/ | The controller's OpenROAD flow: configuration, constraints and the script that runs and times it |
| benches/ | ngspice decks of the benches, the controller as the decks see it (control.spice), and generated stimulus and array files |
| tools/ | The pattern sequence, the generators of the stimulus and array files, the loads cut from the extracted column and the maximum-capacitance netlists, the pattern, model and flow measurements, and the datasheet and its plots |
| layout/ | The Magic Tcl of the drawn column and its blocks, the maximum-capacitance extraction, and the layout plot script |
| signoff/ | The sign-off configurations of the macro (oshskewread.toml), of the drawn column (column.toml) and of the bitline at maximum capacitance (maxcap.toml), the locked limits and the pending list |
| runs/ | Recorded runs outside CI: the skew sweep, and the crossings with their configuration |
| tests/ | Tests of the measurements and the generators, the controller's logic bench and reset test (tests/logic/), and the planted faults (tests/faults/) |
| doc/ | Datasheet (generated from doc/datasheet.in.rst), its plots, design review, design notes and the layout plot |
