# stailgm_steer: the Y side drawn in Magic (quad, its tail and replica, six tail sinks and the NBIAS diode as
# unit fingers with dummies, n-well and substrate taps) from the kit's device generators.
# Writes build/layout/stailgm_steer.gds and .mag views.

# ---- Sizes: xschem/stailgm_steer.sch gives its devices and its dummies the same ------------------------------
# Tail sinks MSA1-3, MSB1-3 and the NBIAS diode MND: nfet_01v8 fingers of sink_w x sink_l.
set sink_w 2.5
set sink_l 4.0
set sink_nf 28
set diode_nf 58
set sink_rows 7
# Substrate tap bars across the array in these gaps between rows (gap g under row g), symmetric about the
# middle, so that every n-diffusion is within 15 um of a p-tap (LU.2).
set sink_tap_gaps {2 5}
# Quad halves M5A-C, M6A-C and replica halves MRA, MRB: pfet_01v8_lvt fingers of quad_w x quad_l.
set quad_w 3.75
set quad_l 4.0
set quad_nf 4
set replica_nf 8
set quad_rows 2
# Quad tail MT and its replica MPN: pfet_01v8 fingers of tail_w x tail_l on one gate line.
set tail_w 7.0
set tail_l 2.0
set tail_nf 12
set tail_replica_nf 8
set tail_rows 1
# Dummy fingers at each end of every row (schematic: MDS, MDQ, MDR, MDT, each 2 x end_dummies x rows fingers).
set end_dummies 1

# Arrangement (computed below from the sizes; the log prints each row's map and the centroid and rms spread of
# every device, and the script stops if a centroid is off). Every device is a set of unit fingers, S left, D
# right, gate contact on top; an m2 channel under each row carries the row's source and drain nets, one over
# it its gate nets; m3 verticals join the rows and reach the ports. Each row is mirror-symmetric about its
# group's centre and rows r and rows-1-r hold the same counts, so every device's centroid sits on its group's
# centre in x and y; an odd count puts one finger at the centre of the middle row. d is a dummy.
# - Sinks and MND (A1-A3 MSA1-3, B1-B3 MSB1-3, D MND), 7 rows of 32 (the middle row 34, a pitch over at each
#   end) with substrate tap bars under rows 2 and 5; right half of each row from the centre out (the left mirrors it):
#     row 6   B1 A2 B2 D  A3 B3 D  A1 B1 A2 B2 D  A3 B3 D  A1 d
#     row 5   A2 B2 A3 D  B3 D  A1 B1 A2 B2 A3 D  B3 D  A1 B1 d
#     row 4   B2 A3 B3 D  D  A1 B1 A2 B2 A3 B3 D  D  A1 B1 A2 d
#     row 3   A3 B3 D  D  A1 B1 A2 B2 A3 B3 D  D  A1 B1 A2 B2 D  d
#     row 2   B3 D  A1 D  B1 A2 B2 A3 B3 D  A1 D  B1 A2 B2 A3 d
#     row 1   D  A1 B1 D  A2 B2 A3 B3 D  A1 B1 D  A2 B2 A3 B3 d
#     row 0   A1 B1 A2 D  B2 A3 B3 D  A1 B1 A2 D  B2 A3 B3 D  d
#   A half row is two periods of eight: the seven devices in a cycle turned one device a row, and MND's second
#   finger on the period's fourth place (cycle_fixed's choice); the middle row's two more MND fingers at its
#   outer ends. Each sink takes every place of the cycle once: all seven centroids at the array centre, rms
#   spreads in x 45.3 um for every sink and 45.1 for MND, in y 15.1 (MND 14.8). A linear gradient moves IT and
#   2 IP/3 alike; a quadratic one moves the six sinks alike and MND within 0.5% of them in rms.
# - Quad (2 rows of 12) and beside it, in a well of its own, the replica (2 rows of 8):
#     quad row 1   d 5A 6A 5B 6B 5C 6C | 6C 5C 6B 5B 6A 5A d      replica row 1   d RA RB RA RB | RB RA RB RA d
#     quad row 0   d 6C 5C 6B 5B 6A 5A | 5A 6A 5B 6B 5C 6C d      replica row 0   d RB RA RB RA | RA RB RA RB d
#   (5A-5C M5A-C, 6A-6C M6A-C, RA MRA, RB MRB.) Every half at its group's centre; row 1 reversed, so cell B's
#   side (M5A-C, rms x 22.8, 17.8, 19.6 um) and cell A's side (M6A-C, 19.6, 17.8, 22.8) have equal first and
#   second moments: a linear or quadratic gradient along the rows leaves the two cells' tails equal. MRA and
#   MRB take every place of the replica's rows once (rms x 13.4 um each).
# - Tail: d P T T T P T P T T P | P T T P T P T T T P d (T MT, P MPN): MPN at +-0.5, 3.5, 5.5 and 9.5 pitches,
#   where its mean square offset equals MT's, so both centroids sit at the row centre and both rms spreads are 22.2 um.
# - Asleep resets MQSH (QS) and MQRH (QSR) in the substrate right of the replica's well.
# LVS (signoff): netgen matches 23 devices, the unit fingers merged into the schematic's (6 sinks, MND, 6 quad
# halves, 2 replica halves, MT, MPN, the two resets and the four dummy sets of 24 fingers), and 13 ports.

set out_dir build/layout
file mkdir $out_dir

# Drawing procedures shared with the other layout scripts; ports in the schematic's order.
source layout/magic_lib.tcl
set ports {YP YN TA1 TA2 TA3 TB1 TB2 TB3 NBIAS PBIAS VDDA VSS SLEEP}

# Per-row finger counts of a device of n fingers over rows: mirror pairs within a row, rows r and
# rows-1-r alike, an odd finger at the centre of the middle row; the least filled row takes the next pair.
proc row_counts {n rows} {
    set count $n
    set counts [lrepeat $rows 0]
    set mid [expr {$rows % 2 ? $rows / 2 : -1}]
    if {$n % 2} {
        if {$mid < 0} { error "$n fingers: an odd count needs an odd number of rows" }
        lset counts $mid 1
        incr n -1
    }
    while {$n > 0} {
        set best -1
        for {set r 0} {$r <= ($rows - 1) / 2} {incr r} {
            set need [expr {$r == $mid ? 2 : 4}]
            if {$need > $n} continue
            if {$best < 0 || [lindex $counts $r] < [lindex $counts $best]} { set best $r }
        }
        if {$best < 0} { error "$count fingers over $rows rows: a symmetric count is a multiple of 4 (2 more with an odd number of rows, 1 more at the centre); change the count or the rows" }
        set mirror [expr {$rows - 1 - $best}]
        lset counts $best [expr {[lindex $counts $best] + 2}]
        if {$mirror != $best} { lset counts $mirror [expr {[lindex $counts $mirror] + 2}] }
        incr n [expr {$best == $mid ? -2 : -4}]
    }
    return $counts
}
# All k-element subsets of a list.
proc combinations {items k} {
    if {$k == 0} { return [list {}] }
    set out {}
    for {set i 0} {$i <= [llength $items] - $k} {incr i} {
        foreach rest [combinations [lrange $items [expr {$i + 1}] end] [expr {$k - 1}]] {
            lappend out [concat [lindex $items $i] $rest]
        }
    }
    return $out
}
# Indices of h of the slot offsets xs whose mean square is nearest that of all of them, the widest spaced
# among equals.
proc equal_moment_slots {xs h} {
    set n [llength $xs]
    if {$n > 16} { error "$n slots in a half row: too many for the moment search" }
    set all 0.0
    foreach x $xs { set all [expr {$all + $x * $x}] }
    set target [expr {$all / $n}]
    set best {}; set best_err 1e9; set best_gap -1
    foreach combo [combinations [lsearch -all $xs *] $h] {
        set sum 0.0
        foreach i $combo { set sum [expr {$sum + [lindex $xs $i] ** 2}] }
        set err [expr {abs($sum / $h - $target)}]
        set gap 1e9
        foreach a [lrange $combo 0 end-1] b [lrange $combo 1 end] { set gap [expr {min($gap, $b - $a)}] }
        if {$err < $best_err - 1e-9 || (abs($err - $best_err) < 1e-9 && $gap > $best_gap)} {
            set best $combo; set best_err $err; set best_gap $gap
        }
    }
    return $best
}
# The right half of a row in a group with a row for each device: periods of a cycle that holds each device
# once and turns one device a row, so over the rows each device takes every place of the cycle once (equal
# first and second moments). The half row has u periods, u the least half-row count; a device of m times u
# fingers puts its m - 1 further ones a period on the places that fixed gives (place -> device); fingers past
# whole periods sit at the row's outer end. Empty if the row's counts do not fit the cycle.
proc cycle_half_row {devices hs row fixed} {
    set ndev [llength $devices]
    set u [tcl::mathfunc::min {*}$hs]
    if {$u < 1} { return {} }
    set start [expr {($ndev - $row % $ndev) % $ndev}]
    set order [concat [lrange $devices $start end] [lrange $devices 0 [expr {$start - 1}]]]
    set places {}
    foreach name $devices h $hs { set places [concat $places [lrepeat [expr {$h / $u}] {}]] }
    dict for {place name} $fixed {
        if {$place >= [llength $places]} { return {} }
        lset places $place $name
    }
    foreach name $devices h $hs {
        if {[llength [lsearch -all -exact $places $name]] != $h / $u - 1} { return {} }
    }
    foreach i [lsearch -all -exact $places {}] name $order { lset places $i $name }
    set right [concat {*}[lrepeat $u $places]]
    foreach name $devices h $hs { set right [concat $right [lrepeat [expr {$h - $h / $u * $u}] $name]] }
    return $right
}
# One row of a group, left to right: dummies, the left half (mirror of the right), the centre finger if
# any, the right half, dummies. With a row for each device the half row is cycle_half_row's where the counts
# fit it; otherwise each device's k-th of h fingers wants slot (k + 1/2) S / h, ties going round the devices (one
# device further each row when the group has a row for each device), and with fewer rows every other half row
# is reversed (slot k of one row pairs with slot S + 1 - k of the next).
proc row_slots {devices counts_of row end rows {fixed {}}} {
    set centre {}
    set hs {}
    foreach name $devices {
        set c [lindex [dict get $counts_of $name] $row]
        if {$c % 2} { lappend centre $name }
        lappend hs [expr {$c / 2}]
    }
    if {[llength $centre] > 1} { error "row $row: more than one device wants the centre ($centre)" }
    set ndev [llength $devices]
    set side [tcl::mathop::+ {*}$hs]
    set right {}
    if {$rows >= $ndev} { set right [cycle_half_row $devices $hs $row $fixed] }
    if {[llength $right] == 0} {
        set turn [expr {$rows >= $ndev ? $row : 0}]
        set keyed {}
        foreach name $devices h $hs index [lsearch -all $devices *] {
            for {set k 0} {$k < $h} {incr k} {
                lappend keyed [list [expr {($k + 0.5) * $side / double($h) + 1e-3 * (($index + $turn) % $ndev)}] $name]
            }
        }
        set right [lmap e [lsort -real -index 0 $keyed] {lindex $e 1}]
        if {$rows < $ndev && $row % 2} { set right [lreverse $right] }
        # Two devices of unequal counts (MT and MPN): the smaller one's slots chosen so that both have the same
        # second moment about the centre, so a quadratic gradient too moves them alike; the most spread such set.
        if {$ndev == 2 && [llength $centre] == 0} {
            lassign $devices big small
            if {[llength [lsearch -all $right $small]] > [llength [lsearch -all $right $big]]} { lassign $devices small big }
            set h [llength [lsearch -all $right $small]]
            if {$h < $side - $h} {
                set xs {}
                for {set i 0} {$i < $side} {incr i} { lappend xs [expr {$i + 0.5}] }
                set right [lrepeat $side $big]
                foreach i [equal_moment_slots $xs $h] { lset right $i $small }
            }
        }
    }
    return [concat [lrepeat $end dum] [lreverse $right] $centre $right [lrepeat $end dum]]
}
# Mean square x offset (slot pitches) of each device's fingers over a group's rows, and their spread
# (max - min) / max.
proc moment_spread {devices counts_of end rows fixed} {
    foreach name $devices { set sum($name) 0.0; set n($name) 0 }
    for {set r 0} {$r < $rows} {incr r} {
        set slots [row_slots $devices $counts_of $r $end $rows $fixed]
        foreach name $slots i [lsearch -all $slots *] {
            if {$name eq "dum"} continue
            set sum($name) [expr {$sum($name) + ($i - ([llength $slots] - 1) / 2.0) ** 2}]
            incr n($name)
        }
    }
    set ms [lmap name $devices {expr {$sum($name) / $n($name)}}]
    return [expr {([tcl::mathfunc::max {*}$ms] - [tcl::mathfunc::min {*}$ms]) / [tcl::mathfunc::max {*}$ms]}]
}
# The fixed places of a group's cycle (cycle_half_row): m - 1 places of the period for each device of m times the
# least count (MND's second finger among the sinks' one each), those that bring the devices' mean square offsets
# closest together over all rows.
proc cycle_fixed {devices counts_of end rows} {
    if {$rows < [llength $devices]} { return {} }
    set hs [lmap name $devices {expr {[lindex [dict get $counts_of $name] 0] / 2}}]
    set u [tcl::mathfunc::min {*}$hs]
    set owners {}
    set period 0
    foreach name $devices h $hs {
        set owners [concat $owners [lrepeat [expr {$h / $u - 1}] $name]]
        incr period [expr {$h / $u}]
    }
    if {[llength $owners] == 0} { return {} }
    set best {}; set best_spread 1e9
    foreach combo [combinations [lsearch -all [lrepeat $period 0] *] [llength $owners]] {
        set fixed {}
        foreach place $combo name $owners { dict set fixed $place $name }
        set spread [moment_spread $devices $counts_of $end $rows $fixed]
        if {$spread < $best_spread - 1e-9} { set best $fixed; set best_spread $spread }
    }
    return $best
}

snap internal

# ---- Device nets {gate source drain}, groups and blocks ---------------------------------------------------
foreach k {1 2 3} abc {A B C} {
    set nets(MSA$k) [list NBIAS VSS TA$k]
    set nets(MSB$k) [list NBIAS VSS TB$k]
    set nets(M5$abc) [list YP QS TB$k]
    set nets(M6$abc) [list YN QS TA$k]
}
set nets(MND) {NBIAS VSS NBIAS}
set nets(MRA) {YP QSR NBIAS}
set nets(MRB) {YN QSR NBIAS}
set nets(MT) {PBIAS VDDA QS}
set nets(MPN) {PBIAS VDDA QSR}
# Groups: devices, fingers each, dummy net (gate, source, drain and body), block.
set groups {
    sink    {MSA1 MSB1 MSA2 MSB2 MSA3 MSB3 MND} VSS  sink
    quad    {M5A M6A M5B M6B M5C M6C}          QS   quad
    replica {MRA MRB}                          QSR  quad
    tail    {MT MPN}                           VDDA tail
}
foreach name {MSA1 MSB1 MSA2 MSB2 MSA3 MSB3} { set fingers($name) $sink_nf }
set fingers(MND) $diode_nf
foreach name {M5A M6A M5B M6B M5C M6C} { set fingers($name) $quad_nf }
foreach name {MRA MRB} { set fingers($name) $replica_nf }
set fingers(MT) $tail_nf
set fingers(MPN) $tail_replica_nf
set block_rows(sink) $sink_rows
set block_rows(quad) $quad_rows
set block_rows(tail) $tail_rows

# Unit cells from the kit's generators (S left, D right, gate contact on top) and their geometry.
set gen(sink) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $sink_w l $sink_l nf 1 m 1 guard 0 topc 1 botc 0]
set gen(quad) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $quad_w l $quad_l nf 1 m 1 guard 0 topc 1 botc 0]
set gen(tail) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $tail_w l $tail_l nf 1 m 1 guard 0 topc 1 botc 0]
set len(sink) $sink_l
set len(quad) $quad_l
set len(tail) $tail_l
foreach block {sink quad tail} {
    set l $len($block)
    if {$l < 0.5} { error "$block: L $l leaves no room for a gate riser on the gate contact" }
    lassign [layer_bbox $gen($block) ndiff,ndiffc,nmos,pdiff,pdiffc,pmos,pmoslvt] dx1 dlo($block) dx2 dhi($block)
    lassign [layer_bbox $gen($block) polycont] px1 padlo($block) px2 padhi($block)
    if {abs($dx2 - ($l / 2.0 + 0.29)) > 0.003 || abs($px2 - ($l / 2.0 - 0.08)) > 0.003} {
        error "$block generator: diffusion to $dx2, gate contact to $px2 um; expected [expr {$l / 2.0 + 0.29}], [expr {$l / 2.0 - 0.08}]"
    }
    set pitch($block) [expr {$l + 0.85}]          ;# 0.27 um diffusion spacing
    set strip_dx($block) [expr {$l / 2.0 + 0.145}] ;# S/D contact strip centre from the gate centre
    set gate_dx($block) [expr {-($l / 2.0 - 0.3)}] ;# gate riser and its via1, off the gate centre
}

cellname create stailgm_steer
load stailgm_steer
snap internal

# ---- Rows of each group ---------------------------------------------------------------------------------
set group_names {}
foreach {group devices dummy block} $groups {
    lappend group_names $group
    set group_devices($group) $devices
    set group_dummy($group) $dummy
    set group_block($group) $block
    set counts_of [dict create]
    foreach name $devices { dict set counts_of $name [row_counts $fingers($name) $block_rows($block)] }
    set fixed [cycle_fixed $devices $counts_of $end_dummies $block_rows($block)]
    if {[dict size $fixed]} { puts "$group: fixed places of the cycle $fixed" }
    set width 0
    for {set r 0} {$r < $block_rows($block)} {incr r} {
        set row_map($group,$r) [row_slots $devices $counts_of $r $end_dummies $block_rows($block) $fixed]
        set width [expr {max($width, [llength $row_map($group,$r)])}]
    }
    # diffusion half extent of the widest row
    set half_extent($group) [expr {($width - 1) / 2.0 * $pitch($block) + $len($block) / 2.0 + 0.29}]
}
# Group centres: the sinks and the tail on x = 0; the quad and the replica side by side about x = 0, their
# wells 1.4 um apart (n-well spacing 1.27 um), each well 0.99 um past its diffusion (tap ring and enclosure).
set well_margin 0.99
set span [expr {2 * $half_extent(quad) + 2 * $well_margin + 1.4 + 2 * $half_extent(replica)}]
set centre(sink) 0.0
set centre(tail) 0.0
set centre(quad) [expr {-$span / 2.0 + $half_extent(quad)}]
set centre(replica) [expr {$span / 2.0 - $half_extent(replica)}]

# Track lists of a block: its source and drain nets under each row, its gate nets over it (union of its rows,
# so every row of a block has the same height and the rows sit at even pitch).
foreach block {sink quad tail} {
    set sd_nets($block) {}
    set gate_nets($block) {}
}
foreach group $group_names {
    set block $group_block($group)
    foreach name $group_devices($group) {
        lassign $nets($name) g s d
        foreach net [list $s $d] { if {$net ni $sd_nets($block)} { lappend sd_nets($block) $net } }
        if {$g ni $gate_nets($block)} { lappend gate_nets($block) $g }
    }
    if {$group_dummy($group) ni $sd_nets($block)} { lappend sd_nets($block) $group_dummy($group) }
}
set track_pitch 0.46
set tap_gaps(sink) $sink_tap_gaps
set tap_gaps(quad) {}
set tap_gaps(tail) {}
foreach g $sink_tap_gaps {
    if {$g < 1 || $g >= $sink_rows || [expr {$sink_rows - $g}] ni $sink_tap_gaps} { error "sink_tap_gaps $sink_tap_gaps: not symmetric gaps between rows" }
}
# Row y (cell origin) of a block's rows from a floor: the lowest via pad's lower edge. Returns the top of the
# highest gate via pad. Track j of a channel: j = 0 nearest the diffusion. A tap gap gets a substrate bar.
proc stack_rows {block floor} {
    global block_rows sd_nets gate_nets dlo padhi track_pitch row_y track_y tap_gaps gap_bars
    set nsd [llength $sd_nets($block)]
    set ng [llength $gate_nets($block)]
    for {set r 0} {$r < $block_rows($block)} {incr r} {
        if {$r in $tap_gaps($block)} {
            set bar [expr {$floor - 0.25 + 0.2 + 0.165}]
            lappend gap_bars $bar
            set floor [expr {$bar + 0.165 + 0.2}]
        }
        set y0 [expr {$floor + 0.16 - $dlo($block) + 0.35 + ($nsd - 1) * $track_pitch}]
        set row_y($block,$r) $y0
        foreach net $sd_nets($block) j [lsearch -all $sd_nets($block) *] {
            set track_y($block,$r,sd,$net) [expr {$y0 + $dlo($block) - 0.35 - $j * $track_pitch}]
        }
        foreach net $gate_nets($block) j [lsearch -all $gate_nets($block) *] {
            set track_y($block,$r,g,$net) [expr {$y0 + $padhi($block) + 0.03 + 0.35 + $j * $track_pitch}]
        }
        set top [expr {$y0 + $padhi($block) + 0.03 + 0.35 + ($ng - 1) * $track_pitch + 0.16}]
        set floor [expr {$top + 0.25}]
    }
    return $top
}

# ---- Vertical floorplan: substrate ring bar, sinks, bar, quad and replica wells, tail well, bar --------------
set bar_bot 0.0
set gap_bars {}
set sink_top [stack_rows sink [expr {$bar_bot + 0.165 + 0.2}]]
set bar_mid [expr {$sink_top + 0.2 + 0.165}]
set quad_well_lo [expr {$bar_mid + 0.205 + 0.6}]
set quad_ring_lo [expr {$quad_well_lo + 0.18 + 0.205}]
set quad_top [stack_rows quad [expr {$quad_ring_lo + 0.165 + 0.2}]]
set quad_ring_hi [expr {$quad_top + 0.2 + 0.165}]
set quad_well_hi [expr {$quad_ring_hi + 0.205 + 0.18}]
set tail_well_lo [expr {$quad_well_hi + 1.5}]
set tail_ring_lo [expr {$tail_well_lo + 0.18 + 0.205}]
set tail_top [stack_rows tail [expr {$tail_ring_lo + 0.165 + 0.2}]]
set tail_ring_hi [expr {$tail_top + 0.2 + 0.165}]
set tail_well_hi [expr {$tail_ring_hi + 0.205 + 0.18}]
set bar_top [expr {$tail_well_hi + 0.6 + 0.205}]
set cell_lo [expr {$bar_bot - 0.205}]
set cell_hi [expr {$bar_top + 0.205}]

# ---- Devices, strips and risers -------------------------------------------------------------------------
# Via1 drops on each track (track_drop, track_drops: no via2 may land near one) and via2 landings (track_lands).
# An S/D strip's m1 taken down to its net's track.
proc strip_down {block row net x} {
    global row_y dlo track_y
    set id $block,$row,sd,$net
    rect m1 [expr {$x - 0.115}] [expr {$track_y($id) - 0.16}] [expr {$x + 0.115}] [expr {$row_y($block,$row) + $dlo($block) + 0.1}]
    track_drop $id $x
}
set device_xy [dict create]
foreach group $group_names {
    set block $group_block($group)
    set p $pitch($block)
    set sdx $strip_dx($block)
    for {set r 0} {$r < $block_rows($block)} {incr r} {
        set slots $row_map($group,$r)
        set y0 $row_y($block,$r)
        puts "map $group row $r: [lmap s $slots {string map {MSA A MSB B MND D M5 5 M6 6 MR R MPN P MT T dum d} $s}]"
        foreach name $slots i [lsearch -all $slots *] {
            set x [expr {$centre($group) + ($i - ([llength $slots] - 1) / 2.0) * $p}]
            place $gen($block) $x $y0
            if {$name eq "dum"} {
                # gate, source and drain tied together on the group's dummy net
                set net $group_dummy($group)
                rect m1 [expr {$x - $len($block) / 2.0 - 0.26}] [expr {$y0 + $dhi($block) - 0.145}] \
                    [expr {$x + $len($block) / 2.0 + 0.26}] [expr {$y0 + $padhi($block) + 0.03}]
                strip_down $block $r $net [expr {$x - $sdx}]
                strip_down $block $r $net [expr {$x + $sdx}]
                continue
            }
            lassign $nets($name) gate source drain
            strip_down $block $r $source [expr {$x - $sdx}]
            strip_down $block $r $drain [expr {$x + $sdx}]
            set gx [expr {$x + $gate_dx($block)}]
            set id $block,$r,g,$gate
            rect m1 [expr {$gx - 0.2}] [expr {$y0 + $padhi($block) - 0.1}] [expr {$gx + 0.2}] [expr {$track_y($id) + 0.16}]
            track_drop $id $gx
            dict lappend device_xy $name [list $x [expr {$y0 + ($dlo($block) + $dhi($block)) / 2.0}]]
        }
    }
}

# Matching check: every device's fingers counted, and its centroid on its group's centre in x and y.
foreach group $group_names {
    set block $group_block($group)
    set ys {}
    for {set r 0} {$r < $block_rows($block)} {incr r} { lappend ys [expr {$row_y($block,$r) + ($dlo($block) + $dhi($block)) / 2.0}] }
    set centre_y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    foreach name $group_devices($group) {
        set points [dict get $device_xy $name]
        if {[llength $points] != $fingers($name)} { error "$name: [llength $points] fingers drawn, $fingers($name) wanted" }
        set sx 0.0; set sy 0.0; set sxx 0.0; set syy 0.0
        foreach point $points {
            set dx [expr {[lindex $point 0] - $centre($group)}]
            set dy [expr {[lindex $point 1] - $centre_y}]
            set sx [expr {$sx + $dx}]; set sy [expr {$sy + $dy}]
            set sxx [expr {$sxx + $dx * $dx}]; set syy [expr {$syy + $dy * $dy}]
        }
        if {abs($sx) > 1e-6 || abs($sy) > 1e-6} { error "$name: centroid off its group's centre ($sx, $sy) um" }
        set n [llength $points]
        puts [format "%s: %d fingers, centroid at the %s centre (%.2f, %.2f) um, rms spread x %.1f y %.1f um" \
            $name $n $group $centre($group) $centre_y [expr {sqrt($sxx / $n)}] [expr {sqrt($syy / $n)}]]
    }
}

# ---- Wells and tap rings ----------------------------------------------------------------------------------
# Ring centre lines 0.4 um from the diffusion (0.605 from its edge to the bar's centre).
foreach group {quad replica tail} lo [list $quad_ring_lo $quad_ring_lo $tail_ring_lo] hi [list $quad_ring_hi $quad_ring_hi $tail_ring_hi] {
    set x1 [expr {$centre($group) - $half_extent($group) - 0.605}]
    set x2 [expr {$centre($group) + $half_extent($group) + 0.605}]
    rect nwell [expr {$x1 - 0.385}] [expr {$lo - 0.385}] [expr {$x2 + 0.385}] [expr {$hi + 0.385}]
    tap_ring $group n $x1 $lo $x2 $hi
    set well_x($group) [list [expr {$x1 - 0.385}] [expr {$x2 + 0.385}]]
}
if {[lindex $well_x(replica) 0] - [lindex $well_x(quad) 1] < 1.27} { error "quad and replica wells closer than 1.27 um" }
# Substrate ring (VSS) around everything, with a bar between the sinks and the wells.
set ring_x [expr {max($half_extent(sink) + 0.605, -[lindex $well_x(quad) 0] + 0.805, [lindex $well_x(replica) 1] + 0.805, [lindex $well_x(tail) 1] + 0.805)}]
tap_ring sub p -$ring_x $bar_bot $ring_x $bar_top
tap_bar p [expr {-$ring_x - 0.205}] $bar_mid [expr {$ring_x + 0.205}] $bar_mid
set bars(sub,mid) [list -$ring_x $ring_x $bar_mid]
foreach y $gap_bars { tap_bar p [expr {-$ring_x - 0.205}] $y [expr {$ring_x + 0.205}] $y }

# ---- m3 verticals: each net's tracks joined, out to its port at the bottom or top edge ---------------------
set m3_keep {}
# A tap ring's bar as an m3_vertical landing (magic_lib.tcl): its centre line and extent, the m2 pad along x.
proc ring_landings {names} {
    global bars
    return [lmap b $names { lassign $bars($b) x1 x2 y; list $y $x1 $x2 {} x }]
}
proc block_tracks {block kind net} {
    global block_rows
    set ids {}
    for {set r 0} {$r < $block_rows($block)} {incr r} { lappend ids $block,$r,$kind,$net }
    return $ids
}
# A port label at the vertical's end on the cell's edge (or an inner net's label beside its first landing).
proc end_label {net x y} {
    box values [um [expr {$x - 0.19}]] [um $y] [um [expr {$x + 0.19}]] [um [expr {$y + 0.38}]]
    port_label $net metal3
}
# Bottom edge: the six tails and NBIAS, into the core's tails and to the mirrors; VSS on its ring bars.
set xq $centre(quad)
foreach net {TA1 TB1 TA2 TB2 TA3 TB3} i {0 1 2 3 4 5} {
    set x [m3_vertical $net [expr {$xq + ($i - 2.5) * 2.4}] [concat [block_tracks sink sd $net] [block_tracks quad sd $net]] {} $cell_lo]
    end_label $net $x $cell_lo
}
set x [m3_vertical NBIAS [expr {$xq + 8.0}] [concat [block_tracks sink sd NBIAS] [block_tracks sink g NBIAS] [block_tracks quad sd NBIAS]] {} $cell_lo]
end_label NBIAS $x $cell_lo
m3_vertical VSS [expr {$xq - 8.0}] [block_tracks sink sd VSS] [ring_landings {sub,bot sub,mid}]
# Inner nets: QS and QSR from the tail row down to their quad-block tracks and well rings.
set x [m3_vertical QS [expr {$xq - 3.0}] [concat [block_tracks tail sd QS] [block_tracks quad sd QS]] [ring_landings {quad,top}]]
end_label QS $x [expr {$quad_ring_hi + 0.3}]
set x [m3_vertical QSR $centre(replica) [concat [block_tracks tail sd QSR] [block_tracks quad sd QSR]] [ring_landings {replica,top}]]
end_label QSR $x [expr {$quad_ring_hi + 0.3}]
# Top edge: YP, YN (the quad's and the replica's gate lines), PBIAS, VDDA.
foreach net {YP YN} dx {-10.0 -12.0} {
    set x [m3_vertical $net [expr {$xq + $dx}] [block_tracks quad g $net] {} "" $cell_hi]
    end_label $net $x [expr {$cell_hi - 0.38}]
}
set x [m3_vertical PBIAS -2.0 [block_tracks tail g PBIAS] {} "" $cell_hi]
end_label PBIAS $x [expr {$cell_hi - 0.38}]
set x [m3_vertical VDDA 2.0 [block_tracks tail sd VDDA] [ring_landings {tail,top}] "" $cell_hi]
end_label VDDA $x [expr {$cell_hi - 0.38}]

# ---- Asleep resets: QS and QSR to VSS on SLEEP, in the substrate right of the replica's well ------------------
# Asleep the quad and the replica stop conducting once QS and QSR are a threshold over Y, and their wells then
# keep their charge for microseconds; each reset takes its node to VSS (sizes in xschem/stailgm_steer.sch). One
# finger each, S left, D right, the gate contact on top.
set reset_size(MQSH) {1.0 0.5}
set reset_size(MQRH) {0.84 4.0}
set reset_track(MQSH) quad,0,sd,QS
set reset_track(MQRH) quad,0,sd,QSR
set reset_y [expr {$quad_well_lo + 2.6}]      ;# diffusion centre line 0.155 um under the device's origin
set reset_x(MQRH) [expr {[lindex $well_x(replica) 1] + 5.1}]
set reset_x(MQSH) [expr {$reset_x(MQRH) + 6.0}]
set gate_line_y [expr {$reset_y + 1.035}]
set vss_line_y [expr {$reset_y - 0.95}]
foreach name {MQRH MQSH} {
    lassign $reset_size($name) w l
    set reset_gen($name) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
    set reset_pad_lo($name) [lindex [layer_bbox $reset_gen($name) polycont] 1]
}
load stailgm_steer
foreach name {MQRH MQSH} {
    lassign $reset_size($name) w l
    set py1 $reset_pad_lo($name)
    set x0 $reset_x($name)
    place $reset_gen($name) $x0 $reset_y
    set sdx [expr {$l / 2.0 + 0.145}]
    set strip_lo [expr {$reset_y - 0.155 - $w / 2.0}]
    # drain: via1 at the strip's middle, m2 to its node's track, which the track loop below extends to it
    set xd [expr {$x0 + $sdx}]
    set yd [expr {$reset_y - 0.155}]
    set yt $track_y($reset_track($name))
    via via1 $xd $yd
    rect m2 [expr {$xd - 0.14}] [expr {min($yt, $yd) - 0.185}] [expr {$xd + 0.14}] [expr {max($yt, $yd) + 0.185}]
    lappend track_lands($reset_track($name)) $xd
    # source strip down to the VSS line
    rect m1 [expr {$x0 - $sdx - 0.115}] [expr {$vss_line_y - 0.115}] [expr {$x0 - $sdx + 0.115}] [expr {$strip_lo + 0.1}]
    # gate contact up to the SLEEP line
    rect m1 [expr {$x0 - 0.2}] [expr {$reset_y + $py1 - 0.03}] [expr {$x0 + 0.2}] [expr {$gate_line_y + 0.115}]
}
# VSS: an m1 line under both devices to the substrate ring's right bar
rect m1 [expr {$reset_x(MQRH) - 2.3}] [expr {$vss_line_y - 0.115}] [expr {$ring_x + 0.165}] [expr {$vss_line_y + 0.115}]
# SLEEP: the gates joined on m1, up to m3 between the devices and out at the top edge
rect m1 [expr {$reset_x(MQRH) - 0.2}] [expr {$gate_line_y - 0.115}] [expr {$reset_x(MQSH) + 0.2}] [expr {$gate_line_y + 0.115}]
set xs [expr {($reset_x(MQRH) + $reset_x(MQSH)) / 2.0 + 0.5}]
via via1 $xs $gate_line_y x
rect m2 [expr {$xs - 0.185}] [expr {$gate_line_y - 0.14}] [expr {$xs + 0.185}] [expr {$gate_line_y + 0.14}]
via via2 $xs $gate_line_y
rect m3 [expr {$xs - 0.19}] [expr {$gate_line_y - 0.165}] [expr {$xs + 0.19}] $cell_hi
end_label SLEEP $xs [expr {$cell_hi - 0.38}]

# Tracks: m2 across each track's via1 drops and via2 landings.
foreach id [array names track_y] {
    set xs {}
    if {[info exists track_drops($id)]} { set xs [concat $xs $track_drops($id)] }
    if {[info exists track_lands($id)]} { set xs [concat $xs $track_lands($id)] }
    if {[llength $xs] == 0} continue
    if {![info exists track_lands($id)]} { error "track $id has drops and no vertical" }
    m2_link [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_y($id)
}

box values [um -$ring_x] [um [expr {$bar_bot - 0.165}]] [um [expr {-$ring_x + 0.33}]] [um [expr {$bar_bot + 0.165}]]
port_label VSS metal1

write_cell stailgm_steer $out_dir
quit -noprompt
