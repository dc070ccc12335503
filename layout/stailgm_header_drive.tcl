# stailgm_header_drive: the headers' gate drive drawn in Magic, kit gates on VDD (two inv_1, or2_1, nand2_1) in one
# row between kit tap cells, RTG and RMG as high_po snakes in one p-tap ring, CTG over them.
# Writes build/layout/stailgm_header_drive.gds and .mag views.

# ---- Sizes, as spice/stailgm_cell.spice: RTG L=50, RMG L=40 (W=0.35), CTG 8 x 8 um ---------------------------
# Each resistor a snake of the generator (its l is a finger's length, heads included); Magic extracts RTG as
# l = 50.01 um and RMG as 39.99 um.
set tg_fingers 6
set tg_finger_l 8.92
set mg_fingers 4
set mg_finger_l 10.94
set ctg_side 8

# ---- Arrangement ------------------------------------------------------------------------------------------
#   +------------------------------------------+
#   | p-tap ring (VSS): RTG (6 fingers) and    |
#   | RMG (4), CTG over them; the heads at the |
#   | ring's foot, TG out left, MG right on m3 |
#   +---------------------------------+--------+  the ring's bottom bar joined to VGND
#   | tap  or2  inv  inv  nand2  tap  |
#   +---------------------------------+           VPWR; SLEEP, VDD_LOGIC, PWR down on m2
# The row is flipped (VGND on top) so that its VGND rail meets the ring; CTG's bottom plate (VDD) runs down to
# VPWR on m3. The kit's tap cells at both ends tie the row's n-well and substrate. LVS (signoff) against the
# subcircuit fails on its route estimates ctg and cmg (ideal capacitors); against a copy without them, 17 devices
# and 7 ports match.
# Kit cells in the row, left to right: instance, cell, width, orientation ("v" flipped top to bottom; or2 also
# left to right, its output next to RTG's head).
set row {
    tap_left      sky130_fd_sc_hd__tapvpwrvgnd_1 0.46 v
    trickle_gate  sky130_fd_sc_hd__or2_1         2.30 180
    logic_absent  sky130_fd_sc_hd__inv_1         1.38 v
    logic_present sky130_fd_sc_hd__inv_1         1.38 v
    main_gate     sky130_fd_sc_hd__nand2_1       1.38 v
    tap_right     sky130_fd_sc_hd__tapvpwrvgnd_1 0.46 v
}
set row_h 2.72

set out_dir build/layout
file mkdir $out_dir

# Drawing procedures shared with the other layout scripts; ports in the schematic's order.
source layout/magic_lib.tcl
set ports {VDD VDD_LOGIC VSS SLEEP PWR TG MG}

snap internal
# ---- Device cells (no guard ring: one tap ring is drawn round both resistors) --------------------------------
# The snakes' fingers 0.83 um apart, heads (2.16 um of poly contact, li) at the bottom of the outer fingers;
# CTG's bottom plate on m3 +-4.93 x +-4.2, its capm -4.73..3.27 x +-4.0, the top plate's contact on m4
# -4.53..3.07 x +-3.8 (the bottom plate's via3 column at the right).
set res_pitch 0.83
set rtg [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $tg_finger_l nx $tg_fingers snake 1 guard 0]
set rmg [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $mg_finger_l nx $mg_fingers snake 1 guard 0]
set ctg [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $ctg_side l $ctg_side nx 1 ny 1]
foreach cell [list $rtg $rmg] nx [list $tg_fingers $mg_fingers] l [list $tg_finger_l $mg_finger_l] {
    lassign [layer_bbox $cell xpc] x1 y1 x2 y2
    set want_x [expr {($nx - 1) / 2.0 * $res_pitch + 0.175}]
    if {abs($x2 - $want_x) > 0.003 || abs($y1 + $l / 2.0) > 0.003 || abs($y2 - $y1 - 2.16) > 0.003} {
        error "$cell: heads $x1..$x2, $y1..$y2; expected +-$want_x from [expr {-$l / 2.0}], 2.16 um long"
    }
}
lassign [layer_bbox $ctg capm] x1 capm_lo x2 y2
lassign [layer_bbox $ctg capmc] x1 contact_lo x2 y2
if {abs($capm_lo + 4.0) > 0.003 || abs($contact_lo + 3.8) > 0.003} {
    error "$ctg: capm from $capm_lo, top plate contact from $contact_lo; expected -4.0, -3.8"
}

cellname create stailgm_header_drive
load stailgm_header_drive
snap internal

# ---- Kit row on y = 0..row_h, abutted ----------------------------------------------------------------------
set x 0.0
foreach {inst cell width orient} $row {
    set row_x($inst) $x
    set row_w($inst) $width
    set row_o($inst) $orient
    # the orientations turn the cell about its origin: put that corner where the flipped cell needs it
    place $cell [expr {$orient eq "180" ? $x + $width : $x}] $row_h $orient
    set x [expr {$x + $width}]
}
set row_end $x
# A pin of a row cell, from the kit cell's own coordinates (its .mag labels and li) to the top cell's.
proc kit_pin {inst lx ly} {
    global row_x row_w row_o row_h
    set x [expr {$row_o($inst) eq "180" ? $row_x($inst) + $row_w($inst) - $lx : $row_x($inst) + $lx}]
    return [list $x [expr {$row_h - $ly}]]
}
# Pins (kit coordinates): inputs at y 1.19 on their labels; outputs where their li is clear of the inputs' pads.
set pin(SLEEP) [kit_pin trickle_gate 1.15 1.19]
set pin(absent_b) [kit_pin trickle_gate 0.23 1.19]
set pin(TGD) [kit_pin trickle_gate 2.07 1.0]
set pin(VDD_LOGIC) [kit_pin logic_absent 0.445 1.19]
set pin(absent_y) [kit_pin logic_absent 0.905 2.0]
set pin(absent_a) [kit_pin logic_present 0.445 1.19]
set pin(present_y) [kit_pin logic_present 0.905 1.19]
set pin(present_b) [kit_pin main_gate 0.225 1.19]
set pin(PWR) [kit_pin main_gate 1.145 1.19]
set pin(MGD) [kit_pin main_gate 0.685 0.57]

# ---- Resistors: one p-tap ring (VSS), its bottom bar over the row's VGND rail --------------------------------
# Poly 0.48 um from the tap (poly.9); the two snakes at the fingers' own pitch, so their implants merge.
set ring_l 0.365
set ring_b 3.3           ;# its implant clear of the row's n+ implant under VGND
set res_lo [expr {$ring_b + 0.205 + 0.48}]
set finger0 [expr {$ring_l + 0.205 + 0.48 + 0.175}]
proc finger_x {i} { global finger0 res_pitch; return [expr {$finger0 + $i * $res_pitch}] }
set tg_head [finger_x 0]                                 ;# RTG's left head: TGD
set tg_out [finger_x [expr {$tg_fingers - 1}]]           ;# RTG's right head: TG
set mg_head [finger_x $tg_fingers]                       ;# RMG's left head: MGD, over the nand's output
set mg_out [finger_x [expr {$tg_fingers + $mg_fingers - 1}]]
set ring_r [expr {$mg_out + 0.175 + 0.48 + 0.205}]
set ring_t [expr {$res_lo + max($tg_finger_l, $mg_finger_l) + 0.48 + 0.205}]
place $rtg [expr {($tg_head + $tg_out) / 2.0}] [expr {$res_lo + $tg_finger_l / 2.0}]
place $rmg [expr {($mg_head + $mg_out) / 2.0}] [expr {$res_lo + $mg_finger_l / 2.0}]
tap_ring res p $ring_l $ring_b $ring_r $ring_t
# The heads' li given mcon and m1; their vias low on the head, so CTG can sit low.
set head_via_y [expr {$res_lo + 0.3}]
foreach x [list $tg_head $tg_out $mg_head $mg_out] {
    mcon_bar [expr {$x - 0.085}] [expr {$res_lo + 0.12}] [expr {$x + 0.085}] [expr {$res_lo + 2.04}]
}

# ---- CTG: capm 1.34 um over TG's and MG's m3 (capm.11), centred on the ring ----------------------------------
set ctg_x [expr {($ring_l + $ring_r) / 2.0}]
set ctg_y [expr {$head_via_y + 0.165 + 1.34 + 0.05 + 4.0}]
place $ctg $ctg_x $ctg_y
set block_l 0.0
set block_r [expr {$ctg_x + 4.93}]

# ---- VSS: the ring's bottom bar joined to VGND on m1 along the row --------------------------------------------
rect m1 0 [expr {$row_h + 0.18}] $row_end [expr {$ring_b - 0.1}]

# ---- VDD: CTG's bottom plate on an m3 column down to VPWR over the right tap cell -----------------------------
set vdd_x [expr {$row_x(tap_right) + 0.23}]
via_stack $vdd_x 0
rect m3 [expr {$vdd_x - 0.19}] -0.165 [expr {$vdd_x + 0.19}] [expr {$ctg_y - 4.2 + 0.5}]

# ---- Inputs: a via on each pin, m2 down across VPWR to the bottom edge ----------------------------------------
set edge_y -0.24
foreach net {SLEEP VDD_LOGIC PWR} {
    lassign $pin($net) x y
    li_via1 $x $y
    wire_path m2 0.28 [list $x $y $x [expr {$edge_y + 0.14}]]
}

# ---- LOGIC_ABSENT and LOGIC_PRESENT on m1 within the row ------------------------------------------------------
# LOGIC_ABSENT leaves its inverter low (pmos drain) to pass under VDD_LOGIC's pad.
foreach key {absent_b absent_y absent_a present_y present_b} { li_pad {*}$pin($key) }
lassign $pin(absent_b) bx by
lassign $pin(absent_y) yx yy
lassign $pin(absent_a) ax ay
wire_path m1 0.23 [list $bx $by $bx $yy $yx $yy $yx $ay $ax $ay]
lassign $pin(present_y) px py
lassign $pin(present_b) gx gy
wire_path m1 0.23 [list $px $py $gx $gy]

# ---- TGD and MGD: the gates' outputs up on m2 across VGND to the resistors' heads ----------------------------
lassign $pin(TGD) tx ty
li_via1 $tx $ty
via via1 $tg_head $head_via_y
rect m2 [expr {$tg_head - 0.14}] [expr {$head_via_y - 0.16}] [expr {$tg_head + 0.14}] [expr {$head_via_y + 0.16}]
set tgd_jog_y 3.6     ;# over the ring's bottom bar, clear of SLEEP's via below
wire_path m2 0.28 [list $tx $ty $tx $tgd_jog_y $tg_head $tgd_jog_y $tg_head $head_via_y]
lassign $pin(MGD) mx my
if {abs($mx - $mg_head) > 0.001} { error "MGD: the nand's output at x $mx, RMG's head at $mg_head" }
li_via1 $mx $my
via via1 $mg_head $head_via_y
rect m2 [expr {$mg_head - 0.14}] [expr {$head_via_y - 0.16}] [expr {$mg_head + 0.14}] [expr {$head_via_y + 0.16}]
wire_path m2 0.28 [list $mx $my $mg_head $head_via_y]

# ---- TG and MG: out on m3 under CTG, TG to the left edge and into CTG's top plate, MG to the right edge ------
via_stack $tg_out $head_via_y
rect m3 $block_l [expr {$head_via_y - 0.165}] [expr {$tg_out + 0.19}] [expr {$head_via_y + 0.165}]
set tg_via3_x 2.5     ;# under the top plate's contact, away from TGD's via on the head below
via via3 $tg_via3_x $head_via_y
rect m4 [expr {$tg_via3_x - 0.2}] [expr {$head_via_y - 0.2}] [expr {$tg_via3_x + 0.2}] [expr {$ctg_y - 3.8 + 0.35}]
via_stack $mg_out $head_via_y
rect m3 [expr {$mg_out - 0.19}] [expr {$head_via_y - 0.165}] $block_r [expr {$head_via_y + 0.165}]

# ---- Labels: the ports in the schematic's order, the inner nets by name --------------------------------------
label_box VDD metal1 4.6 -0.24 5.2 0.24
lassign $pin(VDD_LOGIC) x y
label_box VDD_LOGIC metal2 [expr {$x - 0.14}] $edge_y [expr {$x + 0.14}] [expr {$edge_y + 0.28}]
label_box VSS metal1 [expr {$ring_r - 1.5}] [expr {$ring_b - 0.165}] [expr {$ring_r - 0.9}] [expr {$ring_b + 0.165}]
foreach net {SLEEP PWR} {
    lassign $pin($net) x y
    label_box $net metal2 [expr {$x - 0.14}] $edge_y [expr {$x + 0.14}] [expr {$edge_y + 0.28}]
}
label_box TG metal3 $block_l [expr {$head_via_y - 0.165}] [expr {$block_l + 0.38}] [expr {$head_via_y + 0.165}]
label_box MG metal3 [expr {$block_r - 0.38}] [expr {$head_via_y - 0.165}] $block_r [expr {$head_via_y + 0.165}]
label_box LOGIC_ABSENT metal1 [expr {$yx - 0.115}] [expr {$yy + 0.2}] [expr {$yx + 0.115}] [expr {$yy + 0.5}]
label_box LOGIC_PRESENT metal1 [expr {$px + 0.2}] [expr {$py - 0.115}] [expr {$px + 0.5}] [expr {$py + 0.115}]
label_box TGD metal2 [expr {$tx - 0.14}] 2.2 [expr {$tx + 0.14}] 2.5
label_box MGD metal2 [expr {$mx - 0.14}] 3.0 [expr {$mx + 0.14}] 3.3

write_cell stailgm_header_drive $out_dir
quit -noprompt
