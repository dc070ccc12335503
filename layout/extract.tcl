# Magic: the drawn cell $env(CELL) from build/layout/CELL.gds, flattened, with wire capacitance (no resistance), into
# build/extracted/CELL.magic.spice; its ports in the order the layout numbers them, which is the schematic's.
crashbackups stop
drc off
set cell $env(CELL)
gds read build/layout/$cell.gds
if {[cellname list exists $cell] eq 0} { puts "extract.tcl: no cell $cell in the GDS"; quit -noprompt }
# the flat copy takes the cell's name, so that the subcircuit is named as the schematic's
cellname rename $cell ${cell}_drawn
load ${cell}_drawn
select top cell
flatten $cell
load $cell
file mkdir build/extracted
cd build/extracted
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.magic.spice
puts "extract.tcl: wrote build/extracted/$cell.magic.spice"
quit -noprompt
