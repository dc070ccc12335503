# stailgm_eltp: the ELTP core drawn in Magic (8 lvt pair devices with dummies, tap ring, averaging
# resistors) from the kit's device generators. Writes build/layout/stailgm_eltp.gds and .mag views.

set out_dir build/layout
file mkdir $out_dir

# All coordinates in um, snapped to the 5 nm grid.
proc um {value} { return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# A square via of the given layer's minimum drawn size, centred on (x, y).
# via1 gets an m1 pad 0.03 um past the via along dir (via.5a): the strips and buses it lands on are 0.23 um wide.
proc via {layer x y {dir y}} {
    set half [dict get {via1 0.13 via2 0.14 mcon 0.085} $layer]
    if {$layer eq "via1"} {
        set dx [expr {$dir eq "x" ? 0.03 : 0}]
        set dy [expr {$dir eq "y" ? 0.03 : 0}]
        rect m1 [expr {$x - $half - $dx}] [expr {$y - $half - $dy}] [expr {$x + $half + $dx}] [expr {$y + $half + $dy}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
# Label the box as a port, numbered in the schematic's port order.
proc port_label {net layer} {
    label $net n $layer
    port make [expr {[lsearch {XP XN DP DN TA1 TA2 TB1 TB2 VSS} $net] + 1}]
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    return [getcell $cell $orient child 0 0 parent [um $x] [um $y]]
}
# A p+ substrate tap bar (tap, contacts, li, mcon, m1) along a centre line; the contacts stop 0.12 um
# short of the ends, so bars that cross at a ring's corner join as one contact.
proc tap_bar {x1 y1 x2 y2} {
    if {$y1 == $y2} {
        set lo [list $x1 [expr {$y1 - 0.205}]]; set hi [list $x2 [expr {$y1 + 0.205}]]
        set cut [list [expr {$x1 + 0.12}] [expr {$y1 - 0.085}] [expr {$x2 - 0.12}] [expr {$y1 + 0.085}]]
        set metal [list $x1 [expr {$y1 - 0.165}] $x2 [expr {$y1 + 0.165}]]
    } else {
        set lo [list [expr {$x1 - 0.205}] $y1]; set hi [list [expr {$x1 + 0.205}] $y2]
        set cut [list [expr {$x1 - 0.085}] [expr {$y1 + 0.12}] [expr {$x1 + 0.085}] [expr {$y2 - 0.12}]]
        set metal [list [expr {$x1 - 0.165}] $y1 [expr {$x1 + 0.165}] $y2]
    }
    rect psd {*}$lo {*}$hi
    rect li {*}$metal
    rect m1 {*}$metal
    rect psc {*}$cut
    rect mcon {*}$cut
}

# Device cells from the kit's generators. The nfet has its gate contact on top (+y) and S left, D right.
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 3 l 1 nf 1 m 1 guard 0 topc 1 botc 0]
# 4 series segments of L = 22.5 make each 90 um averaging resistor.
set rseg [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w 0.69 l 22.5 nx 1 guard 0]

cellname create stailgm_eltp
load stailgm_eltp
snap internal

# ---- Transistor array ------------------------------------------------------------------------
# Two rows, common centroid, every device S left / D right, gates facing the channel between rows:
#   row 0 (top, flipped):  dummy  A1P  B1P  B2P  A2P  dummy
#   row 1 (bottom):        dummy  A2M  B2M  B1M  A1M  dummy
# Each pair is point-symmetric about the array centre and both cells read ABBA in each row, so the DP
# and DN device centroids coincide (no offset from a linear gradient) and cell A's summed pair offset
# equals cell B's.
set pitch 1.85             ;# 1.58 um diffusion + 0.27 um spacing
set row0_y 3.8             ;# origin of the flipped top row
set row1_y 0.0
set strip_dx 0.645         ;# S/D contact strip centre from the gate centre
set col_x {}
for {set k 0} {$k < 6} {incr k} { lappend col_x [expr {($k - 2.5) * $pitch}] }

# Gate, source and drain of each active column (k = 1..4).
set row0_nets {{XP TA1 DN} {XP TB1 DP} {XM TB2 DP} {XM TA2 DN}}
set row1_nets {{XN TA2 DP} {XN TB2 DN} {XM TB1 DN} {XM TA1 DP}}

for {set k 0} {$k < 6} {incr k} {
    set x [lindex $col_x $k]
    place $nfet $x $row0_y v
    place $nfet $x $row1_y
}

# m2 tracks over each row's diffusion, bottom to top; via1 drops from the S/D strips.
set track_pitch 0.46
set row0_tracks {TA2 TB2 DP DN TB1 TA1}     ;# row 0 diffusion centre at row0_y + 0.155
set row1_tracks {TA1 TB1 DP DN TB2 TA2}     ;# row 1 diffusion centre at row1_y - 0.155
proc track_y {row net} {
    global row0_y row1_y row0_tracks row1_tracks track_pitch
    if {$row == 0} {
        set centre [expr {$row0_y + 0.155}]
        set index [lsearch $row0_tracks $net]
    } else {
        set centre [expr {$row1_y - 0.155}]
        set index [lsearch $row1_tracks $net]
    }
    return [expr {$centre + ($index - 2.5) * $track_pitch}]
}
set track_x 3.6
foreach row {0 1} {
    foreach net {TA1 TA2 TB1 TB2 DP DN} {
        set y [track_y $row $net]
        rect m2 -$track_x [expr {$y - 0.14}] $track_x [expr {$y + 0.14}]
    }
}
for {set k 1} {$k <= 4} {incr k} {
    set x [lindex $col_x $k]
    foreach row {0 1} nets [list [lindex $row0_nets [expr {$k - 1}]] [lindex $row1_nets [expr {$k - 1}]]] {
        lassign $nets gate source drain
        via via1 [expr {$x - $strip_dx}] [track_y $row $source]
        via via1 [expr {$x + $strip_dx}] [track_y $row $drain]
    }
}

# Gate buses on m1 in the channel: row 0 pads at row0_y - 1.62, row 1 pads at row1_y + 1.62.
set pad0_y [expr {$row0_y - 1.62}]
set pad1_y [expr {$row1_y + 1.62}]
set bus_left  [expr {[lindex $col_x 1] - 0.48}]
set bus_right [expr {[lindex $col_x 2] + 0.48}]
rect m1 $bus_left [expr {$pad0_y - 0.115}] $bus_right [expr {$pad0_y + 0.115}]      ;# XP
rect m1 $bus_left [expr {$pad1_y - 0.115}] $bus_right [expr {$pad1_y + 0.115}]      ;# XN
# XM: both rows' right-hand gates in one m1 block.
rect m1 [expr {-$bus_right}] [expr {$pad1_y - 0.115}] [expr {-$bus_left}] [expr {$pad0_y + 0.115}]

# Dummies: gate, source and drain tied together and to the tap ring (shorted devices).
foreach k {0 5} {
    set x [lindex $col_x $k]
    rect m1 [expr {$x - 0.76}] [expr {$pad0_y - 0.115}] [expr {$x + 0.76}] [expr {$row0_y - 1.2}]
    rect m1 [expr {$x - 0.76}] [expr {$row1_y + 1.2}] [expr {$x + 0.76}] [expr {$pad1_y + 0.115}]
}

# Tap ring centre lines: 0.4 um from the diffusion, 0.6 um from the resistor heads and strips.
set ring_x 6.415
set ring_top [expr {$row0_y + 1.655 + 0.4 + 0.205}]
set ring_mid [expr {$row1_y - 1.655 - 0.4 - 0.205}]

# ---- Averaging resistors ---------------------------------------------------------------------
# Ten strips at 1.17 um pitch, heads at top and bottom:
#   dummy  R1 R1  R2 R2 R2 R2  R1 R1  dummy
# R1 (XP-XM) is split about R2 (XM-XN), so both have their centroid at the middle.
set res_pitch 1.17
set res_half 13.33         ;# body 22.34 um + two 2.16 um heads, about the cell's origin
set res_y [expr {$ring_mid - 0.205 - 0.6 - $res_half}]
set ring_bot [expr {$res_y - $res_half - 0.6 - 0.205}]
set res_x {}
for {set j 0} {$j < 10} {incr j} {
    lappend res_x [expr {($j - 4.5) * $res_pitch}]
    place $rseg [lindex $res_x $j] $res_y
}
set head_top_lo [expr {$res_y + 11.195}]
set head_top_hi [expr {$res_y + 13.3}]
set head_bot_lo [expr {$res_y - 13.3}]
set head_bot_hi [expr {$res_y - 11.195}]
proc res_link {j1 j2 y1 y2} {
    global res_x
    rect m1 [expr {[lindex $res_x $j1] - 0.295}] $y1 [expr {[lindex $res_x $j2] + 0.295}] $y2
}
# Series links on m1 between neighbouring heads.
foreach {j1 j2} {1 2 3 4 5 6 7 8} { res_link $j1 $j2 $head_bot_lo $head_bot_hi }
res_link 4 5 $head_top_lo $head_top_hi
# Links across other strips on m2 at the top heads.
set row_x  [expr {$head_top_hi - 0.35}]   ;# XP and XN taps
set row_xm [expr {$row_x - 0.6}]          ;# XM: strips 3 and 8
set row_r1 [expr {$row_xm - 0.6}]         ;# R1 middle: strips 2 and 7
# An m2 wire between via centres; its ends reach 0.045 um past a via2 (via2.4a).
proc m2_link {xa xb y} { rect m2 [expr {min($xa,$xb) - 0.185}] [expr {$y - 0.14}] [expr {max($xa,$xb) + 0.185}] [expr {$y + 0.14}] }
m2_link [lindex $res_x 2] [lindex $res_x 7] $row_r1
via via1 [lindex $res_x 2] $row_r1
via via1 [lindex $res_x 7] $row_r1
m2_link [lindex $res_x 3] [lindex $res_x 8] $row_xm
via via1 [lindex $res_x 3] $row_xm
via via1 [lindex $res_x 8] $row_xm

# Dummy strips: both heads to the ring.
foreach j {0 9} sign {-1 1} {
    set x [lindex $res_x $j]
    set edge [expr {$sign * ($ring_x - 0.165)}]
    rect m1 [expr {min($x - 0.295*$sign, $edge)}] $head_top_lo [expr {max($x - 0.295*$sign, $edge)}] $head_top_hi
    rect m1 [expr {min($x - 0.295*$sign, $edge)}] $head_bot_lo [expr {max($x - 0.295*$sign, $edge)}] $head_bot_hi
}
# Transistor dummies to the ring: their outer strips.
foreach k {0 5} sign {-1 1} {
    set x [expr {[lindex $col_x $k] + $sign * 0.76}]
    set edge [expr {$sign * ($ring_x - 0.165)}]
    rect m1 [expr {min($x, $edge)}] [expr {$row0_y - 1.345}] [expr {max($x, $edge)}] [expr {$row0_y + 1.655}]
    rect m1 [expr {min($x, $edge)}] [expr {$row1_y - 1.655}] [expr {max($x, $edge)}] [expr {$row1_y + 1.345}]
}

# ---- Tap ring (VSS): a figure of eight around the array and the resistors --------------------
tap_bar [expr {-$ring_x - 0.205}] $ring_top [expr {$ring_x + 0.205}] $ring_top
tap_bar [expr {-$ring_x - 0.205}] $ring_mid [expr {$ring_x + 0.205}] $ring_mid
tap_bar [expr {-$ring_x - 0.205}] $ring_bot [expr {$ring_x + 0.205}] $ring_bot
tap_bar -$ring_x [expr {$ring_bot - 0.205}] -$ring_x [expr {$ring_top + 0.205}]
tap_bar $ring_x [expr {$ring_bot - 0.205}] $ring_x [expr {$ring_top + 0.205}]

# ---- m3 verticals ----------------------------------------------------------------------------
# Ten slots at 0.74 um pitch over the array. S/D nets join their row 0 and row 1 tracks and reach the
# top edge; XP, XN, XM run from the channel's gate buses down to the resistor heads.
set slot_pitch 0.74
proc slot_x {i} { global slot_pitch; return [expr {($i - 4.5) * $slot_pitch}] }
set cell_top [expr {$ring_top + 0.205}]
foreach {i net} {0 TA1 1 TB1 4 DN 5 DP 8 TB2 9 TA2} {
    set x [slot_x $i]
    set y0 [track_y 0 $net]
    set y1 [track_y 1 $net]
    rect m3 [expr {$x - 0.19}] [expr {$y1 - 0.165}] [expr {$x + 0.19}] $cell_top
    via via2 $x $y0
    via via2 $x $y1
    box values [um [expr {$x - 0.19}]] [um [expr {$cell_top - 0.38}]] [um [expr {$x + 0.19}]] [um $cell_top]
    port_label $net metal3
}
# Gate nets: via1 onto the bus, m2 stub, via2 onto the vertical.
proc gate_drop {net i bus_y via1_dx res_row res_j} {
    global res_x
    set x [slot_x $i]
    via via1 [expr {$x + $via1_dx}] $bus_y x
    m2_link $x [expr {$x + $via1_dx}] $bus_y
    via via2 $x $bus_y
    via via2 $x $res_row
    rect m3 [expr {$x - 0.19}] [expr {$res_row - 0.165}] [expr {$x + 0.19}] [expr {$bus_y + 0.165}]
    if {$res_j >= 0} {
        m2_link $x [lindex $res_x $res_j] $res_row
        via via1 [lindex $res_x $res_j] $res_row
    }
    return $x
}
set xp_x [gate_drop XP 2 $pad0_y -0.45 $row_x 1]
set xn_x [gate_drop XN 3 $pad1_y 0.45 $row_x 6]
gate_drop XM 6 [expr {($pad0_y + $pad1_y) / 2}] 0.45 $row_xm -1
foreach net {XP XN} x [list $xp_x $xn_x] {
    box values [um [expr {$x - 0.19}]] [um [expr {$pad1_y - 1.0}]] [um [expr {$x + 0.19}]] [um [expr {$pad1_y - 0.62}]]
    port_label $net metal3
}
box values [um -$ring_x] [um [expr {$ring_top - 0.165}]] [um [expr {-$ring_x + 0.33}]] [um [expr {$ring_top + 0.165}]]
port_label VSS metal1

select top cell
set size [lmap v [box size] {expr {$v * 0.005}}]
puts "stailgm_eltp size (um): $size"
drc check
drc catchup
puts "Magic DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 1]" }
gds write $out_dir/stailgm_eltp.gds
# .mag views of the cell and its device cells, for viewing; written from the folder, as save with a
# path renames the cell.
set root [pwd]
cd $out_dir
writeall force
cd $root
quit -noprompt
