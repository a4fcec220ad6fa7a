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

The table gives the events of a read at 100 MHz, as the schematic macro shows them at ss_cold (pattern and read benches, 2026-12-22).

| Time from E0 | Event |
|--------------|-------|
| 0            | Request registered at the CLK pin |
| 1.63 ns      | Controller outputs move (clock tree and clock-to-Q of the flip-flops, 1.53 ns) |
| 2.6 to 2.9 ns | Read wordline up |
| 3.13 ns      | SAE at the columns (10% of its swing) |
| 4.53 ns      | DOUT valid, worst of the pattern |
| 5.0 ns       | Precharge starts and SAE falls |
| 10 ns        | Next E0 |

## 3. Results

The figures below come from the schematic (no layout is drawn yet), from the `.ci/run` of this revision on 2026-12-21, which runs every bench through `signoff run` at the corners of its rows. The specification asks for extracted transistors in most of these rows, so none of them is signed off yet (signoff/pending).

| Figure | Specification | Result | Run | Netlist |
|--------|---------------|--------|-----|---------|
| Failed reads, checkerboard and inverse with same-access write and read (66 checks) | 0 at every corner | 0 at tt, ss_cold, ff_hot, fs_hot and sf_hot | pattern, five corners | schematic |
| Clock to valid output | at most 5 ns at every corner | 4.68 ns at ss_cold (tt 4.31, fs_hot 4.62, sf_hot 4.54, ff_hot 4.13) | pattern, five corners | schematic |
| Trip sigma at S2 | at most 12 mV at tt (stretch 8 mV) | 7.06 mV with sector 0 selected, 7.61 mV with sector 1 | trip, 50 samples at tt | schematic |
| Read-0 margin, worst | at least 40 mV at every corner | 91.5 mV at ss_cold with sector 1 selected | trip (50 samples) and read, five corners | schematic |
| Read-1 margin, worst | at least 40 mV at every corner | 560 mV at fs_hot with sector 1 selected | trip (50 samples) and read, five corners | schematic |
| Read bitline capacitance, larger sector | under 60 fF | 52.7 fF at ss_cold (tt 47.3) | rblcap, five corners | schematic |
| Macro supply current, read and write every access at 100 MHz | at most 3 mA at tt | 1.14 mA (column 0.058 mA x 16, row path 0.216 mA) | power at tt | schematic |
| Failed reads at 200 MHz | stretch: 0 at tt | 0, clock to valid output 3.05 ns | pattern200 at tt | schematic |

The margins are built as the specification defines them, from the trip mean and sigma of 50 fixed-seed samples at S2 and the read bench's worst droop and smallest differential at the same corner, both taken as reference minus selected bitline at SAE (10% of its swing at the column). The table below gives them at each corner, with the sector that is worse, from the same run.

| Corner | Trip mean, sector 0 / 1 (mV) | Trip sigma, sector 0 / 1 (mV) | Droop (mV) | Differential (mV) | Read-0 margin (mV) | Read-1 margin (mV) |
|--------|-------------|------------|------|--------|-------|--------|
| tt      | 206.5 / 205.8 | 7.06 / 7.61 | 18.4 | 1481 | 153.1 | 1241 |
| ss_cold | 137.7 / 137.3 | 7.19 / 7.62 | 11.5 | 765  | 91.5  | 594  |
| ff_hot  | 257.5 / 256.6 | 7.54 / 8.50 | 19.4 | 1840 | 199.0 | 1545 |
| fs_hot  | 181.6 / 181.0 | 7.15 / 7.60 | 12.0 | 775  | 134.8 | 560  |
| sf_hot  | 188.8 / 188.2 | 6.84 / 8.02 | 16.5 | 1246 | 135.6 | 1022 |

After `make test` the same figures are in build/signoff/oshskewread/spec/table.md.

## 4. Use

The main job, the whole circuit at one corner (tt unless CORNER is given):

    make pattern CORNER=tt

The tests, which build everything, run the project's own tests and then `signoff run` on each configuration in signoff/:

    make test

`make trip SKEW=2` runs the trip bench with 50 fixed-seed mismatch samples, and `make skew-sweep` runs it at S1, S2 and S3 and records every result, failures included, under runs/. `make read`, `make power`, `make rblcap`, `make decode` and `make pattern200` run one bench at CORNER.

`make layout` draws the column slice (build/layout/slice.gds) from layout/slice.tcl, which places the blocks of layout/asa.tcl, layout/bits.tcl and layout/rblpre.tcl. `make lvs` runs the match of signoff/slice.toml, and `make pex` writes the capacitance-only extraction to build/extracted/slice.spice, which every bench that holds the slice simulates. `make layout-plot` remakes doc/slice_layout.png.

`make crossings` runs trip, read and pattern once, outside CI, at the crossings of supply, temperature and passives that the sign-off corners leave out (runs/crossings.toml), and records each result with its command under runs/crossings/.

`make test` and `make crossings` give signoff a -j bounded by the free memory at 3.6 GB a run as well as by the cores, because a whole-macro run holds up to 3.6 GB.

## 5. Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. It also needs ngspice with XSPICE and d_cosim, Icarus Verilog, Magic (the slice's layout), KLayout (the layout plot), the SKY130 kit under PDK_ROOT, Python 3 with NumPy, and pytest for the tests. `.ci/run` installs what a registry serves and checks for the rest.

## 6. Files

The table lists where each part lives.

| Path | Contents |
|------|----------|
| cells/ | One SPICE subcircuit per block: bitcell, rdport, rblpre, asa, wdrv, rowdec, slice |
| rtl/ | rdctl.sv, the read-cycle controller, and its d_cosim wrapper |
| benches/ | ngspice decks of the benches, the column level (column.spice), the controller as the decks see it (control.spice), and generated stimulus and array files |
| tools/ | The pattern sequence, the generators of the stimulus and array files, and the pattern measurement |
| layout/ | The Magic Tcl of the drawn slice and its blocks, and the layout plot script |
| signoff/ | The sign-off configurations of the macro and of the drawn slice, the locked limits and the pending list |
| runs/ | Recorded runs outside CI: the skew sweep, and the crossings with their configuration |
| tests/ | Tests of the measurement and the generators, and the planted faults (tests/faults/) |
| doc/ | Design review, design notes and the layout plot |
