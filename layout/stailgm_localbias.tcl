# stailgm_localbias: a cell's bias lines PBIAS and NBIAS and their wake slices drawn in Magic, every multiplied
# device as its unit fingers, in three n-wells (VDDA, VDD, QF) and the substrate, from the kit's generators.
# Writes build/layout/stailgm_localbias.gds and .mag views.

# ---- Sizes, as xschem/stailgm_localbias.sch: a unit is the schematic's W/nf x L, mult units ------------------
set pd_w 9.0          ;# MPD (4 units), MPDF (8 units): MPD's unit
set pd_l 2.0
set pyf_w 9.0         ;# MPYF (10 units), at L=3 with MPNF, the NBIAS slices' family
set pyf_l 3.0
set pd_units 4
set pdf_units 8
set pyf_units 10
set pyo_w 1.0         ;# MPYO
set pyo_l 0.35
set pnf_w 7.0         ;# MPNF: 40 units in 2 rows
set pnf_l 3.0
set pnf_units 40
set pnf_rows 2
set qrf_w 5.0         ;# MQRF: W=30 nf=6 mult=10, ten units of six 5 um fingers, 2 rows of 5
set qrf_l 2.0
set qrf_nf 6
set qrf_units 10
set qrf_per_row 5
set nnf_w 2.5         ;# MNNF: 290 units in 8 pairs of rows
set nnf_l 4.0
set nnf_units 290
set nnf_pairs 8
set cnb_side 22.0     ;# CNB: cap_mim_m3_1 22 x 22 um
# Switches, one finger each, left to right in their row: name, W, L, lvt, {gate source drain}. MQFH is L=0.5 so
# that QF falls behind NX into a sleep (the schematic says why).
set switches {
    MPI  4.0  0.5  0 {SLEEP_B PBIAS IB}
    MDPD 0.42 0.15 0 {SLEEP VSS IB}
    MPXS 0.6  0.15 0 {FAST PBIAS IBF}
    MPXD 0.42 0.15 0 {FAST_B PBIAS PBIAS}
    MNSL 1.0  0.15 0 {SLEEP VSS NBIAS}
    MQFH 0.42 0.5 0 {SLEEP VSS QF}
    MNXH 0.42 0.15 0 {SLEEP VSS NX}
    MNXS 6.0  0.15 1 {FAST NBIAS NX}
    MNXD 3.0  0.15 1 {FAST_B NBIAS NBIAS}
}

# ---- Arrangement ----------------------------------------------------------------------------------------
#   +----------------------------+--------------------------------+
#   | MPD, MPDF: n-well on VDDA   | MPYF, MPYO: n-well on VDD       |
#   +----------------------------+-------------------+------------+
#   | MPNF, 2 rows: n-well on VDD                      |
#   +-------------+------------------------------------+------------+
#   | switches    | MQRF, 2 rows of 5 units: n-well on QF            |
#   +-------------+--------------------------------------------------+
#   | MNNF, 8 pairs of rows on p-tap bars, CNB over its lower left   |
#   +----------------------------------------------------------------+
# Unit fingers S left, D right, gate contact on top; d is a dummy at a row's end (gate, source and drain on its
# well's net or VSS). The PBIAS row d F F F F D D D D F F F F d (D MPD, F MPDF) has MPD's four units at its centre and
# the slices mirrored about them: both centroids on the centre, so a linear gradient moves the slices as it moves
# MPD. MPDF, MPYF and MNNF are diodes, each gate contact tied to its drain strip. A row's S/D nets run on m2
# tracks under it, its gate nets on tracks over it; m3 verticals join rows and groups, FAST with a jog over
# MPNF's well. MNNF's rows face in pairs across one NX bar (m1) on both rows' gate contacts, their sources on the
# p-tap bars (VSS); m2 verticals join the bars, so no m3 runs under CNB. The substrate tap ring (VSS) runs round
# the block.
# LVS (signoff) compares 17 devices and 12 ports; the 40 dummies drop out as shorted.

set out_dir build/layout
file mkdir $out_dir

# Drawing procedures shared with the other layout scripts; ports in the schematic's order.
source layout/magic_lib.tcl
set ports {VDDA VDD VSS SLEEP SLEEP_B FAST FAST_B IB IBF IBY PBIAS NBIAS}

snap internal

# ---- Device cells and their geometry --------------------------------------------------------------------
proc unit_cell {type w l args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 {*}$args]
}
set gen(pd) [unit_cell pfet_01v8 $pd_w $pd_l]
set gen(pyf) [unit_cell pfet_01v8 $pyf_w $pyf_l]
set gen(pyo) [unit_cell pfet_01v8 $pyo_w $pyo_l]
set gen(pnf) [unit_cell pfet_01v8 $pnf_w $pnf_l]
set gen(nnf) [unit_cell nfet_01v8 $nnf_w $nnf_l]
set geom(pd) [finger_geometry $gen(pd) $pd_l]
set geom(pyf) [finger_geometry $gen(pyf) $pyf_l]
set geom(pyo) [finger_geometry $gen(pyo) $pyo_l]
set geom(pnf) [finger_geometry $gen(pnf) $pnf_l]
set geom(nnf) [finger_geometry $gen(nnf) $nnf_l]
foreach {name w l lvt nets} $switches {
    set gen($name) [unit_cell [expr {$lvt ? "nfet_01v8_lvt" : "nfet_01v8"}] $w $l]
    set geom($name) [finger_geometry $gen($name) $l]
}
# MQRF's unit: six fingers, strips at (i - 3)(L + 0.29) (even i S, odd i D), a gate contact over each finger.
set gen(qrf) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $qrf_w l $qrf_l nf $qrf_nf m 1 guard 0 topc 1 botc 0 full_metal 1]
lassign [layer_bbox $gen(qrf) pdiff,pdiffc,pmos] qx1 qrf_dlo qrf_half qrf_dhi
lassign [layer_bbox $gen(qrf) polycont] qx1 qrf_padlo qx2 qrf_padhi
set qrf_pitch [expr {$qrf_l + 0.29}]
if {abs($qrf_half - ($qrf_nf / 2.0 * $qrf_pitch + 0.145)) > 0.003} { error "MQRF generator: diffusion to $qrf_half" }
set cnb [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cnb_side l $cnb_side]
lassign [layer_bbox $cnb mimcap] cx1 cy1 cx2 cy2
lassign [layer_bbox $cnb m3] mx1 my1 mx2 my2

cellname create stailgm_localbias
load stailgm_localbias
snap internal

set trk 0.46          ;# m2 track pitch
set tap_clear 0.505   ;# tap bar centre line to an n-diffusion's edge (0.3 um past the bar)
set m3_keep {}

# ---- Vertical floorplan, from the substrate ring's bottom bar (y = 0) up --------------------------------
# MNNF: pair k's lower row upright on tap bar k, its upper row flipped under tap bar k + 1, the gate contacts
# facing across the NX bar (poly 0.25 um apart).
set pair_units {}
set base [expr {$nnf_units / (2 * $nnf_pairs)}]
set extra [expr {$nnf_units - 2 * $nnf_pairs * $base}]
if {$extra % 2} { error "MNNF: $nnf_units units do not fill $nnf_pairs pairs of equal rows" }
for {set k 0} {$k < $nnf_pairs} {incr k} { lappend pair_units [expr {$base + ($k >= $nnf_pairs - $extra / 2 ? 1 : 0)}] }
dict with geom(nnf) {
    for {set k 0} {$k < $nnf_pairs} {incr k} {
        set tap_y($k) [expr {$k == 0 ? 0.0 : $nn_next}]
        set nn_ya($k) [expr {$tap_y($k) + $tap_clear - $dlo}]
        set nn_yb($k) [expr {$nn_ya($k) + 2 * $poly_hi + 0.25}]
        set nn_next [expr {$nn_yb($k) - $dlo + $tap_clear}]
    }
    set tap_y($nnf_pairs) $nn_next
}
set y_top_tap $tap_y($nnf_pairs)

# Switch row on the top tap bar: its S/D tracks under it, the gate tracks over the tallest gate contact.
set sw_sd {QF NBIAS NX PBIAS IBF IB}
set sw_gates {FAST FAST_B SLEEP SLEEP_B}
foreach net $sw_sd j [lsearch -all $sw_sd *] {
    set track_y(sw,$net) [expr {$y_top_tap + 0.165 + 0.2 + 0.16 + ([llength $sw_sd] - 1 - $j) * $trk}]
}
set sw_diff_lo [expr {$track_y(sw,QF) + 0.35}]
set sw_pad_top 0.0
foreach {name w l lvt nets} $switches {
    set sw_y($name) [expr {$sw_diff_lo - [dict get $geom($name) dlo]}]
    set sw_pad_top [expr {max($sw_pad_top, $sw_y($name) + [dict get $geom($name) padhi])}]
}
foreach net $sw_gates j [lsearch -all $sw_gates *] { set track_y(sw,g,$net) [expr {$sw_pad_top + 0.38 + $j * $trk}] }
set sw_top [expr {$track_y(sw,g,[lindex $sw_gates end]) + 0.16}]

# MQRF's well 0.6 um over the top tap bar; NX and QF under each row, its gates (VSS) on a track on the contacts.
set qrf_well_lo [expr {$y_top_tap + 0.205 + 0.6}]
set qrf_ring_lo [expr {$qrf_well_lo + 0.385}]
set floor [expr {$qrf_ring_lo + 0.365}]
set qrf_rows [expr {$qrf_units / $qrf_per_row}]
for {set r 0} {$r < $qrf_rows} {incr r} {
    set y0 [expr {$floor + 0.16 - $qrf_dlo + 0.35 + $trk}]
    set row_y(qrf,$r) $y0
    set track_y(qrf,$r,NX) [expr {$y0 + $qrf_dlo - 0.35}]
    set track_y(qrf,$r,QF) [expr {$y0 + $qrf_dlo - 0.35 - $trk}]
    set track_y(qrf,$r,g,VSS) [expr {$y0 + ($qrf_padlo + $qrf_padhi) / 2.0}]
    set floor [expr {$track_y(qrf,$r,g,VSS) + 0.16 + 0.25}]
}
set qrf_ring_hi [expr {$floor - 0.25 + 0.365}]
set qrf_well_hi [expr {$qrf_ring_hi + 0.385}]
if {$sw_top > $qrf_well_hi} { error "the switch row rises over MQRF's well" }

# MPNF's well 1.4 um over MQRF's (n-well spacing 1.27 um).
set pnf_well_lo [expr {$qrf_well_hi + 1.4}]
set pnf_ring_lo [expr {$pnf_well_lo + 0.385}]
set pnf_ring_hi [expr {[track_rows pnf $geom(pnf) $pnf_rows {VDD QF} {IBY} [expr {$pnf_ring_lo + 0.365}]] + 0.365}]
set pnf_well_hi [expr {$pnf_ring_hi + 0.385}]
# The top wells, MPD's (VDDA) and MPYF's (VDD), 1.4 um over MPNF's; MPYO's diffusion top on MPYF's.
set top_well_lo [expr {$pnf_well_hi + 1.4}]
set top_ring_lo [expr {$top_well_lo + 0.385}]
set pd_ring_hi [expr {[track_rows pd $geom(pd) 1 {VDDA IBF IB} {PBIAS} [expr {$top_ring_lo + 0.365}]] + 0.365}]
set pyf_ring_hi [expr {[track_rows pyf $geom(pyf) 1 {VDD IBY} {FAST} [expr {$top_ring_lo + 0.365}]] + 0.365}]
set top_well_hi [expr {max($pd_ring_hi, $pyf_ring_hi) + 0.385}]
set ring_top [expr {$top_well_hi + 0.6 + 0.205}]
set y_jog [expr {$pnf_well_hi + 0.7}]        ;# FAST's m3 jog, between the wells

# ---- Horizontal floorplan -------------------------------------------------------------------------------
dict with geom(nnf) {
    set nnf_pitch [expr {$l + 0.85}]           ;# 0.27 um between diffusions
    set nnf_slots [expr {[tcl::mathfunc::max {*}$pair_units] + 2}]
    set nnf_cx [expr {$tap_clear + ($nnf_slots * $nnf_pitch - 0.27) / 2.0}]
}
set ring_right [expr {2 * $nnf_cx}]
set well_in 0.805                              ;# ring bar centre line to an n-well (0.6 um past the bar)
set pitch [expr {$pd_l + 0.85}]
set pd_half [dict get $geom(pd) half]
set pyf_pitch [expr {$pyf_l + 0.85}]
set pyf_half [dict get $geom(pyf) half]
set pnf_pitch [expr {$pnf_l + 0.85}]
# MPD's row at the left, MPYF's right of it, MPYO 0.6 um right of MPYF's row.
set pd_map [concat d [lrepeat [expr {$pdf_units / 2}] F] [lrepeat $pd_units D] [lrepeat [expr {$pdf_units / 2}] F] d]
set pd_xs [slot_centres [expr {$well_in + 0.385 + 0.605}] $pd_half $pitch [llength $pd_map]]
set pd_ring_x1 [expr {[lindex $pd_xs 0] - $pd_half - 0.605}]
set pd_ring_x2 [expr {[lindex $pd_xs end] + $pd_half + 0.605}]
set pyf_map [concat d [lrepeat $pyf_units Y] d]
set pyf_xs [slot_centres [expr {$pd_ring_x2 + 0.385 + 1.4 + 0.385 + 0.605}] $pyf_half $pyf_pitch [llength $pyf_map]]
set pyo_x [expr {[lindex $pyf_xs end] + $pyf_half + 0.6 + [dict get $geom(pyo) half]}]
set pyf_ring_x1 [expr {[lindex $pyf_xs 0] - $pyf_half - 0.605}]
set pyf_ring_x2 [expr {$pyo_x + [dict get $geom(pyo) half] + 0.605}]
# MPNF's rows at the left.
set pnf_half [dict get $geom(pnf) half]
set pnf_per_row [expr {$pnf_units / $pnf_rows}]
set pnf_map [concat d [lrepeat $pnf_per_row N] d]
set pnf_xs [slot_centres [expr {$well_in + 0.385 + 0.605}] $pnf_half $pnf_pitch [llength $pnf_map]]
set pnf_ring_x1 [expr {[lindex $pnf_xs 0] - $pnf_half - 0.605}]
set pnf_ring_x2 [expr {[lindex $pnf_xs end] + $pnf_half + 0.605}]
# MQRF's units at the right, 0.27 um between their diffusions.
set qrf_unit_pitch [expr {2 * $qrf_half + 0.27}]
set qrf_ring_x2 [expr {$ring_right - $well_in - 0.385}]
set qrf_xs [slot_centres [expr {$qrf_ring_x2 - 0.605 - $qrf_per_row * $qrf_unit_pitch + 0.27}] $qrf_half \
    $qrf_unit_pitch $qrf_per_row]
set qrf_ring_x1 [expr {[lindex $qrf_xs 0] - $qrf_half - 0.605}]
# The switches from the left, 1.2 um between diffusions; the lvt pair 1.5 um from the rest.
set x [expr {$tap_clear + 0.5}]
foreach {name w l lvt nets} $switches {
    set half [dict get $geom($name) half]
    if {$lvt && ![info exists lvt_seen]} { set x [expr {$x + 0.3}]; set lvt_seen 1 }
    set sw_x($name) [expr {$x + $half}]
    set x [expr {$x + 2 * $half + 1.2}]
}
set sw_right [expr {$x - 1.2}]
foreach {what x2 limit} [list MPYO [expr {$pyf_ring_x2 + 0.385}] [expr {$ring_right - $well_in}] \
    MPNF [expr {$pnf_ring_x2 + 0.385}] [expr {$ring_right - $well_in}] \
    switches [expr {$sw_right + 1.0}] [expr {$qrf_ring_x1 - 0.385}]] {
    if {$x2 > $limit} { error "$what reaches x = $x2, past $limit" }
}

# ---- Substrate ring and MNNF's tap bars ----------------------------------------------------------------
tap_ring sub p 0 0 $ring_right $ring_top
for {set k 1} {$k <= $nnf_pairs} {incr k} { tap_bar p -0.205 $tap_y($k) [expr {$ring_right + 0.205}] $tap_y($k) }

# ---- MNNF -------------------------------------------------------------------------------------------------
# One finger, upright (s = 1) or flipped (s = -1): the gate contact tied to the drain strip (a diode) or, for a
# dummy, to both strips; the source strip to its tap bar.
proc nnf_finger {x y0 s dummy tap} {
    global gen geom
    dict with geom(nnf) {}
    place $gen(nnf) $x $y0 [expr {$s > 0 ? 0 : "v"}]
    set ya [expr {$y0 + $s * ($dhi - 0.145)}]
    set yb [expr {$y0 + $s * ($padhi + 0.03)}]
    set xa [expr {$dummy ? $x - $sdx - 0.115 : $x + $pad_half - 0.2}]
    rect m1 $xa [expr {min($ya, $yb)}] [expr {$x + $sdx + 0.115}] [expr {max($ya, $yb)}]
    set ys [expr {$y0 + $s * ($dlo + 0.1)}]
    rect m1 [expr {$x - $sdx - 0.115}] [expr {min($ys, $tap)}] [expr {$x - $sdx + 0.115}] [expr {max($ys, $tap)}]
}
set nnf_drawn 0
set nx_bars {}
dict with geom(nnf) {
    for {set k 0} {$k < $nnf_pairs} {incr k} {
        set n [lindex $pair_units $k]
        set xs [slot_centres [expr {$nnf_cx - (($n + 2) * $nnf_pitch - 0.27) / 2.0}] $half $nnf_pitch [expr {$n + 2}]]
        foreach x $xs i [lsearch -all $xs *] {
            set dummy [expr {$i == 0 || $i == $n + 1}]
            nnf_finger $x $nn_ya($k) 1 $dummy $tap_y($k)
            nnf_finger $x $nn_yb($k) -1 $dummy $tap_y([expr {$k + 1}])
            if {!$dummy} { incr nnf_drawn 2 }
        }
        # NX bar over both rows' gate contacts
        set bar_lo [expr {$nn_ya($k) + $padlo - 0.03}]
        set bar_hi [expr {$nn_yb($k) - $padlo + 0.03}]
        set bx1 [expr {[lindex $xs 1] - $pad_half}]
        set bx2 [expr {[lindex $xs end-1] + $pad_half}]
        rect m1 $bx1 $bar_lo $bx2 $bar_hi
        lappend nx_bars [list [expr {($bar_lo + $bar_hi) / 2.0}] $bx1 $bx2]
        puts "map MNNF pair $k (2 rows): d [string repeat N $n] d"
    }
}
if {$nnf_drawn != $nnf_units} { error "MNNF: $nnf_drawn fingers drawn, $nnf_units wanted" }
# m2 verticals: NX over every NX bar, VSS over every tap bar.
set nnf_m2_xs {}
foreach dx {-7.5 -2.5 2.5 7.5} {
    set x [expr {$nnf_cx + $dx * $nnf_pitch}]
    foreach b $nx_bars { via via1 $x [lindex $b 0] }
    rect m2 [expr {$x - 0.14}] [expr {[lindex $nx_bars 0 0] - 0.16}] \
        [expr {$x + 0.14}] [expr {[lindex $nx_bars end 0] + 0.16}]
    lappend nnf_m2_xs $x
}
foreach dx {-5 0 5} {
    set x [expr {$nnf_cx + $dx * $nnf_pitch}]
    for {set k 0} {$k <= $nnf_pairs} {incr k} { via via1 $x $tap_y($k) }
    rect m2 [expr {$x - 0.14}] -0.16 [expr {$x + 0.14}] [expr {$y_top_tap + 0.16}]
    lappend nnf_m2_xs $x
}
lassign [lindex $nx_bars end] y bx1 bx2
set nx_top_bar [list $y $bx1 $bx2 $nnf_m2_xs]

# ---- CNB over MNNF's left part: its bottom plate (VSS) onto the ring's bottom bar, its top plate to NBIAS ------
set cnb_x [expr {-0.205 - $mx1}]
set cnb_y [expr {0.25 - $my1}]
place $cnb $cnb_x $cnb_y
set capm [list [expr {$cnb_x + $cx1}] [expr {$cnb_y + $cy1}] [expr {$cnb_x + $cx2}] [expr {$cnb_y + $cy2}]]
lappend m3_keep [list VSS {*}$capm 1.34]                            ;# capm.11: 1.34 um to unrelated m3
set tab_x [expr {$cnb_x + $mx1 + 2.0}]
rect m3 [expr {$tab_x - 0.2}] -0.165 [expr {$tab_x + 0.2}] [expr {$cnb_y + $my1 + 0.3}]
via_stack $tab_x 0.0

# ---- Switches -------------------------------------------------------------------------------------------
set sw_letters {}
foreach {name w l lvt nets} $switches {
    lassign $nets g s d
    set ids {}
    foreach net [list $s $d] { lappend ids [expr {$net eq "VSS" ? [list bar $y_top_tap] : "sw,$net"}] }
    finger $gen($name) $geom($name) $sw_x($name) $sw_y($name) sw,g,$g {*}$ids
    lappend sw_letters $name
}
puts "map switches: [join $sw_letters { }]"

# ---- MQRF in its well on QF ------------------------------------------------------------------------------
for {set r 0} {$r < $qrf_rows} {incr r} {
    set y0 $row_y(qrf,$r)
    foreach xu $qrf_xs {
        place $gen(qrf) $xu $y0
        for {set i 0} {$i <= $qrf_nf} {incr i} {
            set sx [expr {$xu + ($i - $qrf_nf / 2.0) * $qrf_pitch}]
            set id qrf,$r,[expr {$i % 2 ? "QF" : "NX"}]
            rect m1 [expr {$sx - 0.115}] [expr {$track_y($id) - 0.16}] \
                [expr {$sx + 0.115}] [expr {$y0 + $qrf_dlo + 0.1}]
            track_drop $id $sx
        }
        for {set i 0} {$i < $qrf_nf} {incr i} {
            via via1 [expr {$xu + ($i - ($qrf_nf - 1) / 2.0) * $qrf_pitch}] $track_y(qrf,$r,g,VSS) x
            lappend track_drops(qrf,$r,g,VSS) [expr {$xu + ($i - ($qrf_nf - 1) / 2.0) * $qrf_pitch}]
        }
    }
    puts "map MQRF row $r: [string repeat {Q } $qrf_per_row](units of $qrf_nf fingers)"
    # the well's ring on QF; the gates out to the substrate ring's right bar
    track_drop qrf,$r,QF $qrf_ring_x1
    track_drop qrf,$r,QF $qrf_ring_x2
    track_drop qrf,$r,g,VSS $ring_right
}
rect nwell [expr {$qrf_ring_x1 - 0.385}] $qrf_well_lo [expr {$qrf_ring_x2 + 0.385}] $qrf_well_hi
tap_ring qrf n $qrf_ring_x1 $qrf_ring_lo $qrf_ring_x2 $qrf_ring_hi
# MQFH's drain: the switch row's QF track onto the ring's left bar.
track_drop sw,QF $qrf_ring_x1

# ---- PMOS rows: MPD's, MPYF's (with MPYO), MPNF's ------------------------------------------------------------
set points [dict create]
proc pmos_row {group r map xs geom cell nets_of {note ""}} {
    global row_y points
    set y0 $row_y($group,$r)
    foreach letter $map x $xs {
        lassign [dict get $nets_of $letter] g s d tie
        finger $cell $geom $x $y0 $g $s $d $tie
        dict lappend points $letter [list $x [expr {$y0 + ([dict get $geom dlo] + [dict get $geom dhi]) / 2.0}]]
    }
    puts "map $group row $r: [join $map { }]$note"
}
pmos_row pd 0 $pd_map $pd_xs $geom(pd) $gen(pd) [dict create \
    d {"" pd,0,VDDA pd,0,VDDA dummy} F {"" pd,0,VDDA pd,0,IBF diode} D {pd,0,g,PBIAS pd,0,VDDA pd,0,IB ""}]
centroid_check PBIAS [expr {([lindex $pd_xs 0] + [lindex $pd_xs end]) / 2.0}] \
    [lindex [dict get $points D] 0 1] [dict create MPD [dict get $points D] MPDF [dict get $points F]] \
    [dict create MPD $pd_units MPDF $pdf_units]
pmos_row pyf 0 $pyf_map $pyf_xs $geom(pyf) $gen(pyf) [dict create \
    d {"" pyf,0,VDD pyf,0,VDD dummy} Y {"" pyf,0,VDD pyf,0,IBY diode}] ", MPYO right of it"
# MPYO: S on IBY, D on VDD, its diffusion's top on MPYF's (the gate contacts on one line)
set pyo_y [expr {$row_y(pyf,0) + [dict get $geom(pyf) dhi] - [dict get $geom(pyo) dhi]}]
finger $gen(pyo) $geom(pyo) $pyo_x $pyo_y pyf,0,g,FAST pyf,0,IBY pyf,0,VDD
for {set r 0} {$r < $pnf_rows} {incr r} {
    pmos_row pnf $r $pnf_map $pnf_xs $geom(pnf) $gen(pnf) [dict create \
        d [list "" pnf,$r,VDD pnf,$r,VDD dummy] N [list pnf,$r,g,IBY pnf,$r,VDD pnf,$r,QF ""]]
}
foreach {letter want} [list Y $pyf_units N $pnf_units] {
    set drawn [llength [dict get $points $letter]]
    if {$drawn != $want} { error "$letter: $drawn fingers drawn, $want wanted" }
}
# Wells and n-tap rings; each row's source track onto its ring's side bars.
foreach {group x1 x2 lo hi net rows} [list pd $pd_ring_x1 $pd_ring_x2 $top_ring_lo $pd_ring_hi VDDA 1 \
    pyf $pyf_ring_x1 $pyf_ring_x2 $top_ring_lo $pyf_ring_hi VDD 1 \
    pnf $pnf_ring_x1 $pnf_ring_x2 $pnf_ring_lo $pnf_ring_hi VDD $pnf_rows] {
    rect nwell [expr {$x1 - 0.385}] [expr {$lo - 0.385}] [expr {$x2 + 0.385}] [expr {$hi + 0.385}]
    tap_ring $group n $x1 $lo $x2 $hi
    for {set r 0} {$r < $rows} {incr r} {
        track_drop $group,$r,$net $x1
        track_drop $group,$r,$net $x2
    }
}

# ---- m3 verticals -----------------------------------------------------------------------------------------
# A group's tracks of one net, row by row; a ring's top or bottom bar as an m3_vertical landing.
proc row_tracks {group rows net} { return [lmap r [lsearch -all [lrepeat $rows 0] *] {string cat $group,$r,$net}] }
proc ring_bar {group side} {
    global bars
    lassign $bars($group,$side) x1 x2 y
    return [list $y $x1 $x2 {}]
}
# FAST: MPYO's gate track down at MPYF's left end, along y_jog over MPNF's well, down to the switches' gate track.
set x_fast_top [m3_vertical FAST [expr {$pyf_ring_x1 + 1.5}] {pyf,0,g,FAST} {} [expr {$y_jog - 0.165}]]
set x_fast [expr {$sw_right + 1.0}]
set jog [list [expr {$x_fast - 0.19}] [expr {$y_jog - 0.165}] [expr {$x_fast_top + 0.19}] [expr {$y_jog + 0.165}]]
rect m3 {*}$jog
lappend m3_keep [list FAST {*}$jog 0.34]
if {[m3_vertical FAST $x_fast {sw,g,FAST} {} "" [expr {$y_jog + 0.165}]] != $x_fast} {
    error "FAST: the jog's lower vertical moved"
}
# MPD's row down to the switches: IB, IBF, PBIAS.
set x_ib [m3_vertical IB 3.0 {pd,0,IB sw,IB}]
set x_ibf [m3_vertical IBF 5.0 {pd,0,IBF sw,IBF}]
set x_pbias [m3_vertical PBIAS 7.0 {pd,0,g,PBIAS sw,PBIAS}]
# NBIAS: the switches' track down to CNB's top plate: via3 1.4 um over the capm, an m4 tab 0.6 um into the plate.
set nb_lo [expr {[lindex $capm 3] + 1.4}]
set x_nb [m3_vertical NBIAS 9.0 {sw,NBIAS} {} $nb_lo]
rect m3 [expr {$x_nb - 0.2}] $nb_lo [expr {$x_nb + 0.2}] [expr {$nb_lo + 0.6}]
via via3 $x_nb [expr {$nb_lo + 0.2}]
rect m4 [expr {$x_nb - 0.2}] [expr {[lindex $capm 3] - 0.6}] [expr {$x_nb + 0.2}] [expr {$nb_lo + 0.365}]
# NX: the switches' track and MQRF's tracks down to MNNF's top NX bar.
set x_nx [m3_vertical NX 11.0 {sw,NX} [list $nx_top_bar]]
set x_nxq [m3_vertical NX [lindex $qrf_xs 0] [row_tracks qrf $qrf_rows NX] [list $nx_top_bar]]
# QF: MPNF's drains down to MQRF's ring (its top bar).
set x_qf [m3_vertical QF [expr {[lindex $qrf_xs 1] + 0.5 * $qrf_unit_pitch}] [row_tracks pnf $pnf_rows QF] \
    [list [ring_bar qrf top]]]
# IBY: MPNF's gate tracks up to MPYF's drains; VDD: MPNF's ring up to MPYF's.
set x_iby [m3_vertical IBY [expr {$pnf_ring_x2 - 6.0}] [concat [row_tracks pnf $pnf_rows g,IBY] pyf,0,IBY]]
set x_vdd [m3_vertical VDD [expr {$pnf_ring_x2 - 3.0}] {} [list [ring_bar pnf top] [ring_bar pyf bot]]]

draw_tracks

# ---- Labels: the ports in the schematic's order, the inner nets by name --------------------------------------
proc m1_bar_label {net group side dx} {
    global bars
    lassign $bars($group,$side) x1 x2 y
    box values [um [expr {$x1 + $dx}]] [um [expr {$y - 0.165}]] [um [expr {$x1 + $dx + 0.5}]] [um [expr {$y + 0.165}]]
    port_label $net metal1
}
m1_bar_label VDDA pd top 1.0
m1_bar_label VDD pyf top 1.0
m1_bar_label VSS sub bot 1.0
foreach net {SLEEP SLEEP_B FAST_B} { m2_label $net [tcl::mathfunc::min {*}$track_drops(sw,g,$net)] $track_y(sw,g,$net) }
m3_label FAST $x_fast [expr {$y_jog - 2.0}]
m3_label IB $x_ib [expr {$y_jog - 2.0}]
m3_label IBF $x_ibf [expr {$y_jog - 2.0}]
m3_label IBY $x_iby [expr {$y_jog}]
m3_label PBIAS $x_pbias [expr {$y_jog - 2.0}]
m3_label NBIAS $x_nb [expr {$nb_lo + 2.0}]
m3_label NX $x_nxq [expr {$y_top_tap + 0.2}]
m3_label QF $x_qf [expr {$qrf_well_hi + 0.7}]

write_cell stailgm_localbias $out_dir
quit -noprompt
