# -----------------------------------------------------------------------------
# extract_hrhc.tcl  capacitance extraction at maximum capacitance
# -----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile ... layout/extract_hrhc.tcl CELL reads
# build/layout/CELL.gds and writes build/hrhc/CELL.raw.spice. The cell is
# flattened first, as signoff extracts it, and the subcells' labels keep
# their instance path, which tools/hrhc.py turns into the schematic's names.

set cell [lindex $argv end]
crashbackups stop
drc off
gds read build/layout/$cell.gds
if {[cellname list exists $cell] eq 0} {
    puts "Error: build/layout/$cell.gds holds no cell $cell"
    quit -noprompt
}
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

extract style ngspice(hrhc)
extract do local
extract do aliases
extract no resistance
extract path build/hrhc
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p build/hrhc -o build/hrhc/$cell.raw.spice
quit -noprompt
