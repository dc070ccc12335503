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
# via1 and via2 stacked on (x, y) with the m2 pad both need (via.4a, via2.4a): m1 to m3 in one place.
proc via_stack {x y} {
    via via1 $x $y x
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.225}] [expr {$x + 0.14}] [expr {$y + 0.225}]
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
