# stailgm_cell: one multiplier cell assembled from the drawn blocks, the eight ON gates (kit cells) and VDDA's
# 22 x 22 um MIM, routed on m2 to m4 by this script. Outline 301.5 x 204 um (origin at the lower left), its width
# from the top row's blocks; XP XN YP YN on the left edge, outputs, bias currents and wake lines on the right; VSS
# straps left and bottom, VDD right and top.
set out_dir build/layout
file mkdir $out_dir
source layout/magic_lib.tcl
set ports {VDD VDD_LOGIC VSS XP XN YP YN IB IBF IBY ON SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP OUTN
    GPF GPM GNF GNM}
snap internal
addpath $out_dir

# ---- Block ports, read from the blocks' .mag views (labels that are ports), in um --------------------------------
proc mag_ports {cell} {
    set ports {}
    set lines [split [read [set f [open build/layout/$cell.mag]]] "\n"]
    close $f
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        set line [lindex $lines $i]
        if {![string match "port *" [lindex $lines [expr {$i + 1}]]]} continue
        if {[lindex $line 0] eq "rlabel"} {
            lassign [lrange $line 1 6] layer x1 y1 x2 y2
            set name [lindex $line 7]
        } elseif {[lindex $line 0] eq "flabel"} {
            lassign [lrange $line 1 7] layer sticky x1 y1 x2 y2
            set name [lindex $line end]
        } else continue
        dict set ports $name [list $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    }
    return $ports
}
# Place a block (orientation 0, or h: mirrored left to right) with its own origin at (x, y); pin(inst,PORT) is the
# port label's centre in the cell, pin_layer(inst,PORT) its metal.
proc place_block {inst cell x y {orient 0}} {
    global pin pin_layer
    place $cell $x $y $orient
    dict for {name rec} [mag_ports $cell] {
        lassign $rec layer x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set pin($inst,$name) [list [expr {$orient eq "h" ? $x - $cx : $x + $cx}] [expr {$y + ($y1 + $y2) / 2.0}]]
        set pin_layer($inst,$name) $layer
    }
}
proc px {key} { global pin; return [lindex $pin($key) 0] }
proc py {key} { global pin; return [lindex $pin($key) 1] }

# ---- Floorplan (um; the outline is 0..W x 0..H) ------------------------------------------------------------------
#   +----------------------------------------------+-+---------------------------------+--+
#   | VDD strap (m4)                                                                     |
#   |  top strip: YP, YN, PBIAS and VDDA on m4       | |                                 |V |
#   | +--------------------------------------------+g| stailgm_localbias (103 x 109)   |D |
#   |V| stailgm_steer (176 x 88)                   |a|  IB, IBF, IBY out on m4 to the  |D |
#   |S|                                            |p|  right edge                     |  |
#   |S+--------------------------------------------+-+---------------------------------+  |
#   | |channel: tails, DP, DN, bias lines on m2 tracks, m3 drops; sleep and clamp in it |  |
#   | +---------------------+ +-----+-----+ +----------------+  gates' I/O tracks      |  |
#   | | stailgm_eltp        | |mirp |mirn | | casbias        |  header_drive  header   |  |
#   | | XP, XN from the left| |     |     | |                |  ON gates under the MIM |  |
#   | +---------------------+ +-----+-----+ +----------------+                         |  |
#   | VSS strap (m4)                                                                     |
#   +------------------------------------------------------------------------------------+
# The gap between steer and local bias carries the wake and bias lines between the channel and the top row on m3.
# The top row sets the width: the Y side where its tail ports meet the core's, the gap, the local bias and the VDD
# strap; the bottom row's right zone (cascode bias, headers, ON gates, MIM) keeps its place from the right edge.
set steer_x 92.2      ;# the Y side's TA3 drop shares a via2 with the core's, its other drops 1.1 um or more from them
set steer_y 91.205
set lb_y 91.225
lassign [cell_bbox stailgm_steer] sx1 sy1 sx2 sy2
lassign [cell_bbox stailgm_localbias] bx1 by1 bx2 by2
set steer_right [expr {$steer_x + $sx2}]
# 9.6 um or more between the two blocks for the gap's nine verticals, 3.5 um from the local bias to the right edge
# (the VDD strap over it), the width rounded up to 0.5 um; at least 301.5 um, which the bottom row's blocks and
# its right zone need
set W [expr {max(301.5, ceil(($steer_right + 9.645 + ($bx2 - $bx1) + 3.505) * 2.0) / 2.0)}]
set H 204.0
set lb_x [expr {$W - 3.505 - $bx2}]
set zone [expr {$W - 85.5}]           ;# the bottom right zone's left edge: the cascode bias

cellname create stailgm_cell
load stailgm_cell
snap internal
set eltp_x 77.75      ;# its tail ports 1.1 um or more from the steer's, so their drops pass each other
place_block eltp stailgm_eltp $eltp_x 50.1
place_block steer stailgm_steer $steer_x $steer_y
place_block sleep stailgm_sleep 96.0 83.0
place_block mirp stailgm_mirror 128.4 51.55
place_block mirn stailgm_mirror 180.99 51.55 h   ;# mirrored: inputs and outputs meet in the middle; 6.5 um apart for
                                                  # their followers' deep n-wells (dnwell.3)
place_block clamp stailgm_clamp 151.0 85.5
place_block lb stailgm_localbias $lb_x $lb_y
place_block cas stailgm_casbias $zone 44.0
set drive_x0 [expr {$zone + 21.0}]
place_block drive stailgm_header_drive $drive_x0 30.0 180   ;# its ports up, TG next to the header
place_block hdr stailgm_header [expr {$zone + 28.0}] 24.0
# the headers' drive is turned 180 degrees: its pins as mag_ports gives them are mirrored in y too
foreach key [array names pin drive,*] {
    set name [lindex [split $key ,] 1]
    lassign [dict get [mag_ports stailgm_header_drive] $name] layer x1 y1 x2 y2
    set pin($key) [list [expr {$drive_x0 - ($x1 + $x2) / 2.0}] [expr {30.0 - ($y1 + $y2) / 2.0}]]
}

# ---- Via stacks and wires --------------------------------------------------------------------------------
# A via stack at (x, y) from metal lo to metal hi (1..4), each via with its pads (enclosures met all round;
# an m3 pad between via2 and via3 at least 0.24 um2).
proc stack {x y lo hi} {
    for {set m $lo} {$m < $hi} {incr m} {
        switch $m {
            1 { rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
            2 { rect m2 [expr {$x - 0.14}] [expr {$y - 0.225}] [expr {$x + 0.14}] [expr {$y + 0.225}]
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                set h [expr {$hi > 3 ? 0.25 : 0.19}]
                rect m3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
            3 { rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
                rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
                rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
        }
    }
}
proc hline {layer y x1 x2 {w 0.3}} { rect $layer [expr {min($x1,$x2)}] [expr {$y - $w / 2.0}] [expr {max($x1,$x2)}] [expr {$y + $w / 2.0}] }
proc vline {layer x y1 y2 {w 0.38}} { rect $layer [expr {$x - $w / 2.0}] [expr {min($y1,$y2)}] [expr {$x + $w / 2.0}] [expr {max($y1,$y2)}] }

# ---- Supply straps: VSS along the left and bottom edges, VDD along the right and top (m4, 3 um) -----------------
# A column stacks the cells alternately flipped, so that each strap meets its own net.
rect m4 0 0 [expr {$W - 4.0}] 3.0
rect m4 0 0 3.0 [expr {$H - 4.0}]
rect m4 [expr {$W - 3.0}] 0 $W $H
rect m4 4.0 [expr {$H - 3.0}] $W $H

# ---- Channel: m2 tracks (one a net), m3 drops onto them ------------------------------------------------------
# track(net) is its y; drops(net) lists {x y_from} m3 verticals that end on the track with a via2.
set track_pitch 0.55
set channel_nets {DP DN TA1 TA2 TA3 TB1 TB2 TB3 NBIAS VDDA VDD PBIAS IBF SLEEP FAST FAST_B}
foreach net $channel_nets k [lsearch -all $channel_nets *] { set track($net) [expr {72.5 + $k * $track_pitch}] }
# tracks clear of the tails' x range (left of x 101) share the tails' rows
set track(VCAS) $track(TA1)
# OUTP and OUTN a track apart, CLAMP between them: side by side they coupled 15.8 fF, which a neighbour's step on the
# column's buses doubles into each tap (column_crosstalk 1.43% at ff hot; 1.27% so; design notes)
set track(OUTP) $track(TA2)
set track(OUTN) $track(TB1)
set track(CLAMP) $track(TA3)
set track(CLAMP_B) $track(TB2)
set track(SLEEP_B) $track(TB3)
proc drop {net x y_from {w 0.38}} {
    global drops track
    lappend drops($net) [list $x $y_from $w]
}
# points on a track that are reached otherwise (an m1 stub's via1, a wide via, a strap)
proc touch {net x} { global touches; lappend touches($net) $x }

# ---- Tails TA1-3, TB1-3: the core's ports up, the Y side's down, the asleep holds' down, onto one track each -----
foreach net {TA1 TA2 TA3 TB1 TB2 TB3} {
    drop $net [px eltp,$net] [py eltp,$net]
    drop $net [px steer,$net] [py steer,$net]
    # the holds' m2 ports run down out of the block to a via2, their m3 drops from there
    set x [px sleep,$net]
    vline m2 $x [py sleep,$net] 80.6 0.28
    stack $x 80.6 2 3
    drop $net $x 80.6
}
# ---- DP, DN: the core's outputs to the mirrors' inputs (m1 stubs at the mirrors' top edge, via1 on the track) -----
foreach net {DP DN} mir {mirp mirn} {
    drop $net [px eltp,$net] [py eltp,$net]
    set x [px $mir,IN]
    vline m1 $x 70.3 [expr {$track($net) + 0.16}] 0.32
    stack $x $track($net) 1 2
    touch $net $x
}
# ---- The mirrors' other top pins: m1 stubs to their tracks ----------------------------------------------------
foreach mir {mirp mirn} out {OUTP OUTN} {
    foreach port {VDDA OUT VCAS} net [list VDDA $out VCAS] {
        set x [px $mir,$port]
        vline m1 $x 70.3 [expr {$track($net) + 0.16}] 0.32
        stack $x $track($net) 1 2
        touch $net $x
    }
    # VDD: its port lies under the mirror's m3 plate: via1 there, m2 up, via2 1.34 um clear of the mirror's capm (capm.11)
    set x [px $mir,VDD]
    stack $x 70.1 1 2
    vline m2 $x 70.1 71.85 0.28
    stack $x 71.85 2 3
    drop VDD $x 71.85
}
# ---- NBIAS: the Y side's diode, the mirrors' (m2 at their outer edges), the cascode bias, the local bias ---------
drop NBIAS [px steer,NBIAS] [py steer,NBIAS]
foreach mir {mirp mirn} dx {-0.85 0.85} {
    set x [expr {[px $mir,NBIAS] + $dx}]
    set y [py $mir,NBIAS]
    hline m2 $y [px $mir,NBIAS] $x 0.28
    stack $x $y 2 3
    drop NBIAS $x $y
}
stack [px cas,NBIAS] [py cas,NBIAS] 2 3
drop NBIAS [px cas,NBIAS] [py cas,NBIAS]
# ---- VCAS: the cascode bias's m3 port runs up out of its block to the track -----------------------------------
drop VCAS [px cas,VCAS] [py cas,VCAS]
# ---- Clamp: OUTP and OUTN out to its left on m2, CLAMP and CLAMP_B down from its foot, VDD on m2 down --------------
foreach net {OUTP OUTN} x {149.1 148.4} {
    set y [py clamp,$net]
    hline m2 $y [px clamp,$net] [expr {$x - 0.2}] 0.28
    stack $x $y 2 3
    drop $net $x $y
}
foreach net {CLAMP CLAMP_B} { drop $net [px clamp,$net] [py clamp,$net] }
# VSS (its nfet's p-tap ring): m2 out left under its m3, m4 up to the Y side's ring above
set x [expr {[px clamp,VSS] - 0.7}]
set y [py clamp,VSS]
stack $x $y 1 2
hline m2 $y 147.5 $x 0.28
stack 147.5 $y 2 4
vline m4 147.5 $y [py steer,VSS] 0.4
stack 147.5 [py steer,VSS] 1 4
set x [expr {[px clamp,VDD] + 0.6}]
stack $x [py clamp,VDD] 1 2
vline m2 $x [py clamp,VDD] 80.6 0.28
stack $x 80.6 2 3
drop VDD $x 80.6
# ---- Asleep holds: PBIAS, IBF (m2 ports, as the tails), SLEEP (m1 bar), VDDA (m3 bar), VDD (its well ring) ---------
foreach net {PBIAS IBF} {
    set x [px sleep,$net]
    vline m2 $x [py sleep,$net] 80.6 0.28
    stack $x 80.6 2 3
    drop $net $x 80.6
}
stack [px sleep,SLEEP] [py sleep,SLEEP] 1 3
drop SLEEP [px sleep,SLEEP] [py sleep,SLEEP]
drop VDDA [expr {[px sleep,VDDA] + 5.6}] [py sleep,VDDA]
set sleep_vdd [list [expr {[px sleep,VDD] - 7.1}] 86.0]
stack {*}$sleep_vdd 1 3
drop VDD {*}$sleep_vdd
# VSS: the holds' p-tap ring on m4 to the left strap
set x [expr {[px sleep,VSS] - 6.3}]
stack $x [py sleep,VSS] 1 4
hline m4 [py sleep,VSS] 1.5 $x 0.6
# SLEEP_B and CLAMP_B of the holds, boxed in by their m3, leave on m4 over the Y side to the gap
stack [px sleep,SLEEP_B] [py sleep,SLEEP_B] 1 4
set clamp_b_tap [expr {[px sleep,CLAMP_B] + 4.3}]
stack $clamp_b_tap [py sleep,CLAMP_B] 3 4
# ---- GPM, GNM: the holds' mirror-gate bars, m4 across the channel to the right edge, m3 drops to the mirror gates ----
foreach net {GPM GNM} tap_dx {-0.8 6.2} y {79.9 80.6} mir {mirp mirn} {
    set tx [expr {96.0 + $tap_dx}]   ;# on the bar, clear of SLEEP_B's stack at the holds' axis
    stack $tx [py sleep,$net] 3 4
    wire_path m4 0.3 [list $tx [py sleep,$net] $tx $y [expr {$W - 4.2}] $y]
    stack [expr {$W - 4.2}] $y 3 4
    hline m3 $y [expr {$W - 4.2}] $W 0.38
    # the gate's m1 stub, then m2 out past the mirror's capm (its m3 1.34 um clear, capm.11) to the m3 drop
    set gx [px $mir,G]
    set dx [expr {$mir eq "mirp" ? 124.4 : [px $mir,G] + 1.855}]
    vline m1 $gx 70.3 71.26 0.32
    stack $gx 71.1 1 2
    hline m2 71.1 $gx $dx 0.28
    stack $dx 71.1 2 3
    vline m3 $dx 71.1 $y
    stack $dx $y 3 4
    set edge_pin($net) [list metal3 $y]
}

# ---- The gap between the Y side and the local bias: m3 verticals up from the channel -------------------------------
set gap_x {}
# from the local bias's left edge; VDDA's 1 um wide drop 0.3 um clear of mirn's NBIAS drop under the gap. PBIAS between
# IBF and NBIAS, away from FAST: beside FAST (7.2 fF) the FAST edge kicked PBIAS 5 mV at the wake's end and READY read
# 2.6% FS at ss cold; here FAST couples 0.4 fF (design notes, the drawn cell in the macro)
foreach {net dx} {VDDA 1.85 SLEEP 2.95 CLAMP_B 3.7 SLEEP_B 4.45 FAST_B 5.2 FAST 5.95 IBF 6.7 PBIAS 7.45 NBIAS 8.2} {
    dict set gap_x $net [expr {$lb_x - 10.025 + $dx}]
}
# the local bias's m2 wake ports run left out of it to their verticals (via2 with its m2 pad along the wire)
foreach net {SLEEP SLEEP_B FAST_B} {
    set x [dict get $gap_x $net]
    set y [py lb,$net]
    hline m2 $y $x [px lb,$net] 0.28
    rect m2 [expr {$x - 0.225}] [expr {$y - 0.14}] [expr {$x + 0.225}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}
drop SLEEP_B [dict get $gap_x SLEEP_B] [py lb,SLEEP_B]
drop FAST_B [dict get $gap_x FAST_B] [py lb,FAST_B]
# SLEEP on to the Y side's port and the top strip
set x [dict get $gap_x SLEEP]
drop SLEEP $x 182.2
stack $x 182.2 3 4
wire_path m4 0.4 [list $x 182.2 [px steer,SLEEP] 182.2 [px steer,SLEEP] [py steer,SLEEP]]
stack [px steer,SLEEP] [py steer,SLEEP] 3 4
# SLEEP_B and CLAMP_B over the Y side's foot to the holds
set x [dict get $gap_x SLEEP_B]
stack $x 93.5 3 4
wire_path m4 0.4 [list $x 93.5 [px sleep,SLEEP_B] 93.5 [px sleep,SLEEP_B] [py sleep,SLEEP_B]]
set x [dict get $gap_x CLAMP_B]
drop CLAMP_B $x 92.5
stack $x 92.5 3 4
wire_path m4 0.4 [list $x 92.5 $clamp_b_tap 92.5 $clamp_b_tap [py sleep,CLAMP_B]]
# FAST, PBIAS, IBF, NBIAS: m4 from their verticals into the local bias, via3 onto its m3 lines
foreach {net lx ly} {FAST 18.825 70.0 PBIAS 6.8 59.6 IBF 5.0 58.5} {
    set x [dict get $gap_x $net]
    set tx [expr {$lb_x + $lx}]
    set ty [expr {$lb_y + $ly}]
    drop $net $x $ty
    stack $x $ty 3 4
    hline m4 $ty $x $tx 0.4
    stack $tx $ty 3 4
}
set x [dict get $gap_x NBIAS]
drop NBIAS $x [py lb,NBIAS]
stack $x [py lb,NBIAS] 3 4
hline m4 [py lb,NBIAS] $x [px lb,NBIAS] 0.4
stack [px lb,NBIAS] [py lb,NBIAS] 3 4

# ---- VDDA: the gap's wide vertical up to the top strip, to the Y side's port and the local bias's top bar -------------
set x [dict get $gap_x VDDA]
drop VDDA $x 190.5 1.0
stack $x 183.4 3 4
stack $x 190.5 3 4
wire_path m4 0.8 [list $x 183.4 [px steer,VDDA] 183.4 [px steer,VDDA] [py steer,VDDA]]
stack [px steer,VDDA] [py steer,VDDA] 3 4
set tx [expr {$lb_x + 12.0}]
set ty [expr {$lb_y + 107.45}]
wire_path m4 0.8 [list $x 190.5 $tx 190.5 $tx $ty]
stack $tx $ty 1 4
# ---- PBIAS: the local bias's line at its top to the Y side's port over the top strip -------------------------------
set tx [expr {$lb_x + 6.8}]
set ty [expr {$lb_y + 106.8}]
stack $tx $ty 3 4
wire_path m4 0.4 [list $tx $ty [px steer,PBIAS] $ty [px steer,PBIAS] [py steer,PBIAS]]
stack [px steer,PBIAS] [py steer,PBIAS] 3 4
# ---- IB, IBF, IBY: m4 from the local bias's lines to the right edge, m3 under the VDD strap ----------------------
foreach {net lx ly} {IB 3.0 92.255 IBF 5.0 96.2 IBY 80.83 94.255} {
    set tx [expr {$lb_x + $lx}]
    set ty [expr {$lb_y + $ly}]
    stack $tx $ty 3 4
    hline m4 $ty $tx [expr {$W - 4.2}] 0.4
    stack [expr {$W - 4.2}] $ty 3 4
    hline m3 $ty [expr {$W - 4.2}] $W 0.38
    set edge_pin($net) [list metal3 $ty]
}
# ---- VDD of the local bias: its top bar up to the VDD strap --------------------------------------------------------
set tx [expr {$lb_x + 60.0}]
set ty [expr {$lb_y + 106.985}]
stack $tx $ty 1 4
vline m4 $tx $ty [expr {$H - 1.5}] 1.0

# ---- YP, YN: the Y side's top ports to the left edge -----------------------------------------------------------
foreach net {YN YP} y {184.0 185.5} {
    stack [px steer,$net] [py steer,$net] 3 4
    wire_path m4 0.4 [list [px steer,$net] [py steer,$net] [px steer,$net] $y 4.8 $y]
    stack 4.8 $y 3 4
    hline m3 $y 0 4.8 0.38
    set edge_pin($net) [list metal3 $y]
}
# ---- XP, XN: the left edge to the core's inputs on m4 over it --------------------------------------------------
foreach net {XN XP} y {26.3 28.3} x0 {34.0 33.0} {
    hline m3 $y 0 $x0 0.38
    stack $x0 $y 3 4
    wire_path m4 0.4 [list $x0 $y [px eltp,$net] $y [px eltp,$net] [py eltp,$net]]
    stack [px eltp,$net] [py eltp,$net] 3 4
    set edge_pin($net) [list metal3 $y]
}

# ---- VSS: the core's and the Y side's rings to the left strap, the Y side's ring to the local bias's ------------------
foreach {x y} [list 35.85 70.2 [px steer,VSS] [expr {[py steer,VSS] + 0.05}]] {
    stack $x $y 1 4
    hline m4 $y 1.5 $x 0.6
}
rect m1 [expr {$steer_right - 0.45}] 100.0 [expr {$lb_x + 0.1}] 101.0
foreach mir {mirp mirn} {
    stack [px $mir,VSS] [py $mir,VSS] 1 4
    vline m4 [px $mir,VSS] 1.5 [py $mir,VSS] 0.6
}
stack [px cas,VSS] [py cas,VSS] 2 4
vline m4 [px cas,VSS] 1.5 [py cas,VSS] 0.6

# ---- Bottom right: the ON gates under VDDA's MIM, the headers and their drive, the cascode bias ---------------------
# MIM (xcdd): top plate VDDA on m4, bottom plate VSS on m3 (its via3 column and m4 strip at the right).
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22 nx 1 ny 1]
lassign [layer_bbox $mim capm] cx1 cy1 cx2 cy2
if {abs($cx1 + 11.73) > 0.003 || abs($cy2 - 11.0) > 0.003} { error "$mim: capm $cx1..$cx2, $cy1..$cy2" }
load stailgm_cell
set mim_x [expr {$zone + 68.0}]
set mim_y 16.6
place $mim $mim_x $mim_y
rect m4 [expr {$mim_x + 11.4}] 1.5 [expr {$mim_x + 11.91}] $mim_y
# Kit gates in one row under the MIM's lower plate (digital, li and m1 only), taps at both ends. Each gate: cell,
# width, wake line in, output net.
set gates {
    sky130_fd_sc_hd__or2b_1 2.76 CLAMP_B
    sky130_fd_sc_hd__and2_1 2.30 CLAMP
    sky130_fd_sc_hd__or2b_1 2.76 FAST_B
    sky130_fd_sc_hd__and2_1 2.30 FAST
    sky130_fd_sc_hd__or2b_1 2.76 PWR_B
    sky130_fd_sc_hd__and2_1 2.30 PWR
    sky130_fd_sc_hd__and2_1 2.30 SLEEP_B
    sky130_fd_sc_hd__or2b_1 2.76 SLEEP
}
set row_x [expr {$zone + 57.9}]
set row_y 24.1
place sky130_fd_sc_hd__tapvpwrvgnd_1 $row_x $row_y
set x [expr {$row_x + 0.46}]
# pins in the kit cells' own coordinates: A (wake line), B or B_N (ON), X
set kit_pins {sky130_fd_sc_hd__or2b_1 {1.155 2.21 0.235 1.19 2.535 1.87}
    sky130_fd_sc_hd__and2_1 {0.69 1.19 1.15 1.19 2.07 1.53}}
foreach {cell width net} $gates {
    place $cell $x $row_y
    lassign [dict get $kit_pins $cell] ax ay bx by xx xy
    set gate_pin($net,in) [list [expr {$x + $ax}] [expr {$row_y + $ay}]]
    set gate_pin($net,on) [list [expr {$x + $bx}] [expr {$row_y + $by}]]
    set gate_pin($net,out) [list [expr {$x + $xx}] [expr {$row_y + $xy}]]
    set x [expr {$x + $width}]
}
place sky130_fd_sc_hd__tapvpwrvgnd_1 $x $row_y
set row_end [expr {$x + 0.46}]
# VGND to the MIM's lower plate (VSS) right of its capm; VPWR (VDD_LOGIC) up on m2 at the left tap
stack [expr {$row_end - 0.23}] $row_y 1 3
set vpwr_x [expr {$row_x + 0.23}]
stack $vpwr_x [expr {$row_y + 2.72}] 1 2

# The gates' tracks over the MIM, 0.8 um apart: outputs on m4 to the left, inputs on m3 from the right edge. Each pin
# rises on m2 (0.465 um apart at the closest, too close for m3) to its track.
set gate_tracks {SLEEP PWR VDD_LOGIC SLEEP_B CLAMP CLAMP_B FAST FAST_B ON CLAMP_B_in CLAMP_in FAST_B_in FAST_in
    PWR_B_in PWR_in SLEEP_B_in SLEEP_in}
foreach name $gate_tracks k [lsearch -all $gate_tracks *] { set gate_y($name) [expr {31.6 + 0.8 * $k}] }
proc pin_riser {x y y_track hi} {
    li_via1 $x $y
    vline m2 $x $y $y_track 0.28
    # via2 with its m2 pad along the riser, so that risers 0.465 um apart keep their spacing
    rect m2 [expr {$x - 0.14}] [expr {$y_track - 0.225}] [expr {$x + 0.14}] [expr {$y_track + 0.225}]
    rect via2 [expr {$x - 0.14}] [expr {$y_track - 0.14}] [expr {$x + 0.14}] [expr {$y_track + 0.14}]
    if {$hi == 3} {
        rect m3 [expr {$x - 0.19}] [expr {$y_track - 0.165}] [expr {$x + 0.19}] [expr {$y_track + 0.165}]
    } else {
        rect m3 [expr {$x - 0.25}] [expr {$y_track - 0.25}] [expr {$x + 0.25}] [expr {$y_track + 0.25}]
        rect via3 [expr {$x - 0.16}] [expr {$y_track - 0.16}] [expr {$x + 0.16}] [expr {$y_track + 0.16}]
        rect m4 [expr {$x - 0.2}] [expr {$y_track - 0.2}] [expr {$x + 0.2}] [expr {$y_track + 0.2}]
    }
}
set on_xs {}
foreach {cell width net} $gates {
    lassign $gate_pin($net,in) x y
    pin_riser $x $y $gate_y(${net}_in) 3
    hline m3 $gate_y(${net}_in) $x $W 0.3
    set edge_pin($net) [list metal3 $gate_y(${net}_in)]
    lassign $gate_pin($net,on) x y
    pin_riser $x $y $gate_y(ON) 3
    lappend on_xs $x
    if {$net eq "PWR_B"} continue      ;# PWR_B_CELL drives nothing in the cell
    lassign $gate_pin($net,out) x y
    pin_riser $x $y $gate_y($net) 4
    set out_x($net) $x
}
hline m3 $gate_y(ON) [lindex $on_xs 0] $W 0.3
set edge_pin(ON) [list metal3 $gate_y(ON)]
# VDD_LOGIC: the rail's riser, the drive's pin, m4 to the edge, m3 under the VDD strap
vline m2 $vpwr_x [expr {$row_y + 2.72}] $gate_y(VDD_LOGIC) 0.28
stack $vpwr_x $gate_y(VDD_LOGIC) 2 4

# Headers' drive (turned 180 degrees, ports up) and the headers: TG on m3 under the header, MG on m4 round the drive.
foreach net {SLEEP PWR VDD_LOGIC} {
    set x [px drive,$net]
    vline m2 $x [py drive,$net] $gate_y($net) 0.28
    stack $x $gate_y($net) 2 4
    set drive_x($net) $x
}
hline m4 $gate_y(VDD_LOGIC) $drive_x(VDD_LOGIC) [expr {$W - 4.2}] 0.3
stack [expr {$W - 4.2}] $gate_y(VDD_LOGIC) 3 4
hline m3 $gate_y(VDD_LOGIC) [expr {$W - 4.2}] $W 0.38
set edge_pin(VDD_LOGIC) [list metal3 $gate_y(VDD_LOGIC)]
set tg_x [expr {$zone + 22.5}]
set mg_x [expr {$zone + 10.3}]
wire_path m3 0.38 [list [px drive,TG] [py drive,TG] $tg_x [py drive,TG] $tg_x 16.0 [px hdr,TG] 16.0 [px hdr,TG] [py hdr,TG]]
hline m3 [py drive,MG] $mg_x [expr {[px drive,MG] + 0.2}] 0.38
stack $mg_x [py drive,MG] 3 4
wire_path m4 0.4 [list $mg_x [py drive,MG] $mg_x 13.0 [px hdr,MG] 13.0 [px hdr,MG] [py hdr,MG]]
stack [px hdr,MG] [py hdr,MG] 3 4
# the drive's VSS ring round its MG wire to the VSS strap
stack [px drive,VSS] [py drive,VSS] 1 4
wire_path m4 0.6 [list [px drive,VSS] [py drive,VSS] [expr {$zone + 9.3}] [py drive,VSS] [expr {$zone + 9.3}] 1.5]
# VDD: the drive's rail and the header's m2 on an m4 strap at y 30.2 to the VDD strap (0.5 mA)
stack [px drive,VDD] 30.2 1 4
set hx [expr {[px hdr,VDD] - 0.43}]
hline m2 [py hdr,VDD] $hx [px hdr,VDD] 0.28
stack $hx [py hdr,VDD] 2 4
vline m4 $hx [py hdr,VDD] 30.2 0.8
hline m4 30.2 [px drive,VDD] $W 0.8
# VDDA: the header's m2 out left, m4 to the MIM's top plate, the zone's wide m3 up to the channel
set hx [expr {[px hdr,VDDA] - 1.68}]
hline m2 [py hdr,VDDA] $hx [px hdr,VDDA] 0.28
stack $hx [py hdr,VDDA] 2 4
set zone_vdda [expr {$zone + 53.3}]
hline m4 [py hdr,VDDA] $hx [expr {$mim_x - 11.0}] 0.8
stack $zone_vdda [py hdr,VDDA] 3 4
drop VDDA $zone_vdda [py hdr,VDDA] 1.0
# the cascode bias's VDDA (m2, its foot) out right on m2, its via2 1.34 um clear of CFD's capm (capm.11), m4 to the zone
set x [expr {[px cas,VDDA] + 2.0}]
hline m2 [py cas,VDDA] [px cas,VDDA] $x 0.28
stack $x [py cas,VDDA] 2 4
hline m4 [py cas,VDDA] $x $zone_vdda 0.4
stack $zone_vdda [py cas,VDDA] 3 4
# the cascode bias's SLEEP and SLEEP_B: m3 ports up from the gates' m4 tracks into its foot
foreach net {SLEEP SLEEP_B} {
    set x [px cas,$net]
    stack $x $gate_y($net) 3 4
    vline m3 $x $gate_y($net) [py cas,$net]
}
# the cascode bias's VDD (m2, its top) to the channel's VDD track
stack [px cas,VDD] [py cas,VDD] 2 3
drop VDD [px cas,VDD] [py cas,VDD]
# outputs' m4 tracks to the left: to the zone's m3 verticals (and the drive, the cascode bias)
set zone_x {}
foreach {net dx} {SLEEP 47.6 SLEEP_B 48.35 CLAMP 49.1 CLAMP_B 49.85 FAST 50.6 FAST_B 51.35} { dict set zone_x $net [expr {$zone + $dx}] }
foreach net {SLEEP SLEEP_B CLAMP CLAMP_B FAST FAST_B PWR} {
    set left [expr {[dict exists $zone_x $net] ? [dict get $zone_x $net] : 1e9}]
    if {$net eq "SLEEP"} { set left $drive_x(SLEEP) }
    if {$net eq "SLEEP_B"} { set left [px cas,SLEEP_B] }
    if {$net eq "PWR"} { set left $drive_x(PWR) }
    hline m4 $gate_y($net) $left $out_x($net) 0.3
    if {[dict exists $zone_x $net]} {
        set x [dict get $zone_x $net]
        stack $x $gate_y($net) 3 4
        drop $net $x $gate_y($net)
    }
}
# ---- GPF, GNF: the followers' outputs (m1 at the mirrors' foot) down to m2 tracks over the VSS strap -------------
foreach mir {mirp mirn} net {GPF GNF} y {4.0 4.6} {
    set x [px $mir,GF]
    vline m1 $x 33.6 [py $mir,GF] 0.32
    stack $x 33.6 1 3
    vline m3 $x 33.6 $y
    stack $x $y 2 3
    hline m2 $y $x $W 0.28
    set edge_pin($net) [list metal2 $y]
}
# channel tracks reaching the right edge or the VDD strap
# OUTP and OUTN leave the channel right of the gap's verticals on metal 4 clear of other lines, and drop back
# to metal 2 under the VDD strap for their edge pins, 5.6 um apart: on metal 2 beside the channel's tracks they carried
# 49 fF of wiring, which a neighbour's step on the column's buses puts into each tap (design notes)
set out_x1 [expr {[dict get $gap_x NBIAS] + 2.45}]
set out_x2 [expr {$W - 4.2}]
foreach net {OUTP OUTN} y4 {72.15 77.75} {
    set y $track($net)
    touch $net $out_x1
    stack $out_x1 $y 2 4
    wire_path m4 0.3 [list $out_x1 $y $out_x1 $y4 $out_x2 $y4 $out_x2 $y]
    stack $out_x2 $y 2 4
    hline m2 $y $out_x2 $W 0.28
    set edge_pin($net) [list metal2 $y]
}
stack [expr {$W - 1.5}] $track(VDD) 2 4
touch VDD [expr {$W - 1.5}]

# ---- Draw the channel: each track's m2 across its drops and touches, each drop's m3 and via2 ---------------------
# Stops if two nets' drops come closer than m3's spacing, or two tracks on one row overlap.
set spans {}
foreach net [array names track] {
    set xs {}
    if {[info exists drops($net)]} { foreach d $drops($net) { lappend xs [lindex $d 0] } }
    if {[info exists touches($net)]} { lappend xs {*}$touches($net) }
    if {[llength $xs] < 2} { error "track $net: [llength $xs] connections" }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    foreach {other ox1 ox2} $spans {
        if {$track($other) == $track($net) && $x1 < $ox2 + 1.0 && $ox1 < $x2 + 1.0} {
            error "tracks $net and $other overlap on y $track($net)"
        }
    }
    lappend spans $net $x1 $x2
    hline m2 $track($net) [expr {$x1 - 0.185}] [expr {$x2 + 0.185}] [expr {$net eq "VDDA" || $net eq "VDD" ? 0.4 : 0.28}]
}
set all_drops {}
foreach net [array names drops] {
    foreach d $drops($net) {
        lassign $d x y w
        set y2 $track($net)
        lappend all_drops [list $net $x [expr {min($y,$y2)}] [expr {max($y,$y2)}] $w]
        vline m3 $x $y $y2 $w
        set near 0
        foreach v [array names landed $net,*] {
            set vx [lindex [split $v ,] 1]
            if {abs($vx - $x) < 0.7} { set near 1; break }
        }
        if {$near} {
            # one via2 serves a net's drops that meet (the core's and the Y side's TA3): bridge their m3
            rect m3 [expr {min($vx, $x) - 0.19}] [expr {$y2 - 0.19}] [expr {max($vx, $x) + 0.19}] [expr {$y2 + 0.19}]
            continue
        }
        set landed($net,$x) 1
        rect m2 [expr {$x - 0.225}] [expr {$y2 - 0.14}] [expr {$x + 0.225}] [expr {$y2 + 0.14}]
        rect via2 [expr {$x - 0.14}] [expr {$y2 - 0.14}] [expr {$x + 0.14}] [expr {$y2 + 0.14}]
        rect m3 [expr {$x - max(0.19, $w / 2.0)}] [expr {$y2 - 0.19}] [expr {$x + max(0.19, $w / 2.0)}] [expr {$y2 + 0.19}]
    }
}
foreach a $all_drops {
    foreach b $all_drops {
        lassign $a na xa ya1 ya2 wa
        lassign $b nb xb yb1 yb2 wb
        if {$na eq $nb || $xa > $xb} continue
        if {abs($xa - $xb) < ($wa + $wb) / 2.0 + 0.3 && $ya1 < $yb2 + 0.5 && $yb1 < $ya2 + 0.5} {
            error "drops of $na ($xa) and $nb ($xb) too close"
        }
    }
}

# ---- Ports: labels on the top cell's metal at the edges, in the schematic's order ----------------------------------
label_box VDD metal4 [expr {$W - 3.0}] [expr {$H / 2.0}] $W [expr {$H / 2.0 + 3.0}]
label_box VSS metal4 0 [expr {$H / 2.0}] 3.0 [expr {$H / 2.0 + 3.0}]
foreach net [lsort [array names edge_pin]] {
    lassign $edge_pin($net) layer y
    set half [expr {$layer eq "metal2" ? 0.14 : 0.15}]
    if {$net in {XP XN YP YN}} { set x1 0; set x2 0.6 } else { set x1 [expr {$W - 0.6}]; set x2 $W }
    label_box $net $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
foreach net $ports {
    if {$net ni {VDD VSS} && ![info exists edge_pin($net)]} { error "port $net has no pin" }
}
write_cell stailgm_cell $out_dir
quit -noprompt
