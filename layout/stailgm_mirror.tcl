# stailgm_mirror: an output mirror drawn in Magic: the cascode PMOS mirror as unit fingers in common centroid with
# dummies, the follower MF in an isolated p-well, its sink MFS and CC over the PMOS array, from the kit's generators.
# Writes build/layout/stailgm_mirror.gds and .mag views. LVS compares 7 devices and 9 ports; the dummies drop out.

# ---- Sizes, as xschem/stailgm_mirror.sch; every finger is W/nf wide --------------------------------------
set mir_w 6.0        ;# MIN, MOUT: W=24 L=0.75 in 4 fingers (an even count, so that each has its centroid on the pair's)
set mir_l 0.75
set mir_nf 4
set cas_w 8.0        ;# MCIN, MCOUT: W=48 L=0.5 in 6 fingers
set cas_l 0.5
set cas_nf 6
set mf_w 8.0         ;# MF: W=80 L=0.5 in 10 fingers, one device
set mf_l 0.5
set mf_nf 10
set mfs_w 5.0        ;# MFS: W=30 L=4 in 6 fingers, drawn as two stacked devices of 3 beside MF
set mfs_l 4.0
set mfs_half_nf 3
set cc_side 25.0     ;# CC: cap_mim_m3_1 25 x 25 um

# ---- Arrangement ----------------------------------------------------------------------------------------
# Two rows of PMOS unit fingers (S left, D right, gate contact on top) in one n-well on VDD with an n-tap ring;
# each row holds the mirror pair's group and, right of it, the cascodes' (A MIN, B MOUT, C MCIN, D MCOUT, d a
# dummy with gate, source and drain on VDDA):
#     row 1   d A B B A d   d C D C D C D d
#     row 0   d B A A B d   d D C D C D C d
# The pair is mirror-symmetric in each row, each device two fingers a row: both centroids on the group's centre,
# equal second moments. The cascodes are point-symmetric about theirs (3 fingers a row cannot be mirrored).
# Under the PMOS well, 4.5 um clear of it (nwell.7), MF in its isolated p-well (deep n-well, n-well ring on VDDA,
# its own p-tap ring on GF) at the right, the two halves of MFS at the left in one column.
# The routing under CC is on m1 and m2 only (no m3, no via2 under the plates): S/D nets on m2 tracks over each
# row's diffusion, gates on m1 bars over the gate contacts, m1 verticals outside the n-well join the rows.
# CC's bottom plate (m3, VSS) covers the whole PMOS array, so every finger sees the same metal above it.
set row_map(mirror,0) {d B A A B d}
set row_map(mirror,1) {d A B B A d}
set row_map(cascode,0) {d D C D C D C d}
set row_map(cascode,1) {d C D C D C D d}
set letters {A MIN B MOUT C MCIN D MCOUT d dum}
# {gate source drain} of each PMOS device.
set nets(MIN) {G VDDA A}
set nets(MOUT) {G VDDA B}
set nets(MCIN) {VCAS A IN}
set nets(MCOUT) {VCAS B OUT}
set fingers(mirror) [dict create MIN $mir_nf MOUT $mir_nf]
set fingers(cascode) [dict create MCIN $cas_nf MCOUT $cas_nf]

set out_dir build/layout
file mkdir $out_dir

# Drawing procedures shared with the other layout scripts; ports in the schematic's order.
source layout/magic_lib.tcl
set ports {IN OUT GF G VCAS NBIAS VDDA VDD VSS}

snap internal

# ---- Device cells and their geometry --------------------------------------------------------------------
set gen(mirror) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $mir_w l $mir_l nf 1 m 1 guard 0 topc 1 botc 0]
set gen(cascode) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $cas_w l $cas_l nf 1 m 1 guard 0 topc 1 botc 0]
set len(mirror) $mir_l
set len(cascode) $cas_l
foreach group {mirror cascode} {
    set l $len($group)
    lassign [layer_bbox $gen($group) pdiff,pdiffc,pmos] dx1 dlo($group) dx2 dhi($group)
    lassign [layer_bbox $gen($group) polycont] px1 padlo($group) px2 padhi($group)
    if {abs($dx2 - ($l / 2.0 + 0.29)) > 0.003 || abs($px2 - ($l / 2.0 - 0.08)) > 0.003} {
        error "$group generator: diffusion to $dx2, gate contact to $px2 um; expected [expr {$l / 2.0 + 0.29}], [expr {$l / 2.0 - 0.08}]"
    }
    set half($group) $dx2
    set pitch($group) [expr {$l + 0.85}]           ;# 0.27 um diffusion spacing
    set strip_dx($group) [expr {$l / 2.0 + 0.145}] ;# S/D contact strip centre from the gate centre
    set pad_half($group) [expr {$px2 + 0.06}]      ;# half width of the gate contact's m1
}
# Both groups' diffusions end at the same top line in a row, so their gate contacts share one height.
set cell_dy(cascode) 0.0
set cell_dy(mirror) [expr {$dhi(cascode) - $dhi(mirror)}]
set pad_y0 [expr {$padlo(cascode) - $dhi(cascode) - 0.03}]   ;# gate pad m1, from the diffusion top
set pad_y1 [expr {$padhi(cascode) - $dhi(cascode) + 0.03}]
set gate_dy [expr {($pad_y0 + $pad_y1) / 2.0}]

# MF and the MFS halves: multi-finger cells with a p-tap ring (li), strips at (i - nf/2)(L + 0.29), one gate pad
# a finger on top. The rings get m1 where they are wired (tap_strap).
set gen(mf) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w $mf_w l $mf_l nf $mf_nf m 1 guard 1 topc 1 botc 0 full_metal 1]
set gen(mfs) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $mfs_w l $mfs_l nf $mfs_half_nf m 1 guard 1 topc 1 botc 0 full_metal 1]
foreach dev {mf mfs} l [list $mf_l $mfs_l] w [list $mf_w $mfs_w] nf [list $mf_nf $mfs_half_nf] {
    lassign [layer_bbox $gen($dev) ndiff,ndiffc,nmos,nfetlvt] dx1 dy1 dx2 dy2
    lassign [layer_bbox $gen($dev) psc] rx1 ry1 rx2 ry2
    set want [expr {$nf / 2.0 * ($l + 0.29) + 0.145}]
    if {abs($dx2 - $want) > 0.003 || abs($dy2 - $dy1 - $w) > 0.003 || abs($ry1 + $ry2) > 0.003 || abs($rx1 + $rx2) > 0.003} {
        error "$dev generator: diffusion to $dx2, $dy1..$dy2, ring $rx1..$rx2, $ry1..$ry2; expected $want, $w high, a ring centred"
    }
    set chan_y($dev) [expr {($dy1 + $dy2) / 2.0}]  ;# the channel sits below the cell's centre (gate pads on top)
    set npitch($dev) [expr {$l + 0.29}]
    set ring_x($dev) [expr {$rx2 - 0.085}]         ;# ring bar centre lines
    set ring_y($dev) [expr {$ry2 - 0.085}]
    set ring_edge_x($dev) $rx2
    set ring_edge_y($dev) $ry2
    set gpad_y($dev) [expr {$chan_y($dev) + $w / 2.0 + 0.275}]   ;# gate pad centre from the cell's
    set gpad_half($dev) [expr {$l / 2.0 - 0.02}]
}
proc nstrip_x {dev nf i} { global npitch; return [expr {($i - $nf / 2.0) * $npitch($dev)}] }
proc npad_x {dev nf i} { global npitch; return [expr {($i - ($nf - 1) / 2.0) * $npitch($dev)}] }

set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side]
lassign [layer_bbox $cap mimcap] cx1 cy1 cx2 cy2
lassign [layer_bbox $cap m3] mx1 my1 mx2 my2

cellname create stailgm_mirror
load stailgm_mirror
snap internal

# ---- PMOS rows ------------------------------------------------------------------------------------------
# x = 0 at the mirror group's left diffusion edge; slot centres of each group.
set slots_x(mirror) {}
for {set i 0} {$i < [llength $row_map(mirror,0)]} {incr i} { lappend slots_x(mirror) [expr {$half(mirror) + $i * $pitch(mirror)}] }
set cas_x0 [expr {[lindex $slots_x(mirror) end] + $half(mirror) + 0.27 + $half(cascode)}]
set slots_x(cascode) {}
for {set i 0} {$i < [llength $row_map(cascode,0)]} {incr i} { lappend slots_x(cascode) [expr {$cas_x0 + $i * $pitch(cascode)}] }
set array_x2 [expr {[lindex $slots_x(cascode) end] + $half(cascode)}]
# Rows: the n-tap ring's bottom bar on y = 0, its bars 0.605 um from the diffusion; row 1 one cascode W + 1 um
# over row 0, clear of row 0's gate contacts.
set ring_lo 0.0
set top(0) [expr {$ring_lo + 0.605 + $cas_w}]
set top(1) [expr {$top(0) + $cas_w + 1.0}]
set ring_hi [expr {$top(1) + 0.93}]
set ring_xl -0.605
set ring_xr [expr {$array_x2 + 0.605}]
# m2 tracks over each row's diffusion, 1.2 um apart, all within the mirror fingers' 6 um.
set track_order {VDDA A IN B OUT}
foreach r {0 1} {
    foreach net $track_order k {0 1 2 3 4} { set track_y($r,$net) [expr {$top($r) - 0.52 - 1.2 * $k}] }
    set gate_y($r) [expr {$top($r) + $gate_dy}]
}
if {$top(0) - 0.52 - 1.2 * 4 - 0.16 < $top(0) - $mir_w + 0.05} { error "the tracks do not fit over the mirror fingers" }
# m1 verticals outside the ring: A, B, G on the left, IN, VDDA, OUT, VCAS on the right, 0.5 um apart.
set vx(A) [expr {$ring_xl - 0.55}]
set vx(B) [expr {$ring_xl - 1.05}]
set vx(G) [expr {$ring_xl - 1.55}]
set vx(IN) [expr {$ring_xr + 0.55}]
set vx(VDDA) [expr {$ring_xr + 1.05}]
set vx(OUT) [expr {$ring_xr + 1.55}]
set vx(VCAS) [expr {$ring_xr + 2.05}]

set points [dict create]
foreach group {mirror cascode} {
    set l $len($group)
    set sdx $strip_dx($group)
    foreach r {0 1} {
        set y0 [expr {$top($r) - $dhi(cascode) + $cell_dy($group)}]    ;# cell origin
        set map [string map $letters $row_map($group,$r)]
        puts "map $group row $r: $row_map($group,$r)"
        set active {}
        foreach name $map x $slots_x($group) {
            place $gen($group) $x $y0
            if {$name eq "dum"} {
                # gate, source and drain tied together on VDDA (a shorted device)
                rect m1 [expr {$x - $l / 2.0 - 0.26}] [expr {$top($r) - 0.145}] [expr {$x + $l / 2.0 + 0.26}] [expr {$top($r) + $pad_y1}]
                foreach sx [list [expr {$x - $sdx}] [expr {$x + $sdx}]] {
                    via via1 $sx $track_y($r,VDDA)
                    lappend drops($r,VDDA) $sx
                }
                continue
            }
            lassign $nets($name) gate source drain
            foreach sx [list [expr {$x - $sdx}] [expr {$x + $sdx}]] net [list $source $drain] {
                via via1 $sx $track_y($r,$net)
                lappend drops($r,$net) $sx
            }
            lappend active $x
            dict lappend points $name [list $x [expr {$y0 + ($dlo($group) + $dhi($group)) / 2.0}]]
        }
        # the group's gate contacts on one m1 bar; a via1 at its outer end to the gate's m2 stub
        set xa [lindex $active 0]
        set xb [lindex $active end]
        rect m1 [expr {$xa - $pad_half($group)}] [expr {$top($r) + $pad_y0}] [expr {$xb + $pad_half($group)}] [expr {$top($r) + $pad_y1}]
        if {$group eq "mirror"} {
            via via1 $xa $gate_y($r) x
            m2_link $xa $vx(G) $gate_y($r)
            via via1 $vx(G) $gate_y($r) x
        } else {
            via via1 $xb $gate_y($r) x
            m2_link $xb $vx(VCAS) $gate_y($r)
            via via1 $vx(VCAS) $gate_y($r) x
        }
    }
}

# Matching check: each device's centroid on its group's centre (x: the middle slot, y: between the rows' channels).
foreach group {mirror cascode} {
    set cx [expr {([lindex $slots_x($group) 0] + [lindex $slots_x($group) end]) / 2.0}]
    set cy [expr {($top(0) + $top(1)) / 2.0 - $dhi(cascode) + $cell_dy($group) + ($dlo($group) + $dhi($group)) / 2.0}]
    centroid_check $group $cx $cy $points $fingers($group)
}

# Tracks: m2 from each track's drops to its net's vertical, a via1 there.
foreach r {0 1} {
    foreach net $track_order {
        set xs [concat $drops($r,$net) $vx($net)]
        m2_link [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_y($r,$net)
        via via1 $vx($net) $track_y($r,$net) x
    }
}
# The n-well on VDD and its n-tap ring.
rect nwell [expr {$ring_xl - 0.385}] [expr {$ring_lo - 0.385}] [expr {$ring_xr + 0.385}] [expr {$ring_hi + 0.385}]
tap_ring pmos n $ring_xl $ring_lo $ring_xr $ring_hi
set well_lo [expr {$ring_lo - 0.385}]
set cell_hi [expr {$ring_hi + 0.385}]

# ---- MF in its isolated p-well, MFS beside it -----------------------------------------------------------
set cell_xr [expr {$vx(VCAS) + 0.26}]
# The deep n-well 4.5 um under the PMOS well (nwell.7); MF's p-tap ring 0.3 um inside the n-well ring.
set iso_in [expr {1.03 + 0.3}]
set dnw_x2 [expr {$cell_xr - 0.4}]
set mf_x [expr {$dnw_x2 - $iso_in - $ring_edge_x(mf)}]
set dnw_y2 [expr {$well_lo - 4.5}]
set mf_y [expr {$dnw_y2 - $iso_in - $ring_edge_y(mf)}]
set dnw_x1 [expr {$mf_x - $ring_edge_x(mf) - $iso_in}]
set dnw_y1 [expr {$mf_y - $ring_edge_y(mf) - $iso_in}]
place $gen(mf) $mf_x $mf_y
isolated_pwell iso $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
set iso_bar_l [expr {$dnw_x1 + 0.315}]
set iso_bar_t [expr {$dnw_y2 - 0.315}]
set cell_lo [expr {$dnw_y1 - 0.4}]
# MFS: the lower half upright, the upper one flipped, sharing a ring bar, both gate rows beside that bar; the
# column 0.5 um left of MF's n-well, its top 0.4 um under the PMOS well.
set mfs_x [expr {$dnw_x1 - 0.4 - 0.5 - $ring_edge_x(mfs)}]
set mfs_y1 [expr {$well_lo - 0.4 - $ring_edge_y(mfs)}]
set mfs_y0 [expr {$mfs_y1 - 2 * $ring_y(mfs)}]
place $gen(mfs) $mfs_x $mfs_y0
place $gen(mfs) $mfs_x $mfs_y1 v
set cell_xl [expr {$mfs_x - $ring_x(mfs) - 0.115}]

# MF: sources (even strips) and its p-tap ring on GF, drains on VDDA, all gates on one m1 bar (IN).
set mf_track(VDDA) [expr {$mf_y + $chan_y(mf) + 2.0}]
set mf_track(GF) [expr {$mf_y + $chan_y(mf) - 2.0}]
set gf_x [expr {$mfs_x + $ring_x(mfs)}]          ;# GF's m1 vertical, over MFS's right ring bars
set mf_xs(VDDA) [list $iso_bar_l]
set mf_xs(GF) [list $gf_x [expr {$mf_x - $ring_x(mf)}]]
for {set i 0} {$i <= $mf_nf} {incr i} {
    set net [expr {$i % 2 ? "VDDA" : "GF"}]
    set x [expr {$mf_x + [nstrip_x mf $mf_nf $i]}]
    via via1 $x $mf_track($net)
    lappend mf_xs($net) $x
}
foreach net {VDDA GF} {
    m2_link [tcl::mathfunc::min {*}$mf_xs($net)] [tcl::mathfunc::max {*}$mf_xs($net)] $mf_track($net)
}
via via1 $iso_bar_l $mf_track(VDDA) x                     ;# the n-well ring's tap bar (VDDA)
tap_strap [expr {$mf_x - $ring_x(mf)}] [expr {$mf_y - $ring_y(mf)}] [expr {$mf_x - $ring_x(mf)}] [expr {$mf_y + $ring_y(mf)}]
via via1 [expr {$mf_x - $ring_x(mf)}] $mf_track(GF) x     ;# MF's p-tap ring: its body on its source
set mf_gate_y [expr {$mf_y + $gpad_y(mf)}]
set mf_pad_r [expr {$mf_x + [npad_x mf $mf_nf [expr {$mf_nf - 1}]]}]
rect m1 [expr {$mf_x + [npad_x mf $mf_nf 0] - $gpad_half(mf)}] [expr {$mf_gate_y - 0.115}] [expr {$mf_pad_r + $gpad_half(mf)}] [expr {$mf_gate_y + 0.115}]

# MFS: sources and rings on VSS (an m1 strap along both halves' left ring bars), drains on GF, gates on NBIAS.
set mfs_gate(0) [expr {$mfs_y0 + $gpad_y(mfs)}]
set mfs_gate(1) [expr {$mfs_y1 - $gpad_y(mfs)}]
set vss_x [expr {$mfs_x - $ring_x(mfs)}]
foreach h {0 1} y [list [expr {$mfs_y0 + $chan_y(mfs)}] [expr {$mfs_y1 - $chan_y(mfs)}]] {
    set mfs_track($h,VSS) [expr {$y + 1.0}]
    set mfs_track($h,GF) [expr {$y - 1.0}]
    set hx(VSS) [list $vss_x]
    set hx(GF) [list $gf_x]
    for {set i 0} {$i <= $mfs_half_nf} {incr i} {
        set net [expr {$i % 2 ? "GF" : "VSS"}]
        set x [expr {$mfs_x + [nstrip_x mfs $mfs_half_nf $i]}]
        via via1 $x $mfs_track($h,$net)
        lappend hx($net) $x
    }
    foreach net {VSS GF} {
        m2_link [tcl::mathfunc::min {*}$hx($net)] [tcl::mathfunc::max {*}$hx($net)] $mfs_track($h,$net)
    }
    via via1 $vss_x $mfs_track($h,VSS) x
    via via1 $gf_x $mfs_track($h,GF) x
    set pl [expr {$mfs_x + [npad_x mfs $mfs_half_nf 0] - $gpad_half(mfs)}]
    set pr [expr {$mfs_x + [npad_x mfs $mfs_half_nf [expr {$mfs_half_nf - 1}]] + $gpad_half(mfs)}]
    rect m1 $pl [expr {$mfs_gate($h) - 0.115}] $pr [expr {$mfs_gate($h) + 0.115}]
}
tap_strap $vss_x [expr {$mfs_y0 - $ring_y(mfs)}] $vss_x [expr {$mfs_y1 + $ring_y(mfs)}]
# the two gate bars joined across the shared ring bar (li, no contact under the m1)
rect m1 [expr {$mfs_x - 0.2}] [expr {$mfs_gate(0) - 0.115}] [expr {$mfs_x + 0.2}] [expr {$mfs_gate(1) + 0.115}]
# GF's vertical: the MFS drains' tracks and MF's GF track, down to the port on the bottom edge.
rect m1 [expr {$gf_x - 0.16}] $cell_lo [expr {$gf_x + 0.16}] [expr {$mfs_track(1,GF) + 0.16}]
via via1 $gf_x $mf_track(GF) x
# NBIAS: from the upper gate bar's first pad on m2 to the left edge.
set nb_x [expr {$mfs_x + [npad_x mfs $mfs_half_nf 0]}]
via via1 $nb_x $mfs_gate(1) x
m2_link [expr {$cell_xl + 0.185}] $nb_x $mfs_gate(1)

# ---- PMOS verticals and the nets that leave the array ---------------------------------------------------
foreach net {A B} {
    rect m1 [expr {$vx($net) - 0.16}] [expr {$track_y(0,$net) - 0.16}] [expr {$vx($net) + 0.16}] [expr {$track_y(1,$net) + 0.16}]
}
foreach net {G VCAS OUT} {
    set lo [expr {$net eq "OUT" ? $track_y(0,OUT) : $gate_y(0)}]
    rect m1 [expr {$vx($net) - 0.16}] [expr {$lo - 0.16}] [expr {$vx($net) + 0.16}] $cell_hi
}
# VDDA down onto the isolated well's n-tap ring (its top bar, m1), which is on VDDA; MF's drains reach that ring.
rect m1 [expr {$vx(VDDA) - 0.16}] $iso_bar_t [expr {$vx(VDDA) + 0.16}] $cell_hi
# IN: down to the channel under the PMOS well, then on m2 past MF's rings to its gate bar and to CC's top plate.
set ch_y [expr {$well_lo - 1.0}]
rect m1 [expr {$vx(IN) - 0.16}] [expr {$ch_y - 0.16}] [expr {$vx(IN) + 0.16}] $cell_hi
via via1 $vx(IN) $ch_y x
via via1 $mf_pad_r $mf_gate_y x
m2_link $mf_pad_r $vx(IN) $mf_gate_y

# ---- CC over the PMOS array ---------------------------------------------------------------------------
# Flipped (h), so that its top plate's m4 reaches IN's landing on the right; its plate m3 up to the cell's top.
set cap_x [expr {($cell_xl + $cell_xr) / 2.0}]
set cap_y [expr {$cell_hi - $my2}]
place $cap $cap_x $cap_y h
set capm_lo [expr {$cap_y + $cy1}]
# IN's landing 1.4 um under the MIM (capm.11 in Magic's rules: 1.34 um to unrelated m3): via2 and via3 on an
# m3 island, an m4 tab up into the top plate.
set land_top [expr {$capm_lo - 1.4}]
set v2_y [expr {$land_top - 0.17}]
set v3_y [expr {$v2_y - 0.62}]
rect m2 [expr {$vx(IN) - 0.14}] [expr {$v2_y - 0.185}] [expr {$vx(IN) + 0.14}] [expr {$ch_y + 0.185}]
via via2 $vx(IN) $v2_y
rect m3 [expr {$vx(IN) - 0.2}] [expr {$v3_y - 0.2}] [expr {$vx(IN) + 0.2}] $land_top
via via3 $vx(IN) $v3_y
rect m4 [expr {$vx(IN) - 0.2}] [expr {$v3_y - 0.165}] [expr {$vx(IN) + 0.2}] [expr {$capm_lo + 0.6}]
# VSS: a tab of the bottom plate down past the MIM onto the lower MFS half's VSS track (via2 0.1 um clear, capm.8).
set tab_x [expr {$mfs_x + [npad_x mfs $mfs_half_nf 0]}]
rect m3 [expr {$tab_x - 0.2}] [expr {$mfs_track(0,VSS) - 0.165}] [expr {$tab_x + 0.2}] [expr {$capm_lo - 0.1}]
via via2 $tab_x $mfs_track(0,VSS)

# ---- Port labels ----------------------------------------------------------------------------------------
foreach net {IN OUT G VCAS VDDA} {
    box values [um [expr {$vx($net) - 0.16}]] [um [expr {$cell_hi - 0.32}]] [um [expr {$vx($net) + 0.16}]] [um $cell_hi]
    port_label $net metal1
}
box values [um [expr {$ring_xl + 0.5}]] [um [expr {$ring_hi - 0.165}]] [um [expr {$ring_xl + 1.0}]] [um [expr {$ring_hi + 0.165}]]
port_label VDD metal1
box values [um [expr {$gf_x - 0.16}]] [um $cell_lo] [um [expr {$gf_x + 0.16}]] [um [expr {$cell_lo + 0.32}]]
port_label GF metal1
box values [um $cell_xl] [um [expr {$mfs_gate(1) - 0.14}]] [um [expr {$cell_xl + 0.37}]] [um [expr {$mfs_gate(1) + 0.14}]]
port_label NBIAS metal2
box values [um $cell_xl] [um [expr {$mfs_y0 - 1.5}]] [um [expr {$cell_xl + 0.23}]] [um [expr {$mfs_y0 - 1.0}]]
port_label VSS metal1

write_cell stailgm_mirror $out_dir
quit -noprompt
