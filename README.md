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
      | RA_Q        | WA_Q             | PCH_B RWL_EN SAE SEL0 EN0A EN0B EN1A EN1B WEN WWL_EN DIN_Q
   rowdec (read)  rowdec (write)       |
      | RWL[127:0]  | WWL[127:0]       |
   column (x16):                       v
   sector 0: 64 bitcells --RBL0--+ rblpre + asa +--RBL1-- sector 1: 64 bitcells
                                 +------+------+
   wdrv --WBL/WBLB-- all 128 rows       DOUT[i]
```

## 2. Results

RESULTS_TABLE

## 3. Use

The main job, the whole circuit at one corner (tt unless CORNER is given):

    make pattern CORNER=tt

The tests, which build everything, run the project's own tests and then `signoff run` on each configuration in signoff/:

    make test

`make trip SKEW=2` runs the trip bench with 50 fixed-seed mismatch samples, and `make skew-sweep` runs it at S1, S2 and S3 and records every result, failures included, under runs/. `make read`, `make power`, `make rblcap`, `make decode` and `make pattern200` run one bench at CORNER.

## 4. Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. It also needs ngspice with XSPICE and d_cosim, Icarus Verilog, the SKY130 kit under PDK_ROOT, Python 3 with NumPy, and pytest for the tests. `.ci/run` installs what a registry serves and checks for the rest.

## 5. Files

The table lists where each part lives.

| Path | Contents |
|------|----------|
| cells/ | One SPICE subcircuit per block: bitcell, rdport, rblpre, asa, wdrv, rowdec, slice |
| rtl/ | rdctl.sv, the read-cycle controller, and its d_cosim wrapper |
| benches/ | ngspice decks of the benches, the column level (column.spice), the controller as the decks see it (control.spice), and generated stimulus and array files |
| tools/ | The pattern sequence, the generators of the stimulus and array files, and the pattern measurement |
| tests/ | Tests of the measurement and the generators |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review, design notes and the datasheet |
