# stailgm_casbias: the cascode gate line VCAS drawn in Magic (RB, the replica leg MCD and MCB, the asleep hold
# MVSH, the fade MVFD, MVFE, MFGU, RFD and CFD) from the kit's device generators, each in its own tap ring.
# Writes build/layout/stailgm_casbias.gds and .mag views. LVS compares 9 devices and 7 ports.

# Sizes, as xschem/stailgm_casbias.sch: MCB W=20 as 4 fingers of 5 um, MCD W=12 as 2 of 6 um, the switches
# one finger each.
set mcb_w 5.0
set mcb_l 4.0
set mcb_nf 4
set mcd_w 6.0
set mcd_l 0.5
set mcd_nf 2
set mvsh_w 1
set mvfd_w 1
set mvfe_w 2
set mfgu_w 2
set switch_l 0.15
set rb_l 38.8          ;# MCB's and the mirrors' margins balanced at sf cold res low (the schematic)
set cfd_side 16
# RFD (L=270) as the generator's snake of 18 fingers: its l is a finger's length; Magic extracts the snake,
# bends included, as l = 270.03 um.
set rfd_fingers 18
set rfd_finger_l 15.11

set out_dir build/layout
file mkdir $out_dir

# Drawing procedures shared with the other layout scripts; ports in the schematic's order.
source layout/magic_lib.tcl
set ports {VCAS NBIAS SLEEP SLEEP_B VDDA VDD VSS}

snap internal
# From the generators (offsets from each cell's centre, before placing), m1 over the diffusions (full_metal 1):
# - MCB: strips at x = -8.58 + 4.29 i (y -2.655..2.345), even i S, odd i D; gate pads at y 2.62 for
#   x = +-2.145, +-6.435; tap ring bars at x = +-9.15, y = +-3.13.
# - MCD: strips at x = -0.79, 0, +0.79 (y -3.18..2.82); gate pads at (+-0.395, 3.14); ring x +-1.36, y +-3.655.
# - The L=0.15 switches: strips at x = +-0.22, ring bars at x = +-0.79. W=1 (MVSH, MVFD): strips y -0.68..0.32
#   (pfet) or -0.655..0.345 (nfet), gate pad y 0.64 / 0.62, ring y +-1.155 / +-1.13. W=2 with the gate
#   contact below (MVFE, MFGU): strips y -0.845..1.155 / -0.82..1.18, gate pad y -1.12 / -1.14, ring
#   y +-1.63 / +-1.655.
# - RB: heads (m1) at y +-(L/2 - 0.055 .. L/2 + 2.05); ring bars at x +-0.74, y +-(L/2 + 2.645); drawn turned,
#   along x.
# - RFD: heads at x +-7.055, y -7.555..-5.395 (li only); ring bars x +-7.795, y +-8.12; drawn turned.
# - CFD: bottom plate on m3 +-8.93 x +-8.2 (and on m4 at x 8.43..8.91); top plate on m4 -8.535..7.075 x +-7.805.
set mcb [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $mcb_w l $mcb_l nf $mcb_nf m 1 guard 1 topc 1 botc 0 full_metal 1]
set mcd [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $mcd_w l $mcd_l nf $mcd_nf m 1 guard 1 topc 1 botc 0 full_metal 1]
set mvsh [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $mvsh_w l $switch_l nf 1 m 1 guard 1 topc 1 botc 0 full_metal 1]
set mvfd [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $mvfd_w l $switch_l nf 1 m 1 guard 1 topc 1 botc 0 full_metal 1]
set mvfe [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $mvfe_w l $switch_l nf 1 m 1 guard 1 topc 0 botc 1 full_metal 1]
set mfgu [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $mfgu_w l $switch_l nf 1 m 1 guard 1 topc 0 botc 1 full_metal 1]
set rb [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $rb_l nx 1 guard 1]
set rfd [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $rfd_finger_l nx $rfd_fingers snake 1 guard 1]
set cfd [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cfd_side l $cfd_side nx 1 ny 1]
# The offsets above hold for these bounding boxes (half width, half height).
foreach cell [list $mcb $mcd $mvsh $mvfd $mvfe $mfgu $rb $rfd] want [list \
    {9.415 3.395} {1.625 3.92} {1.055 1.42} {1.055 1.395} {1.055 1.895} {1.055 1.92} \
    [list 1.005 [expr {$rb_l / 2.0 + 2.91}]] {8.06 8.385}] {
    lassign [cell_bbox $cell] x1 y1 x2 y2
    if {abs($x2 - [lindex $want 0]) > 0.003 || abs($y2 - [lindex $want 1]) > 0.003} {
        error "$cell: bounding box [cell_bbox $cell], expected +-$want"
    }
}

cellname create stailgm_casbias
load stailgm_casbias
snap internal

# ---- Placement (cell origin at the lower left) -------------------------------------------------------------
#   +--------------------------+------+-----------------------+
#   | MCD MVSH (one n-well)    | MFGU |  CFD over RFD         |
#   |                          | MVFD |  (RFD's heads at its  |
#   | MCB                      | MVFE |  left end)            |
#   +--------------------------+------+-----------------------+
#   | RB along the bottom edge                                |
#   +---------------------------------------------------------+
# Abutting wells (MCD and MVSH; the p-wells of RB, MCB, MVFE, MVFD) leave 0.36 um between their rings. The
# MIM's plate on VSS shields RFD from the lines above it.
set rb_x [expr {$rb_l / 2.0 + 2.91}]   ;# RB's left end at x = 0, its CN head at x = 1.91 under MCD
set rb_y 1.005
set mcb_x 9.415
set mcb_y 5.405
set mcd_x 1.625
set mcd_y 13.5
set mvsh_x 4.305      ;# its n-well against MCD's: one well on VDD
set mvsh_y 11.18
set col_x 20.5        ;# MVFE, MVFD, MFGU
set mvfe_y 3.905
set mvfd_y 7.195
set mfgu_y 16.43
set rfd_x 37.935
set rfd_y 10.22       ;# RFD's resistor implant (rpm) 0.89 um from RB's (rpm.2: 0.84)
set cfd_x 37.39
set cfd_y 10.22
place $rb $rb_x $rb_y 90
place $mcb $mcb_x $mcb_y
place $mcd $mcd_x $mcd_y
place $mvsh $mvsh_x $mvsh_y
place $mvfe $col_x $mvfe_y
place $mvfd $col_x $mvfd_y
place $mfgu $col_x $mfgu_y
place $rfd $rfd_x $rfd_y 90
place $cfd $cfd_x $cfd_y

# Turned resistors: RB's heads at x = rb_x -+ (L/2 + 1.0) (CN left, VDDA right), its ring's top bar at y = rb_y + 0.74;
# RFD's heads at x = rfd_x - 6.475, y = rfd_y -+ 7.055 (SLEEP, FGV), given mcon and m1 (the snake has li only).
set rb_bar_y [expr {$rb_y + 0.74}]
set rfd_head_x [expr {$rfd_x - 6.475}]
set sleep_head_y [expr {$rfd_y - 7.055}]
set fgv_head_y [expr {$rfd_y + 7.055}]
foreach y [list $sleep_head_y $fgv_head_y] {
    mcon_bar [expr {$rfd_head_x - 0.99}] [expr {$y - 0.095}] [expr {$rfd_head_x + 0.99}] [expr {$y + 0.095}]
}

# ---- VSS: MCB's sources and every p+ ring, the MIM's plate --------------------------------------------------
# m1 ties from RB's top bar to MCB's and RFD's bottom bars.
set mcb_bot_y [expr {$mcb_y - 3.13}]
set rfd_bot_y [expr {$rfd_y - 7.795}]
foreach {x bar_y} [list 7.0 $mcb_bot_y 12.0 $mcb_bot_y 34.5 $rfd_bot_y 40.5 $rfd_bot_y] {
    rect m1 [expr {$x - 0.5}] [expr {$rb_bar_y - 0.115}] [expr {$x + 0.5}] [expr {$bar_y + 0.115}]
    foreach y [list $rb_bar_y $bar_y] { rect mcon [expr {$x - 0.4}] [expr {$y - 0.085}] [expr {$x + 0.4}] [expr {$y + 0.085}] }
}
# MCB's side bars with m1, joined to its sources by an m2 track; MVFE's and MVFD's left bars tied to MCB's right
# one, MVFE's source (left strip) to its ring.
set vss_y 3.5
set mcb_left [expr {$mcb_x - 9.15}]
set mcb_right [expr {$mcb_x + 9.15}]
foreach x [list $mcb_left $mcb_right] {
    mcon_bar [expr {$x - 0.085}] [expr {$mcb_y - 2.9}] [expr {$x + 0.085}] [expr {$mcb_y + 2.9}]
    via via1 $x $vss_y
}
foreach i {0 2 4} { via via1 [expr {$mcb_x - 8.58 + 4.29 * $i}] $vss_y }
m2_link $mcb_left $mcb_right $vss_y
set col_left [expr {$col_x - 0.79}]
foreach y [list 4.525 7.6] {
    rect m1 [expr {$mcb_right - 0.115}] [expr {$y - 0.125}] [expr {$col_left + 0.145}] [expr {$y + 0.125}]
    rect mcon [expr {$col_left - 0.085}] [expr {$y - 0.085}] [expr {$col_left + 0.085}] [expr {$y + 0.085}]
}
rect m1 $col_left 4.4 [expr {$col_x - 0.105}] 4.65
# The MIM's bottom plate: via2 and via1 between its capm and its m4 column, m1 to RFD's right bar.
set plate_x 45.25
set rfd_right [expr {$rfd_x + 8.12}]
via_stack $plate_x $rfd_y
rect m1 [expr {$plate_x - 0.16}] [expr {$rfd_y - 0.13}] [expr {$rfd_right + 0.145}] [expr {$rfd_y + 0.13}]
rect mcon [expr {$rfd_right - 0.085}] [expr {$rfd_y - 0.085}] [expr {$rfd_right + 0.085}] [expr {$rfd_y + 0.085}]

# ---- VCAS: MCB's drains, MVFD's drain, MCD's drain and gates, MVSH's drain ---------------------------------
set mcb_vcas_y 6.8
set row_vcas_y 11.0
set vcas_x 6.3
set mvfd_d_x [expr {$col_x - 0.22}]
foreach i {1 3} { via via1 [expr {$mcb_x - 8.58 + 4.29 * $i}] $mcb_vcas_y }
via via1 $mvfd_d_x $mcb_vcas_y
m2_link [expr {$mcb_x - 4.29}] $mvfd_d_x $mcb_vcas_y
via via1 $mcd_x $row_vcas_y
via via1 [expr {$mvsh_x + 0.22}] $row_vcas_y
m2_link $mcd_x $vcas_x $row_vcas_y
foreach y [list $mcb_vcas_y $row_vcas_y] { via via2 $vcas_x $y }
m3_link $vcas_x $mcb_vcas_y $vcas_x $row_vcas_y
# MCD as a diode: its two gate pads and its drain strip joined on m1 above the channel.
set pad_y [expr {$mcd_y + 3.14}]
rect m1 [expr {$mcd_x - 0.625}] [expr {$pad_y - 0.115}] [expr {$mcd_x + 0.625}] [expr {$pad_y + 0.115}]
rect m1 [expr {$mcd_x - 0.115}] [expr {$mcd_y + 2.7}] [expr {$mcd_x + 0.115}] $pad_y

# ---- CN: RB's left head up to MCD's sources (outer strips) --------------------------------------------------
set cn_y 14.0
via via1 [expr {$mcd_x - 0.79}] $cn_y
via via1 [expr {$mcd_x + 0.79}] $cn_y
m2_link [expr {$mcd_x - 0.79}] [expr {$mcd_x + 0.79}] $cn_y
via via2 $mcd_x $cn_y
via_stack $mcd_x $rb_y
m3_link $mcd_x $rb_y $mcd_x $cn_y

# ---- NBIAS: MCB's four gate pads on an m2 track --------------------------------------------------------------
set nbias_y [expr {$mcb_y + 2.62}]
foreach dx {-6.435 -2.145 2.145 6.435} { via via1 [expr {$mcb_x + $dx}] $nbias_y x }
m2_link [expr {$mcb_x - 6.435}] [expr {$mcb_x + 6.435}] $nbias_y

# ---- VDD: MCD's and MVSH's ring (one well), MVSH's source, MFGU's ring, on an m2 track along the top ---------
set vdd_y 17.75
set mcd_top [expr {$mcd_y + 3.655}]
mcon_bar [expr {$mcd_x - 0.965}] [expr {$mcd_top - 0.085}] [expr {$mcd_x + 0.965}] [expr {$mcd_top + 0.085}]
rect m1 [expr {$mcd_x - 0.13}] [expr {$mcd_top - 0.1}] [expr {$mcd_x + 0.13}] [expr {$vdd_y + 0.16}]
via via1 $mcd_x $vdd_y
# MCD's right bar, MVSH's left bar and MVSH's source (left strip) on one m1 strap.
set strap_y 10.75
set mcd_right [expr {$mcd_x + 1.36}]
set mvsh_left [expr {$mvsh_x - 0.79}]
rect m1 [expr {$mcd_right - 0.115}] [expr {$strap_y - 0.15}] [expr {$mvsh_x - 0.105}] [expr {$strap_y + 0.15}]
foreach x [list $mcd_right $mvsh_left] { rect mcon [expr {$x - 0.085}] [expr {$strap_y - 0.085}] [expr {$x + 0.085}] [expr {$strap_y + 0.085}] }
set mfgu_right [expr {$col_x + 0.79}]
mcon_bar [expr {$mfgu_right - 0.085}] [expr {$mfgu_y + 0.8}] [expr {$mfgu_right + 0.085}] [expr {$mfgu_y + 1.2}]
rect m1 [expr {$mfgu_right - 0.115}] [expr {$mfgu_y + 0.74}] [expr {$mfgu_right + 0.115}] [expr {$vdd_y + 0.16}]
via via1 $mfgu_right $vdd_y
m2_link $mcd_x $mfgu_right $vdd_y

# ---- FDS: MVFE's drain and MVFD's source, the right strips, one m1 line across their rings' bars --------------
set fds_x [expr {$col_x + 0.22}]
rect m1 [expr {$fds_x - 0.115}] [expr {$mvfe_y + 1.0}] [expr {$fds_x + 0.115}] [expr {$mvfd_y - 0.5}]

# ---- Columns on m3 between the devices and the MIM (1.34 um or more from its capm, capm.11), m2 stubs to them --
# SLEEP_B: the gates of MVSH (top pad), MVFE and MFGU (bottom pads).
set sleep_b_x 23.0
set gate_ys {}
foreach {x y} [list $mvsh_x [expr {$mvsh_y + 0.64}] $col_x [expr {$mvfe_y - 1.12}] $col_x [expr {$mfgu_y - 1.14}]] {
    via via1 $x $y x
    m2_link $x $sleep_b_x $y
    via via2 $sleep_b_x $y
    lappend gate_ys $y
}
m3_link $sleep_b_x [tcl::mathfunc::min {*}$gate_ys] $sleep_b_x [tcl::mathfunc::max {*}$gate_ys]
# SLEEP: RFD's bottom head and MFGU's source (left strip).
set sleep_x 27.1
set head_via_x [expr {$rfd_head_x - 0.71}]
set mfgu_s_y 16.15
via via1 $head_via_x $sleep_head_y x
m2_link $sleep_x $head_via_x $sleep_head_y
via via1 [expr {$col_x - 0.22}] $mfgu_s_y
m2_link [expr {$col_x - 0.22}] $sleep_x $mfgu_s_y
foreach y [list $sleep_head_y $mfgu_s_y] { via via2 $sleep_x $y }
m3_link $sleep_x $sleep_head_y $sleep_x $mfgu_s_y
# FGV: MVFD's gate, MFGU's drain (right strip) and RFD's top head on one m2 track, the MIM's top plate (m4).
set fgv_x 26.4
set mvfd_g_y [expr {$mvfd_y + 0.62}]
via via1 $col_x $mvfd_g_y x
m2_link $col_x $fgv_x $mvfd_g_y
via via1 [expr {$col_x + 0.22}] $fgv_head_y
via via1 $head_via_x $fgv_head_y x
m2_link [expr {$col_x + 0.22}] $head_via_x $fgv_head_y
foreach y [list $mvfd_g_y $fgv_head_y] { via via2 $fgv_x $y }
m3_link $fgv_x $mvfd_g_y $fgv_x $fgv_head_y
# via3 on FGV's column and an m4 strap 0.35 um into the top plate.
set plate_m4_y 16.55
via via3 $fgv_x $plate_m4_y
rect m4 [expr {$fgv_x - 0.2}] [expr {$plate_m4_y - 0.2}] [expr {$cfd_x - 8.535 + 0.35}] [expr {$plate_m4_y + 0.2}]

# ---- VDDA: RB's right head to an m2 pad -------------------------------------------------------------------
# the port stays at x = 44.41 (RB's head at L=40.5), where the cell's via stack clears CFD's plate (capm.11)
set vdda_head_x [expr {$rb_x + $rb_l / 2.0 + 1.0}]
set vdda_x 44.41
via via1 $vdda_head_x $rb_y x
m2_link [expr {$vdda_head_x - 0.4}] [expr {$vdda_x + 0.4}] $rb_y

# ---- Labels: the ports in the schematic's order, the inner nets by name ----------------------------------------
m3_label VCAS $vcas_x 9.0
m2_label NBIAS [expr {$mcb_x - 6.435}] $nbias_y
m3_label SLEEP $sleep_x 10.0
m3_label SLEEP_B $sleep_b_x 10.0
m2_label VDDA $vdda_x $rb_y
m2_label VDD 10.0 $vdd_y
m2_label VSS 3.0 $vss_y
m3_label CN $mcd_x 5.0
m3_label FGV $fgv_x 12.0
box values [um [expr {$fds_x - 0.115}]] [um 5.6] [um [expr {$fds_x + 0.115}]] [um 5.9]
port_label FDS metal1

write_cell stailgm_casbias $out_dir
quit -noprompt
