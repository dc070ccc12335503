# stailgm_eltp: the ELTP core drawn in Magic (8 lvt pair devices with dummies, tap ring, averaging
# resistors) from the kit's device generators. Writes build/layout/stailgm_eltp.gds and .mag views.

# Pair device size (um); the dummies, the array pitch, the rows, the tracks and the ring follow from it.
# xschem/stailgm_eltp.sch must give its pairs and dummies the same size.
set pair_w 3.0
set pair_l 2.75

# Arrangement (x to the right, row 0 on top; every device S left, D right, gates facing the channel):
#            col 0    1     2     3     4     5
#   row 0     dum   A1P   B1P   A1M   B1M   dum
#   row 1     dum   B2M   A2M   B2P   A2P   dum
#   resistor strips:  dum R1 R2 R2 R1 R2 R1 R1 R2 dum
# Cells A and B form a checkerboard. Each is a cross-coupled quad: A's DN side (A1P, A2P) and its
# DP side (A1M, A2M) are each a pair point-symmetric about the array centre, on crossing diagonals;
# B's DP side (B1P, B2P) and DN side (B1M, B2M) likewise. So a linear gradient in x or y gives
# neither cell an offset. A and B have equal first moments and equal x^2 and y^2 moments (their xy moments are
# opposite), so a linear gradient in Vt or mobility, or the x^2 or y^2 part of a quadratic one,
# leaves the two cells' transconductances equal: no X feedthrough at Y = 0.
# Offsets left by a quadratic Vt gradient: y^2 cancels in each cell (each row holds one XP-side and
# one XN-side device of each cell); x^2 gives A and B opposite offsets (A's XP side on the outer
# columns, B's on the inner), which add at the output; xy gives them equal offsets, which cancel at
# Y = 0 and grow with Y. No four distinct places cancel all three in one cell.
# R1 (XP-XM) and R2 (XM-XN) have equal first and second moments about the middle, so XM stays at
# (XP + XN)/2 under a linear or quadratic gradient.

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
# An m2 wire between via centres; its ends reach 0.045 um past a via2 (via2.4a).
proc m2_link {xa xb y} {
    rect m2 [expr {min($xa,$xb) - 0.185}] [expr {$y - 0.14}] [expr {max($xa,$xb) + 0.185}] [expr {$y + 0.14}]
}
# An m3 wire between via2 centres, horizontal or vertical.
proc m3_link {xa ya xb yb} {
    rect m3 [expr {min($xa,$xb) - 0.19}] [expr {min($ya,$yb) - 0.165}] [expr {max($xa,$xb) + 0.19}] [expr {max($ya,$yb) + 0.165}]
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
# Bounding box of a generated cell in um.
proc cell_bbox {cell} {
    load $cell
    select top cell
    return [lmap v [box values] {expr {$v * 0.005}}]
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

snap internal

# Device cells from the kit's generators. The nfet has its gate contact on top (+y), S left, D right.
# Its diffusion sits 0.155 um below the cell origin; the gate contact is 0.12 um above the channel.
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w $pair_w l $pair_l nf 1 m 1 guard 0 topc 1 botc 0]
set expect [list [expr {-$pair_l / 2.0 - 0.29}] [expr {-$pair_w / 2.0 - 0.285}] [expr {$pair_l / 2.0 + 0.29}] [expr {$pair_w / 2.0 + 0.285}]]
foreach got [cell_bbox $nfet] want $expect {
    if {abs($got - $want) > 0.003} { error "nfet generator bbox [cell_bbox $nfet], expected $expect" }
}
# 4 series segments make each 90 um averaging resistor.
set res_l 90.0
set res_segments 4
set rseg [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w 0.69 l [expr {$res_l / $res_segments}] nx 1 guard 0]
set res_half [lindex [cell_bbox $rseg] 3]    ;# body and heads, about the cell's origin

cellname create stailgm_eltp
load stailgm_eltp
snap internal

# ---- Transistor array ------------------------------------------------------------------------
set diff_half_x [expr {$pair_l / 2.0 + 0.29}]
set pitch [expr {2*$diff_half_x + 0.27}]          ;# 0.27 um diffusion spacing
set strip_dx [expr {$pair_l / 2.0 + 0.145}]       ;# S/D contact strip centre from the gate centre
set strip_m1 [expr {$pair_l / 2.0 + 0.26}]        ;# outer edge of a strip's m1
set gate_half [expr {$pair_l / 2.0 - 0.02}]       ;# half width of the gate contact's m1 pad
set row1_y 0.0
set row0_y [expr {$pair_w + 0.8}]                 ;# flipped top row: 0.23 um poly spacing across the channel
set diff0_y [expr {$row0_y + 0.155}]              ;# diffusion centres
set diff1_y [expr {$row1_y - 0.155}]
set pad0_y [expr {$row0_y - $pair_w / 2.0 - 0.12}]    ;# gate contacts in the channel
set pad1_y [expr {$row1_y + $pair_w / 2.0 + 0.12}]
set col_x {}
for {set k 0} {$k < 6} {incr k} { lappend col_x [expr {($k - 2.5) * $pitch}] }

# Gate, source and drain of each active column (k = 1..4), as in the map above.
set row0_nets {{XP TA1 DN} {XP TB1 DP} {XM TA1 DP} {XM TB1 DN}}
set row1_nets {{XN TB2 DN} {XN TA2 DP} {XM TB2 DP} {XM TA2 DN}}

for {set k 0} {$k < 6} {incr k} {
    set x [lindex $col_x $k]
    place $nfet $x $row0_y v
    place $nfet $x $row1_y
}

# m2 tracks over each row's diffusion, bottom to top; via1 drops from the S/D strips. A via's m1
# pad must stay on its strip, which spans the diffusion.
set row_tracks(0) {TA1 DP DN TB1}
set row_tracks(1) {TA2 DP DN TB2}
set track_pitch 0.46
if {1.5 * $track_pitch > $pair_w / 2.0 - 0.16} { error "pair_w $pair_w is too narrow for four m2 tracks over the diffusion" }
proc track_y {row net} {
    global diff0_y diff1_y row_tracks track_pitch
    set index [lsearch $row_tracks($row) $net]
    if {$index < 0} { error "no $net track in row $row" }
    return [expr {($row == 0 ? $diff0_y : $diff1_y) + ($index - 1.5) * $track_pitch}]
}

# m3 verticals: ten slots at 0.74 um pitch over the array. S/D nets join their tracks and reach the
# top edge; XP, XN, XM run from the channel's gate buses down to the resistor heads.
set slot_pitch 0.74
proc slot_x {i} { global slot_pitch; return [expr {($i - 4.5) * $slot_pitch}] }
set sd_slots {0 TA1 1 TB1 4 DN 5 DP 8 TB2 9 TA2}
set track_x [expr {max([lindex $col_x 4] + $strip_dx, [slot_x 9]) + 0.185}]
foreach row {0 1} {
    foreach net $row_tracks($row) {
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

# Gate buses on m1 in the channel: XP joins row 0's columns 1-2, XN row 1's, XM both rows' columns 3-4.
set bus_left  [expr {[lindex $col_x 1] - $gate_half}]
set bus_right [expr {[lindex $col_x 2] + $gate_half}]
rect m1 $bus_left [expr {$pad0_y - 0.115}] $bus_right [expr {$pad0_y + 0.115}]      ;# XP
rect m1 $bus_left [expr {$pad1_y - 0.115}] $bus_right [expr {$pad1_y + 0.115}]      ;# XN
rect m1 [expr {-$bus_right}] [expr {$pad1_y - 0.115}] [expr {-$bus_left}] [expr {$pad0_y + 0.115}]   ;# XM
# The gate drops' via1 sits 0.45 um beside its slot; its pad must stay on the bus.
if {[slot_x 2] - 0.45 - 0.16 < $bus_left} { error "pair_l $pair_l: XP's via1 falls off its gate bus" }

# Dummies: gate, source and drain tied together and to the tap ring (shorted devices).
foreach k {0 5} {
    set x [lindex $col_x $k]
    rect m1 [expr {$x - $strip_m1}] [expr {$pad0_y - 0.115}] [expr {$x + $strip_m1}] [expr {$diff0_y - $pair_w / 2.0 + 0.145}]
    rect m1 [expr {$x - $strip_m1}] [expr {$diff1_y + $pair_w / 2.0 - 0.145}] [expr {$x + $strip_m1}] [expr {$pad1_y + 0.115}]
}

# Tap ring centre lines: 0.4 um from the diffusion, 0.6 um from the resistor heads and strips.
set res_pitch 1.17
set ring_x [expr {max([lindex $col_x 5] + $diff_half_x + 0.4, 4.5*$res_pitch + 0.345 + 0.6) + 0.205}]
set ring_top [expr {$diff0_y + $pair_w / 2.0 + 0.4 + 0.205}]
set ring_mid [expr {$diff1_y - $pair_w / 2.0 - 0.4 - 0.205}]

# Transistor dummies to the ring: their outer strips.
foreach k {0 5} sign {-1 1} {
    set x [expr {[lindex $col_x $k] + $sign * $strip_m1}]
    set edge [expr {$sign * ($ring_x - 0.165)}]
    rect m1 [expr {min($x, $edge)}] [expr {$diff0_y - $pair_w / 2.0}] [expr {max($x, $edge)}] [expr {$diff0_y + $pair_w / 2.0}]
    rect m1 [expr {min($x, $edge)}] [expr {$diff1_y - $pair_w / 2.0}] [expr {max($x, $edge)}] [expr {$diff1_y + $pair_w / 2.0}]
}

# ---- Averaging resistors ---------------------------------------------------------------------
# Ten strips at 1.17 um pitch, heads at top and bottom: j = 0 and 9 dummies, R1 on 1 4 6 7, R2 on
# 2 3 5 8 (offsets from the middle -3.5 -0.5 1.5 2.5 and -2.5 -1.5 0.5 3.5: sums 0, squares 21 each).
# R1: XP = top of 1, 1-4 bottom, 4-6 top, 6-7 bottom, top of 7 = XM.
# R2: XM = top of 8, 8-5 bottom, 5-3 top, 3-2 bottom, top of 2 = XN.
set res_y [expr {$ring_mid - 0.205 - 0.6 - $res_half}]
set ring_bot [expr {$res_y - $res_half - 0.6 - 0.205}]
set res_x {}
for {set j 0} {$j < 10} {incr j} {
    lappend res_x [expr {($j - 4.5) * $res_pitch}]
    place $rseg [lindex $res_x $j] $res_y
}
# Head m1 spans: 2.105 um from the ends of each strip.
set head_top_hi [expr {$res_y + $res_half - 0.03}]
set head_top_lo [expr {$head_top_hi - 2.105}]
set head_bot_lo [expr {$res_y - $res_half + 0.03}]
set head_bot_hi [expr {$head_bot_lo + 2.105}]
proc res_link {j1 j2 y1 y2} {
    global res_x
    rect m1 [expr {[lindex $res_x $j1] - 0.295}] $y1 [expr {[lindex $res_x $j2] + 0.295}] $y2
}
# m2 link between two heads across other strips.
proc res_bridge {j1 j2 y} {
    global res_x
    m2_link [lindex $res_x $j1] [lindex $res_x $j2] $y
    via via1 [lindex $res_x $j1] $y
    via via1 [lindex $res_x $j2] $y
}
# Neighbours join on m1, across other strips on m2.
res_link 2 3 $head_bot_lo $head_bot_hi
res_link 6 7 $head_bot_lo $head_bot_hi
res_link 7 8 $head_top_lo $head_top_hi                  ;# XM
set row_bot [expr {$head_bot_lo + 0.35}]
res_bridge 1 4 $row_bot
res_bridge 5 8 $row_bot
set row_a [expr {$head_top_hi - 0.35}]            ;# 3-5 and the gate landings
set row_b [expr {$row_a - 0.6}]                   ;# 4-6
res_bridge 3 5 $row_a
res_bridge 4 6 $row_b

# Dummy strips: both heads to the ring.
foreach j {0 9} sign {-1 1} {
    set x [lindex $res_x $j]
    set edge [expr {$sign * ($ring_x - 0.165)}]
    rect m1 [expr {min($x - 0.295*$sign, $edge)}] $head_top_lo [expr {max($x - 0.295*$sign, $edge)}] $head_top_hi
    rect m1 [expr {min($x - 0.295*$sign, $edge)}] $head_bot_lo [expr {max($x - 0.295*$sign, $edge)}] $head_bot_hi
}

# ---- Tap ring (VSS): a figure of eight around the array and the resistors --------------------
tap_bar [expr {-$ring_x - 0.205}] $ring_top [expr {$ring_x + 0.205}] $ring_top
tap_bar [expr {-$ring_x - 0.205}] $ring_mid [expr {$ring_x + 0.205}] $ring_mid
tap_bar [expr {-$ring_x - 0.205}] $ring_bot [expr {$ring_x + 0.205}] $ring_bot
tap_bar -$ring_x [expr {$ring_bot - 0.205}] -$ring_x [expr {$ring_top + 0.205}]
tap_bar $ring_x [expr {$ring_bot - 0.205}] $ring_x [expr {$ring_top + 0.205}]

# ---- m3 routing ------------------------------------------------------------------------------
set cell_top [expr {$ring_top + 0.205}]
foreach {i net} $sd_slots {
    set x [slot_x $i]
    set ys {}
    foreach row {0 1} {
        if {[lsearch $row_tracks($row) $net] >= 0} {
            lappend ys [track_y $row $net]
            via via2 $x [track_y $row $net]
        }
    }
    rect m3 [expr {$x - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] [expr {$x + 0.19}] $cell_top
    box values [um [expr {$x - 0.19}]] [um [expr {$cell_top - 0.38}]] [um [expr {$x + 0.19}]] [um $cell_top]
    port_label $net metal3
}
# Gate nets: via1 onto the bus, m2 stub, via2 onto the slot's vertical, which runs below the array
# to jog_y, across to land_x beside its resistor head, and down to row_a, where an m2 stub reaches the head.
# XN jogs lower than XP, so its jog passes under the end of XP's vertical.
proc gate_drop {i bus_y via1_dx jog_y land_x res_j} {
    global res_x row_a
    set x [slot_x $i]
    via via1 [expr {$x + $via1_dx}] $bus_y x
    m2_link $x [expr {$x + $via1_dx}] $bus_y
    via via2 $x $bus_y
    m3_link $x $bus_y $x $jog_y
    m3_link $x $jog_y $land_x $jog_y
    m3_link $land_x $jog_y $land_x $row_a
    via via2 $land_x $row_a
    m2_link $land_x [lindex $res_x $res_j] $row_a
    via via1 [lindex $res_x $res_j] $row_a
    return $x
}
set jog_hi $ring_mid
set jog_lo [expr {$ring_mid - 0.75}]
set xp_x [gate_drop 2 $pad0_y -0.45 $jog_hi [expr {[lindex $res_x 1] - 0.45}] 1]
set xn_x [gate_drop 3 $pad1_y 0.45 $jog_lo [expr {[lindex $res_x 2] - 0.45}] 2]
gate_drop 6 [expr {($pad0_y + $pad1_y) / 2.0}] 0.45 $jog_hi [expr {[lindex $res_x 7] + 0.45}] 7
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
