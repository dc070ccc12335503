# Magic drawing procedures shared by the layout scripts (layout/*.tcl source it from the repository root).
# Coordinates in um, snapped to the 5 nm grid; a script sets `ports` (its schematic's port order) before labelling.

proc um {value} { return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# A square via of the given layer's minimum drawn size, centred on (x, y); via1 gets an m1 pad 0.03 um past
# the via along dir (via.5a): the strips and buses it lands on are 0.23 um wide.
proc via {layer x y {dir y}} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 mcon 0.085} $layer]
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
# A wire of one layer and width along a Manhattan path {x1 y1 x2 y2 ...}; each piece runs half a width past its
# points, so the corners are filled.
proc wire_path {layer width points} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] xa ya xb yb
        rect $layer [expr {min($xa,$xb) - $half}] [expr {min($ya,$yb) - $half}] \
            [expr {max($xa,$xb) + $half}] [expr {max($ya,$yb) + $half}]
    }
}
# An mcon on a kit cell's li pin with its m1 pad, 0.06 um past the cut along x and 0.03 along y (m1.4, m1.5);
# li_via1 adds via1 over it to an m2 pad 0.03 um past the via along y (met2.5), for a vertical m2 wire.
proc li_pad {x y} {
    via mcon $x $y
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
proc li_via1 {x y} {
    li_pad $x $y
    via via1 $x $y x
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
}
# via1 and via2 stacked on (x, y) with the m2 pad both need (via.4a, via2.4a): m1 to m3 in one place. The pad
# runs along dir: y by default, x as a horizontal m2 wire's end (m2_link's) on a horizontal bar.
proc via_stack {x y {dir y}} {
    via via1 $x $y x
    if {$dir eq "x"} {
        rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    } else {
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.225}] [expr {$x + 0.14}] [expr {$y + 0.225}]
    }
    via via2 $x $y
}
# An mcon strip over li (a generator's tap ring bar or resistor head, which carry li only) with m1 0.03 um past
# it across and 0.06 um along (m1.4, m1.5).
proc mcon_bar {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} { set dx 0.03; set dy 0.06 } else { set dx 0.06; set dy 0.03 }
    rect m1 [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}
# Label the box with a net; a net of `ports` becomes a port, numbered in the schematic's port order.
proc port_label {net layer} {
    global ports
    label $net n $layer
    set index [lsearch $ports $net]
    if {$index >= 0} { port make [expr {$index + 1}] }
}
# port_label on a box given in um.
proc label_box {net layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    port_label $net $layer
}
# A label on an m3 wire (0.38 um wide) or an m2 track (0.28 um) centred on (x, y).
proc m3_label {net x y} {
    box values [um [expr {$x - 0.19}]] [um [expr {$y - 0.19}]] [um [expr {$x + 0.19}]] [um [expr {$y + 0.19}]]
    port_label $net metal3
}
proc m2_label {net x y} {
    box values [um [expr {$x - 0.185}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.185}]] [um [expr {$y + 0.14}]]
    port_label $net metal2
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
# Bounding box (um) of some layers of a generated cell.
proc layer_bbox {cell layers} {
    load $cell
    select top cell
    select clear
    select area $layers
    set b [lmap v [select bbox] {expr {$v * 0.005}}]
    select clear
    return $b
}
# A tap bar (p+ in the substrate or n+ in a well: tap, contacts, li, mcon, m1) along a centre line; the
# contacts stop 0.12 um short of the ends, so bars that cross at a ring's corner join as one contact.
proc tap_bar {type x1 y1 x2 y2} {
    if {$y1 == $y2} {
        set lo [list $x1 [expr {$y1 - 0.205}]]; set hi [list $x2 [expr {$y1 + 0.205}]]
        set cut [list [expr {$x1 + 0.12}] [expr {$y1 - 0.085}] [expr {$x2 - 0.12}] [expr {$y1 + 0.085}]]
        set metal [list $x1 [expr {$y1 - 0.165}] $x2 [expr {$y1 + 0.165}]]
    } else {
        set lo [list [expr {$x1 - 0.205}] $y1]; set hi [list [expr {$x1 + 0.205}] $y2]
        set cut [list [expr {$x1 - 0.085}] [expr {$y1 + 0.12}] [expr {$x1 + 0.085}] [expr {$y2 - 0.12}]]
        set metal [list [expr {$x1 - 0.165}] $y1 [expr {$x1 + 0.165}] $y2]
    }
    rect [expr {$type eq "p" ? "psd" : "nsd"}] {*}$lo {*}$hi
    rect li {*}$metal
    rect m1 {*}$metal
    rect [expr {$type eq "p" ? "psc" : "nsc"}] {*}$cut
    rect mcon {*}$cut
}
# A ring of tap bars on centre lines x1..x2, y1..y2; its top and bottom bars are landing places for m3.
proc tap_ring {name type x1 y1 x2 y2} {
    global bars
    tap_bar $type [expr {$x1 - 0.205}] $y1 [expr {$x2 + 0.205}] $y1
    tap_bar $type [expr {$x1 - 0.205}] $y2 [expr {$x2 + 0.205}] $y2
    tap_bar $type $x1 [expr {$y1 - 0.205}] $x1 [expr {$y2 + 0.205}]
    tap_bar $type $x2 [expr {$y1 - 0.205}] $x2 [expr {$y2 + 0.205}]
    set bars($name,bot) [list $x1 $x2 $y1]
    set bars($name,top) [list $x1 $x2 $y2]
}
# m1 with contacts along a generator's li tap bar (0.17 um wide, on a centre line), so the ring can be wired.
proc tap_strap {x1 y1 x2 y2} {
    if {$y1 == $y2} {
        rect m1 $x1 [expr {$y1 - 0.115}] $x2 [expr {$y1 + 0.115}]
        for {set x [expr {$x1 + 0.2}]} {$x <= $x2 - 0.2} {set x [expr {$x + 0.4}]} { via mcon $x $y1 }
    } else {
        rect m1 [expr {$x1 - 0.115}] $y1 [expr {$x1 + 0.115}] $y2
        for {set y [expr {$y1 + 0.2}]} {$y <= $y2 - 0.2} {set y [expr {$y + 0.4}]} { via mcon $x1 $y }
    }
}
# An isolated p-well: deep n-well over x1..x2, y1..y2, its n-well ring from 1.03 um inside the edge (nwell.6) to
# 0.4 um outside (nwell.5a), an n-tap ring on the ring's centre line (bars(name,bot/top) as tap_ring's).
proc isolated_pwell {name x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    set o 0.4; set i 1.03
    rect nwell [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y1 + $i}]
    rect nwell [expr {$x1 - $o}] [expr {$y2 - $i}] [expr {$x2 + $o}] [expr {$y2 + $o}]
    rect nwell [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x1 + $i}] [expr {$y2 + $o}]
    rect nwell [expr {$x2 - $i}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y2 + $o}]
    tap_ring $name n [expr {$x1 + 0.315}] [expr {$y1 + 0.315}] [expr {$x2 - 0.315}] [expr {$y2 - 0.315}]
}
# Matching check of a common-centroid group: points is a dict of device name to finger centres {x y}, counts
# the fingers each device must have. Prints each centroid and rms spread; stops if a count or centroid is off.
proc centroid_check {group cx cy points counts} {
    dict for {name want} $counts {
        set xy [dict get $points $name]
        if {[llength $xy] != $want} { error "$name: [llength $xy] fingers drawn, $want wanted" }
        set sx 0.0; set sy 0.0; set sxx 0.0; set syy 0.0
        foreach point $xy {
            set dx [expr {[lindex $point 0] - $cx}]
            set dy [expr {[lindex $point 1] - $cy}]
            set sx [expr {$sx + $dx}]; set sy [expr {$sy + $dy}]
            set sxx [expr {$sxx + $dx * $dx}]; set syy [expr {$syy + $dy * $dy}]
        }
        if {abs($sx) > 1e-6 || abs($sy) > 1e-6} { error "$name: centroid off its group's centre ($sx, $sy) um" }
        puts [format "%s: %d fingers, centroid at the %s centre (%.2f, %.2f) um, rms spread x %.2f y %.2f um" \
            $name $want $group $cx $cy [expr {sqrt($sxx / $want)}] [expr {sqrt($syy / $want)}]]
    }
}
# The end of every layout script: the cell's size, Magic's full DRC (the Makefile reads the count), the GDS into
# out_dir and .mag views of the cell and its device cells, written from the folder (save with a path renames a cell).
proc write_cell {name out_dir} {
    load $name
    select top cell
    set size [lmap v [box size] {expr {$v * 0.005}}]
    puts "$name size (um): $size, area [format %.1f [expr {[lindex $size 0] * [lindex $size 1]}]] um2"
    drc check
    drc catchup
    puts "Magic DRC errors: [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 1]" }
    gds write $out_dir/$name.gds
    set root [pwd]
    cd $out_dir
    writeall force
    cd $root
}

# ---- Unit fingers on m2 tracks, m3 verticals between them (layout/stailgm_localbias.tcl) ----------------------
# Geometry (um from the origin) of a generator's one-finger cell, S left, D right, gate contact on top: the
# diffusion's half width and y extent, the gate contact's y extent and m1 half width, the S/D strips' offset.
proc finger_geometry {cell l} {
    lassign [layer_bbox $cell ndiff,ndiffc,nmos,pdiff,pdiffc,pmos] x1 dlo half dhi
    lassign [layer_bbox $cell polycont] px1 padlo px2 padhi
    lassign [layer_bbox $cell poly] qx1 poly_lo qx2 poly_hi
    if {abs($half - ($l / 2.0 + 0.29)) > 0.003 || abs($px2 - max(0.085, $l / 2.0 - 0.08)) > 0.003} {
        error "$cell: diffusion to $half, gate contact to $px2 um; expected [expr {$l / 2.0 + 0.29}],\
            [expr {max(0.085, $l / 2.0 - 0.08)}]"
    }
    return [dict create l $l half $half dlo $dlo dhi $dhi padlo $padlo padhi $padhi poly_hi $poly_hi \
        sdx [expr {$l / 2.0 + 0.145}] pad_half [expr {$px2 + 0.06}]]
}
# Slot centres of n unit fingers (diffusion half width half) at a pitch, from a left diffusion edge.
proc slot_centres {x_left half pitch n} {
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$x_left + $half + $i * $pitch}] }
    return $xs
}
# Rows of one finger geometry stacked from a floor (the lowest via pad's lower edge), tracks 0.46 um apart: row
# origins row_y(group,r); tracks track_y(group,r,net) of the S/D nets under each row (the first nearest the
# diffusion) and track_y(group,r,g,net) of the gate nets over it. Returns the top of the highest via pad.
proc track_rows {group geom rows sd_nets gate_nets floor} {
    global track_y row_y
    set dlo [dict get $geom dlo]
    set padhi [dict get $geom padhi]
    set nsd [llength $sd_nets]
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$floor + 0.16 - $dlo + 0.35 + ($nsd - 1) * 0.46}]
        set row_y($group,$r) $y0
        foreach net $sd_nets j [lsearch -all $sd_nets *] {
            set track_y($group,$r,$net) [expr {$y0 + $dlo - 0.35 - $j * 0.46}]
        }
        set top [expr {$y0 + $padhi + 0.03}]
        foreach net $gate_nets j [lsearch -all $gate_nets *] {
            set track_y($group,$r,g,$net) [expr {$y0 + $padhi + 0.38 + $j * 0.46}]
            set top [expr {$track_y($group,$r,g,$net) + 0.16}]
        }
        set floor [expr {$top + 0.25}]
    }
    return $top
}
# Tracks: m2 wires on track_y(id). track_drop puts a via1 on one (a strip or gate riser, a ring bar under it),
# track_land a via2 (an m3 vertical); draw_tracks runs each track's m2 across all of them.
proc track_drop {id x} {
    global track_y track_drops
    via via1 $x $track_y($id)
    lappend track_drops($id) $x
}
proc track_land {id x} {
    global track_y track_lands
    via via2 $x $track_y($id)
    lappend track_lands($id) $x
}
proc draw_tracks {} {
    global track_y track_drops track_lands
    foreach id [lsort [array names track_y]] {
        set xs {}
        if {[info exists track_drops($id)]} { lappend xs {*}$track_drops($id) }
        if {[info exists track_lands($id)]} { lappend xs {*}$track_lands($id) }
        if {[llength $xs] == 0} { error "track $id: no vias" }
        m2_link [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_y($id)
    }
}
# One unit finger (geometry from finger_geometry) at (x, y0), wired: gate, source and drain each name a track,
# "" for none, or {bar Y} for a strip run on m1 to a tap bar's centre line. Tie diode joins the gate contact to
# the drain strip; dummy joins it to both strips, which go to the source's track.
proc finger {cell geom x y0 gate source drain {tie ""}} {
    global track_y
    dict with geom {}
    place $cell $x $y0
    set tie_lo [expr {$y0 + $dhi - 0.145}]
    set tie_hi [expr {$y0 + $padhi + 0.03}]
    if {$tie eq "dummy"} {
        rect m1 [expr {$x - $sdx - 0.115}] $tie_lo [expr {$x + $sdx + 0.115}] $tie_hi
        set drain $source
    } elseif {$tie eq "diode"} {
        rect m1 [expr {$x + $pad_half - 0.2}] $tie_lo [expr {$x + $sdx + 0.115}] $tie_hi
    }
    set strip_top [expr {$y0 + $dlo + 0.1}]
    foreach sx [list [expr {$x - $sdx}] [expr {$x + $sdx}]] net [list $source $drain] {
        if {$net eq ""} continue
        if {[lindex $net 0] eq "bar"} {
            rect m1 [expr {$sx - 0.115}] [lindex $net 1] [expr {$sx + 0.115}] $strip_top
            continue
        }
        rect m1 [expr {$sx - 0.115}] [expr {$track_y($net) - 0.16}] [expr {$sx + 0.115}] $strip_top
        track_drop $net $sx
    }
    if {$gate ne ""} {
        # riser off the gate centre for long gates (as the steer rows), its width within the contact's m1
        set gx [expr {$x - max(0.0, $l / 2.0 - 0.3)}]
        set rh [expr {min(0.2, $pad_half)}]
        rect m1 [expr {$gx - $rh}] [expr {$y0 + $padlo - 0.03}] [expr {$gx + $rh}] [expr {$track_y($gate) + 0.16}]
        track_drop $gate $gx
    }
}
# An m3 vertical of net near x_want: via2 on the m2 tracks given, via1 and via2 (via_stack) on the m1 bars given
# ({y x1 x2 xs dir}: centre line, extent, x of m2 to keep 0.45 um clear, via_stack's pad direction, default y),
# from ylo to yhi (default: its landings).
# x is the first on a 0.05 um grid with no via1 of a landing track within 0.45 um and every other net's m3 in
# m3_keep ({net x1 y1 x2 y2 gap}) at its gap; the vertical joins m3_keep at 0.34 um (m3 0.3 apart).
proc m3_vertical {net x_want tracks {bars {}} {ylo ""} {yhi ""}} {
    global track_y track_drops m3_keep
    set ys {}
    foreach id $tracks { lappend ys $track_y($id) }
    foreach b $bars { lappend ys [lindex $b 0] }
    if {$ylo eq ""} { set ylo [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] }
    if {$yhi eq ""} { set yhi [expr {[tcl::mathfunc::max {*}$ys] + 0.165}] }
    for {set k 0} {$k < 4000} {incr k} {
        set x [expr {$x_want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.05}]
        set free 1
        foreach id $tracks {
            if {![info exists track_drops($id)]} continue
            foreach vx $track_drops($id) { if {abs($vx - $x) < 0.45} { set free 0 } }
        }
        foreach b $bars {
            lassign $b by bx1 bx2 bxs
            if {$x < $bx1 + 0.5 || $x > $bx2 - 0.5} { set free 0 }
            foreach vx $bxs { if {abs($vx - $x) < 0.45} { set free 0 } }
        }
        foreach r $m3_keep {
            lassign $r rnet rx1 ry1 rx2 ry2 gap
            if {$rnet eq $net} continue
            set dx [expr {max($rx1 - ($x + 0.19), ($x - 0.19) - $rx2)}]
            set dy [expr {max($ry1 - $yhi, $ylo - $ry2)}]
            if {max($dx, $dy) < $gap} { set free 0; break }
        }
        if {$free} break
    }
    if {!$free} { error "$net: no free place for its vertical near $x_want" }
    foreach id $tracks { track_land $id $x }
    foreach b $bars {
        set dir [lindex $b 4]
        via_stack $x [lindex $b 0] [expr {$dir eq "" ? "y" : $dir}]
    }
    rect m3 [expr {$x - 0.19}] $ylo [expr {$x + 0.19}] $yhi
    lappend m3_keep [list $net [expr {$x - 0.19}] $ylo [expr {$x + 0.19}] $yhi 0.34]
    return $x
}
