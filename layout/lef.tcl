# Magic: the LEF abstract of the drawn cell $env(CELL) from its .mag view in build/layout, CLASS BLOCK, its pins on
# their own metal and everything else inside hidden as obstruction; writes build/layout/CELL.lef.
crashbackups stop
drc off
set cell $env(CELL)
addpath build/layout
load $cell
# supplies as such, so that a placer sees them as power and ground
foreach {net use} {VDD power VDD_LOGIC power VSS ground} {
    port $net use $use
}
property LEFclass BLOCK
lef write build/layout/$cell.lef -hide
quit -noprompt
