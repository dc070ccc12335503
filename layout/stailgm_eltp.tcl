# stailgm_eltp: the three-stage ELTP core drawn in Magic (12 lvt pair devices with dummies, tap ring, averaging
# string) from the kit's device generators. Writes build/layout/stailgm_eltp.gds and .mag views.
# LVS compares 26: 12 pair nfets, 3 resistors (4 segments each, merged), 11 port stubs; the 9 shorted dummies drop out.

# Pair device size (um); the dummies, the array pitch, the rows, the tracks and the ring follow from it.
# xschem/stailgm_eltp.sch must give its pairs and dummies the same size.
set pair_w 12.0
set pair_l 11.0

# Arrangement (x to the right in device pitches p from the array centre, row 0 on top; every device S left,
# D right; rows 0 and 2 flipped, so the gates of rows 0 and 1 face channel 1 between them and row 2's face
# channel 2 below it). Row 1 sits half a pitch over, with a dummy in its middle.
#   x/p     -3    -2.5  -2    -1.5  -1    -0.5  0     0.5   1     1.5   2     2.5   3
#   row 0         dum         A1P         A1M         B1M         B1P         dum
#   row 1   dum         B2M         B2P         dum         A2P         A2M         dum
#   row 2         dum         A3M         B3P         A3P         B3M         dum
# Each row holds pair k of both cells (k = row + 1), so every pair's two devices share a row and its tail
# stays on that row's tracks. Each of the four sides (cell A's DN side A1P A2P A3P and DP side A1M A2M A3M,
# cell B's DP side B1P B2P B3P and DN side B1M B2M B3M) has one device in each row and x offsets summing to
# zero: all four centroids sit at the array centre (the script checks this below). So:
# - a linear gradient in Vt or mobility, in x or y, gives neither cell an offset: each cell's output sums
#   its three pairs, whose offsets add to zero. The pairs one by one are not free of it: in x, P minus M,
#   cell A's pairs sit -1, -1, +2 p apart (cell B's +1, +1, -2 p); in y each pair is on one row. The
#   residue is second order in those offsets and odd in X: it bends the transfer, it does not move its zero.
# - the same gradient leaves the two cells' transconductances equal (equal centroids): no X feedthrough
#   at Y = 0 from it.
# - anything that differs row by row (row 1 upright, rows 0 and 2 flipped, the neighbours) reaches all
#   four sides alike, one device each; every pair device has a device of its size on either side.
# Three devices a side cannot also match all second moments. With p = 11.85 um, rows 13.71 and 13.21 um
# apart, x from the centre and y from the mean row, in um^2 (from the extracted layout):
#            A DN side  A DP side  B DP side  B DN side
#   x^2       491.5      912.7      491.5      912.7
#   xy       -322.0     +153.6     +322.0     -153.6
# and y^2 alike on all four (362.4, one device a row).
# - x^2, y^2: A and B hold equal totals, so a quadratic gradient along x or y leaves their
#   transconductances equal. Within each cell the x^2 part gives an offset (P minus M side -421.2 um^2
#   times the curvature), the same in A and B: it cancels at Y = 0 and grows with Y, an X-referred offset.
# - xy: A's total is -168.4 um^2 and B's +168.4, so a saddle gradient unbalances the cells (X feedthrough);
#   it also gives A and B opposite offsets (-475.6 and +475.6 um^2), which add at the output at Y = 0.
#
# Averaging string: 12 strips of 15 um (4 a resistor), dummies at both ends, numbered 0-11 from the left:
#   strip       dum  0  1  2  3  4  5  6  7  8  9 10 11  dum
#   resistor         R3 R2 R1 R1 R2 R3 R1 R2 R3 R3 R2 R1
# R1 (XP-X1) on 2 3 6 11, R2 (X1-X2) on 1 4 7 10, R3 (X2-XN) on 0 5 8 9: each set's offsets from the
# middle sum to zero, so a linear gradient across the strips changes all three alike and X1, X2 stay at
# 1/3 and 2/3; any gradient along the strips does too, as every strip spans the same length. Second
# moments 12.25 (R1), 11.25 (R2), 12.25 (R3) strip pitches^2 a strip: with a strip's resistance
# R (1 + q u^2) at u pitches from the middle, X1 and X2 sit at 1/3 + q/9 and 2/3 - q/9 of the way from XP.
# String: XP = top of 11, 11-6 bottom, 6-3 top, 3-2 bottom, 2-1 top (X1), 1-4 bottom, 4-7 top,
# 7-10 bottom, 10-9 top (X2), 9-8 bottom, 8-5 top, 5-0 bottom, top of 0 = XN: the mirror image of itself
# (strip j to 11 - j with XP to XN, X1 to X2), so the taps and their neighbours are mirrored too.

set out_dir build/layout
file mkdir $out_dir

# Drawing procedures shared with the other layout scripts; ports in the schematic's order.
source layout/magic_lib.tcl
set ports {XP XN DP DN TA1 TA2 TA3 TB1 TB2 TB3 VSS}

snap internal

# Device cells from the kit's generators. The nfet has its gate contact on top (+y), S left, D right.
# Its diffusion sits 0.155 um below the cell origin; the gate contact is 0.12 um above the channel.
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w $pair_w l $pair_l nf 1 m 1 guard 0 topc 1 botc 0]
set expect [list [expr {-$pair_l / 2.0 - 0.29}] [expr {-$pair_w / 2.0 - 0.285}] [expr {$pair_l / 2.0 + 0.29}] [expr {$pair_w / 2.0 + 0.285}]]
foreach got [cell_bbox $nfet] want $expect {
    if {abs($got - $want) > 0.003} { error "nfet generator bbox [cell_bbox $nfet], expected $expect" }
}
# 4 series segments make each 60 um averaging resistor.
set res_l 60.0
set res_segments 4
set rseg [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    w 2.85 l [expr {$res_l / $res_segments}] nx 1 guard 0]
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
set cell_half_y [expr {$pair_w / 2.0 + 0.285}]    ;# generator cell: poly end cap to gate contact
# Rows 0 and 2 flipped (gate contact below), row 1 upright.
set row_y(1) 0.0
set row_y(0) [expr {$pair_w + 1.4}]               ;# channel 1: two pad rows 0.93 um apart, a shield between
# Rows 1 and 2 face each other with their end caps, a tap bar between them 0.4 um from each diffusion
# (latch-up: no n-diff over 15 um from a tap; every row then has a tap 0.4 um past its end-cap side).
set tap_y(mid) [expr {-0.155 - $pair_w / 2.0 - 0.4 - 0.205}]
set row_y(2) [expr {$tap_y(mid) - 0.205 - 0.4 - $pair_w / 2.0 - 0.155}]
foreach row {0 1 2} flipped {1 0 1} {
    set diff_y($row) [expr {$row_y($row) + ($flipped ? 0.155 : -0.155)}]                 ;# channel centre
    set pad_y($row) [expr {$row_y($row) + ($flipped ? -1 : 1) * ($pair_w / 2.0 + 0.12)}]  ;# gate contact
    set orient($row) [expr {$flipped ? "v" : "0"}]
}
# Columns in pitches from the centre; names as in the map, dum for a dummy.
set row_cols(0) {{-2.5 dum} {-1.5 A1P} {-0.5 A1M} {0.5 B1M} {1.5 B1P} {2.5 dum}}
set row_cols(1) {{-3 dum} {-2 B2M} {-1 B2P} {0 dum} {1 A2P} {2 A2M} {3 dum}}
set row_cols(2) {{-2.5 dum} {-1.5 A3M} {-0.5 B3P} {0.5 A3P} {1.5 B3M} {2.5 dum}}

# Gate, source and drain of each pair device: pair k of each cell between taps t(k-1) and t(k).
set taps {XP X1 X2 XN}
foreach k {1 2 3} {
    set lo [lindex $taps [expr {$k - 1}]]; set hi [lindex $taps $k]
    set nets(A${k}P) [list $lo TA$k DN]
    set nets(A${k}M) [list $hi TA$k DP]
    set nets(B${k}P) [list $lo TB$k DP]
    set nets(B${k}M) [list $hi TB$k DN]
}
set device_x {}
foreach row {0 1 2} {
    foreach col $row_cols($row) {
        lassign $col slot name
        set x [expr {$slot * $pitch}]
        place $nfet $x $row_y($row) $orient($row)
        if {$name ne "dum"} { dict set device_x $name [list $x $row] }
    }
}

# Matching check: every side of each cell has its centroid at the array centre, in x and in y.
foreach side {{A1P A2P A3P} {A1M A2M A3M} {B1P B2P B3P} {B1M B2M B3M}} {
    set sx 0.0; set sy 0.0
    foreach name $side {
        lassign [dict get $device_x $name] x row
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $diff_y($row) - ($diff_y(0) + $diff_y(1) + $diff_y(2)) / 3.0}]
    }
    if {abs($sx) > 1e-6 || abs($sy) > 1e-6} { error "side $side: centroid off the centre ($sx, $sy)" }
}

# m2 tracks over each row's diffusion, bottom to top; via1 drops from the S/D strips. A via's m1
# pad must stay on its strip, which spans the diffusion. Row 1 carries VSS for its middle dummy.
set row_tracks(0) {TA1 DP DN TB1}
set row_tracks(1) {TB2 DP VSS DN TA2}
set row_tracks(2) {TA3 DP DN TB3}
set track_pitch 0.46
if {2 * $track_pitch > $pair_w / 2.0 - 0.16} { error "pair_w $pair_w is too narrow for five m2 tracks over the diffusion" }
proc track_y {row net} {
    global diff_y row_tracks track_pitch
    set index [lsearch $row_tracks($row) $net]
    if {$index < 0} { error "no $net track in row $row" }
    set count [llength $row_tracks($row)]
    return [expr {$diff_y($row) + ($index - ($count - 1) / 2.0) * $track_pitch}]
}
set track_x [expr {3 * $pitch - $strip_dx + 0.185}]     ;# to the VSS drops on row 1's end dummies
foreach row {0 1 2} {
    foreach net $row_tracks($row) {
        set y [track_y $row $net]
        rect m2 -$track_x [expr {$y - 0.14}] $track_x [expr {$y + 0.14}]
    }
}
# via1 drops, kept per track so that no via2 below lands on one.
proc track_via {row net x} {
    global track_vias
    via via1 $x [track_y $row $net]
    lappend track_vias($row,$net) $x
}
dict for {name loc} $device_x {
    lassign $loc x row
    lassign $nets($name) gate source drain
    track_via $row $source [expr {$x - $strip_dx}]
    track_via $row $drain [expr {$x + $strip_dx}]
}
foreach x [list [expr {-$strip_dx}] $strip_dx [expr {-3 * $pitch + $strip_dx}] [expr {3 * $pitch - $strip_dx}]] {
    track_via 1 VSS $x
}

# Dummies: gate, source and drain tied together (shorted devices); the end dummies' outer strips reach
# the tap ring, the middle dummy of row 1 its VSS track.
foreach row {0 1 2} {
    foreach col $row_cols($row) {
        lassign $col slot name
        if {$name ne "dum"} continue
        set x [expr {$slot * $pitch}]
        if {$orient($row) eq "v"} {
            rect m1 [expr {$x - $strip_m1}] [expr {$pad_y($row) - 0.115}] [expr {$x + $strip_m1}] [expr {$diff_y($row) - $pair_w / 2.0 + 0.145}]
        } else {
            rect m1 [expr {$x - $strip_m1}] [expr {$diff_y($row) + $pair_w / 2.0 - 0.145}] [expr {$x + $strip_m1}] [expr {$pad_y($row) + 0.115}]
        }
    }
}

# m3 verticals. S/D nets, on a 0.74 um slot grid centred on the array, join their tracks and reach the
# top edge; gate nets drop from the channels to the gate buses below the array, in pairs mirrored about x = 0.
set slot_pitch 0.74
proc slot_x {i} { global slot_pitch; return [expr {$i * $slot_pitch}] }
set sd_slots {-12 TA1 12 TB1 -3 TA2 3 TB2 -10 TA3 10 TB3 -1 DN 1 DP}

# ---- Gates -----------------------------------------------------------------------------------
# Pad spans of a device's gate contact, and m1 joining gate pads.
proc pad_lo {slot} { global pitch gate_half; return [expr {$slot * $pitch - $gate_half}] }
proc pad_hi {slot} { global pitch gate_half; return [expr {$slot * $pitch + $gate_half}] }
proc pad_bar {row lo hi} {
    global pad_y
    rect m1 $lo [expr {$pad_y($row) - 0.115}] $hi [expr {$pad_y($row) + 0.115}]
}
# Channel 1: X1 on row 0's inner pads (-0.5, 0.5) and row 1's inner pads (-1, 1), on m1: a bar along
# row 0's pads and a riser at each side where the two rows' pads overlap in x. Row 1's middle dummy
# pad stays clear under the bar.
pad_bar 0 [pad_lo -0.5] [pad_hi 0.5]
foreach sign {-1 1} {
    set lo [expr {$sign > 0 ? [pad_lo 1] : [pad_lo -0.5]}]
    set hi [expr {$sign > 0 ? [pad_hi 0.5] : [pad_hi -1]}]
    if {$hi - $lo < 0.3} { error "pair_l $pair_l: X1's pads in rows 0 and 1 overlap by less than 0.3 um" }
    rect m1 $lo [expr {$pad_y(1) - 0.115}] $hi [expr {$pad_y(0) + 0.115}]
}
# Outside X1's risers, where row 0's XP pads face row 1's X1 and X2 pads, a VSS shield (m1 over li) runs
# between the two pad rows out to row 0's end dummy pads; channel 2 has one pad row and needs none.
set shield_y(ch1) [expr {($pad_y(0) + $pad_y(1)) / 2.0}]
foreach sign {-1 1} {
    set inner [expr {$sign * ([pad_hi 0.5] + 0.35)}]
    set outer [expr {$sign * ([pad_lo 2.5] + 0.5)}]
    rect m1 [expr {min($inner, $outer)}] [expr {$shield_y(ch1) - 0.115}] [expr {max($inner, $outer)}] [expr {$shield_y(ch1) + 0.115}]
    rect li [expr {min($inner, $outer)}] [expr {$shield_y(ch1) - 0.115}] [expr {max($inner, $outer)}] [expr {$shield_y(ch1) + 0.115}]
    for {set cx [expr {min($inner, $outer) + 0.3}]} {$cx < max($inner, $outer) - 0.3} {set cx [expr {$cx + 2.0}]} {
        via mcon $cx $shield_y(ch1)
    }
    rect m1 [expr {min($outer, $outer - $sign * 0.4)}] [expr {$shield_y(ch1) - 0.115}] [expr {max($outer, $outer - $sign * 0.4)}] $pad_y(0)
}
# Channel 2: X2 on row 2's inner pads on an m1 bar; XN's outer pads reach the bus by their own drops.
pad_bar 2 [pad_lo -0.5] [pad_hi 0.5]

# Gate buses on m2 below the array in mirror-symmetric order, XP X1 X2 XN from the top, between two VSS
# shields and all of one length: XP-X1 and XN-X2 run side by side alike, XP-X2 and XN-X1 only past a line.
set shield_y(top) [expr {$pad_y(2) - 0.8}]
set bus_y(XP) [expr {$shield_y(top) - 0.6}]
set bus_y(X1) [expr {$bus_y(XP) - 0.6}]
set bus_y(X2) [expr {$bus_y(X1) - 0.6}]
set bus_y(XN) [expr {$bus_y(X2) - 0.6}]
set shield_y(bot) [expr {$bus_y(XN) - 0.6}]
set bus_xs {}
# A gate drop: via1 onto the gate's m1 at (x + via1_dx, y), m2 stub, via2 at x, m3 down to the net's bus
# line. Landing on a single gate pad (column col), the via1's pad must stay on it.
proc gate_drop {net x y via1_dx {col ""}} {
    global bus_y bus_xs pair_l
    set via_x [expr {$x + $via1_dx}]
    if {$col ne "" && ($via_x - 0.16 < [pad_lo $col] || $via_x + 0.16 > [pad_hi $col])} {
        error "pair_l $pair_l: $net's via1 at $via_x falls off its gate pad"
    }
    via via1 $via_x $y x
    m2_link $x $via_x $y
    via via2 $x $y
    m3_link $x $y $x $bus_y($net)
    via via2 $x $bus_y($net)
    lappend bus_xs $x
}
# XP from row 0's outer pads out to 3 p, down row 1's end dummies (not beside a pair's gate); X1 from its
# bar, down the gap between row 1's pads at 0.5 p; X2 from row 1's outer pads at 2 p + 3 um and from its
# bar in channel 2 at 0.5 p + 3 um; XN from row 2's outer pads at 1.5 p - 3 um.
foreach sign {-1 1} {
    gate_drop XP [expr {3 * $pitch * $sign}] $pad_y(0) [expr {(-1.5 * $pitch + 0.45) * $sign}] [expr {1.5 * $sign}]
    gate_drop X1 [expr {0.5 * $pitch * $sign}] $pad_y(0) [expr {0.45 * $sign}]
    gate_drop X2 [expr {(2 * $pitch + 3.0) * $sign}] $pad_y(1) [expr {-0.45 * $sign}] [expr {2 * $sign}]
    gate_drop X2 [expr {(0.5 * $pitch + 3.0) * $sign}] $pad_y(2) [expr {-0.45 * $sign}]
    gate_drop XN [expr {(1.5 * $pitch - 3.0) * $sign}] $pad_y(2) [expr {0.45 * $sign}] [expr {1.5 * $sign}]
}

# ---- Tap ring centre lines: 0.4 um from the diffusion, 0.6 um from the resistor heads and strips -------
set res_pitch 3.33
set ring_x [expr {max(3 * $pitch + $diff_half_x + 0.4, 6.5*$res_pitch + 0.345 + 0.6) + 0.205}]
set ring_top [expr {$diff_y(0) + $pair_w / 2.0 + 0.4 + 0.205}]
set ring_mid [expr {$shield_y(bot) - 0.6}]
if {$ring_mid > $diff_y(2) - $pair_w / 2.0 - 0.4 - 0.205} { error "ring_mid too close to row 2" }

# Transistor end dummies to the ring: their outer strips.
foreach row {0 1 2} {
    foreach col [list [lindex $row_cols($row) 0] [lindex $row_cols($row) end]] {
        set slot [lindex $col 0]
        set sign [expr {$slot > 0 ? 1 : -1}]
        set x [expr {$slot * $pitch + $sign * $strip_m1}]
        set edge [expr {$sign * ($ring_x - 0.165)}]
        rect m1 [expr {min($x, $edge)}] [expr {$diff_y($row) - $pair_w / 2.0}] [expr {max($x, $edge)}] [expr {$diff_y($row) + $pair_w / 2.0}]
    }
}

# ---- Averaging string ------------------------------------------------------------------------
# 14 strips at 3.33 um pitch (2.85 um wide), heads at top and bottom: index -1 and 12 dummies, 0-11 as in the map.
set res_sets {R1 {2 3 6 11} R2 {1 4 7 10} R3 {0 5 8 9}}
dict for {r strips} $res_sets {
    set sum 0.0
    foreach j $strips { set sum [expr {$sum + $j - 5.5}] }
    if {abs($sum) > 1e-9} { error "$r: strips $strips off the middle" }
}
set res_y [expr {$ring_mid - 0.205 - 0.6 - $res_half}]
set ring_bot [expr {$res_y - $res_half - 0.6 - 0.205}]
proc res_x {j} { global res_pitch; return [expr {($j - 5.5) * $res_pitch}] }
for {set j -1} {$j <= 12} {incr j} { place $rseg [res_x $j] $res_y }
# Head m1 spans: 2.105 um from the ends of each strip.
set head_top_hi [expr {$res_y + $res_half - 0.03}]
set head_top_lo [expr {$head_top_hi - 2.105}]
set head_bot_lo [expr {$res_y - $res_half + 0.03}]
set head_bot_hi [expr {$head_bot_lo + 2.105}]
proc res_link {j1 j2 y1 y2} {
    rect m1 [expr {[res_x $j1] - 0.295}] $y1 [expr {[res_x $j2] + 0.295}] $y2
}
# m2 link between two heads across other strips.
proc res_bridge {j1 j2 y} {
    m2_link [res_x $j1] [res_x $j2] $y
    via via1 [res_x $j1] $y
    via via1 [res_x $j2] $y
}
# Neighbours join on m1, across other strips on m2, in rows 0.6 um apart within the heads. Every link and
# tap has its mirror image (strip j to 11 - j, R1 to R3, XP to XN, X1 to X2) in the same row, except the
# internal top links of R1 (3-6) and R3 (5-8), which overlap and take two rows.
res_link 2 3 $head_bot_lo $head_bot_hi
res_link 8 9 $head_bot_lo $head_bot_hi
res_link 1 2 $head_top_lo $head_top_hi                  ;# X1
res_link 9 10 $head_top_lo $head_top_hi                 ;# X2
set bot_a [expr {$head_bot_lo + 0.35}]
set bot_b [expr {$bot_a + 0.6}]
res_bridge 6 11 $bot_a
res_bridge 0 5 $bot_a
res_bridge 1 4 $bot_b
res_bridge 7 10 $bot_b
set top_a [expr {$head_top_hi - 0.35}]
set top_b [expr {$top_a - 0.6}]
set top_c [expr {$top_b - 0.6}]
res_bridge 4 7 $top_a
res_bridge 3 6 $top_b
res_bridge 5 8 $top_c

# Dummy strips: both heads to the ring.
foreach j {-1 12} sign {-1 1} {
    set x [res_x $j]
    set edge [expr {$sign * ($ring_x - 0.165)}]
    rect m1 [expr {min($x - 0.295*$sign, $edge)}] $head_top_lo [expr {max($x - 0.295*$sign, $edge)}] $head_top_hi
    rect m1 [expr {min($x - 0.295*$sign, $edge)}] $head_bot_lo [expr {max($x - 0.295*$sign, $edge)}] $head_bot_hi
}

# Taps: m3 from each bus line down to its head, via2 0.45 um beside a via1 on the head: XP and XN on the
# outer strips 11 and 0, X1 and X2 on the strips 2 and 9 of their neighbour links.
proc res_tap {net j y dx} {
    global bus_y bus_xs
    set x [expr {[res_x $j] + $dx}]
    via via1 [res_x $j] $y
    m2_link [res_x $j] $x $y
    via via2 $x $y
    m3_link $x $y $x $bus_y($net)
    via via2 $x $bus_y($net)
    lappend bus_xs $x
    return $x
}
set xp_tap [res_tap XP 11 $top_a 0.45]
set xn_tap [res_tap XN 0 $top_a -0.45]
res_tap X1 2 $top_a 0.45
res_tap X2 9 $top_a -0.45

# Bus lines: m2, all four over the span of the widest drops; the shields from ring to ring, on its m1.
set bus_half [tcl::mathfunc::max {*}[lmap x $bus_xs {expr {abs($x)}}]]
foreach net {XP X1 X2 XN} {
    m2_link -$bus_half $bus_half $bus_y($net)
}
foreach side {top bot} {
    m2_link -$ring_x $ring_x $shield_y($side)
    via via1 -$ring_x $shield_y($side)
    via via1 $ring_x $shield_y($side)
}

# ---- Tap ring (VSS): a figure of eight around the array and the resistors, a bar between rows 1 and 2 -----
tap_bar p [expr {-$ring_x - 0.205}] $ring_top [expr {$ring_x + 0.205}] $ring_top
tap_bar p [expr {-$ring_x - 0.205}] $ring_mid [expr {$ring_x + 0.205}] $ring_mid
tap_bar p [expr {-$ring_x - 0.205}] $tap_y(mid) [expr {$ring_x + 0.205}] $tap_y(mid)
tap_bar p [expr {-$ring_x - 0.205}] $ring_bot [expr {$ring_x + 0.205}] $ring_bot
tap_bar p -$ring_x [expr {$ring_bot - 0.205}] -$ring_x [expr {$ring_top + 0.205}]
tap_bar p $ring_x [expr {$ring_bot - 0.205}] $ring_x [expr {$ring_top + 0.205}]

# ---- S/D m3 verticals to the top edge ----------------------------------------------------------
set cell_top [expr {$ring_top + 0.205}]
foreach {i net} $sd_slots {
    set x [slot_x $i]
    set ys {}
    foreach row {0 1 2} {
        if {[lsearch $row_tracks($row) $net] < 0} continue
        if {[info exists track_vias($row,$net)]} {
            foreach vx $track_vias($row,$net) {
                if {abs($vx - $x) < 0.3} { error "$net via2 at $x lands on a via1 at $vx in row $row" }
            }
        }
        lappend ys [track_y $row $net]
        via via2 $x [track_y $row $net]
    }
    rect m3 [expr {$x - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] [expr {$x + 0.19}] $cell_top
    box values [um [expr {$x - 0.19}]] [um [expr {$cell_top - 0.38}]] [um [expr {$x + 0.19}]] [um $cell_top]
    port_label $net metal3
}
# XP and XN labels on their tap verticals between the ring and the bus.
foreach net {XP XN} x [list $xp_tap $xn_tap] {
    box values [um [expr {$x - 0.19}]] [um [expr {$ring_mid + 0.05}]] [um [expr {$x + 0.19}]] [um [expr {$ring_mid + 0.43}]]
    port_label $net metal3
}
box values [um -$ring_x] [um [expr {$ring_top - 0.165}]] [um [expr {-$ring_x + 0.33}]] [um [expr {$ring_top + 0.165}]]
port_label VSS metal1

write_cell stailgm_eltp $out_dir
quit -noprompt
