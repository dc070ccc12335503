# stailgm_header: the cell's power gate drawn in Magic, the main header MH (pfet_01v8_hvt W=100 as ten 10 um fingers)
# and the trickle header MT (two 7 um fingers), VDD to VDDA, each in its own n-well and tap ring.
# Writes build/layout/stailgm_header.gds and .mag views. LVS compares 2 devices and 4 ports.

# Sizes, as xschem/stailgm_header.sch.
set main_w 10
set main_nf 10
set trickle_w 7
set trickle_nf 2
set header_l 0.15
# MT sits this far right of MH (um): its ring 1.7 um from MH's, room for MG's riser between them.
set trickle_x 6.0

set out_dir build/layout
file mkdir $out_dir

# Drawing procedures shared with the other layout scripts; ports in the schematic's order.
source layout/magic_lib.tcl
set ports {VDD VDDA TG MG}

snap internal
# From the generator, with m1 over the diffusions (full_metal 1) and an n+ tap ring (guard 1):
# - MH: 11 strips on m1 at x = -2.4 + 0.48 i (y -5..5); even i on VDD, odd on VDDA; the gates' contact pads
#   alternate, at the bottom (y -5.32) for x = -2.16, -1.2, -0.24, 0.72, 1.68 and at the top (y +5.32) for the
#   others; the ring's li bars at x = +-2.97 and y = +-5.83.
# - MT: strips at x = -0.44 and +0.44 (VDD) and 0 (VDDA); its gate pads alternate as MH's, finger 0's at (-0.24, -3.82)
#   and finger 1's at (+0.24, +3.82); ring bars at x = +-1.05.
set main [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_hvt \
    w $main_w l $header_l nf $main_nf m 1 guard 1 topc 1 botc 0 full_metal 1]
set trickle [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_hvt \
    w $trickle_w l $header_l nf $trickle_nf m 1 guard 1 topc 1 botc 0 full_metal 1]

cellname create stailgm_header
load stailgm_header
snap internal
place $main 0 0
place $trickle $trickle_x 0

# VDD and VDDA on m2 tracks across both devices: VDD over y = +2, VDDA over y = -2, a via on each strip.
set vdd_y 2.0
set vdda_y -2.0
for {set i 0} {$i <= $main_nf} {incr i} {
    set x [expr {-2.4 + 0.48 * $i}]
    via via1 $x [expr {$i % 2 == 0 ? $vdd_y : $vdda_y}]
}
via via1 [expr {$trickle_x - 0.44}] $vdd_y
via via1 [expr {$trickle_x + 0.44}] $vdd_y
via via1 $trickle_x $vdda_y

# The rings (the wells' taps) on VDD: m1 with contacts over MH's left bar and MT's right bar, a via to the VDD track.
foreach {x half} [list -2.97 5.0 [expr {$trickle_x + 1.05}] 3.8] {
    rect m1 [expr {$x - 0.115}] -$half [expr {$x + 0.115}] $half
    for {set y [expr {0.5 - $half}]} {$y <= $half - 0.5} {set y [expr {$y + 1.0}]} { via mcon $x $y }
    via via1 $x $vdd_y
}
m2_link -2.97 [expr {$trickle_x + 1.05}] $vdd_y
m2_link -1.92 $trickle_x $vdda_y

# MG: MH's ten gate pads on two m2 bars (bottom and top), joined by an m3 riser at x = 4 between the rings, which
# leaves under the cell as the port.
set riser_x 4.0
set port_y -6.6
foreach {y xs} {-5.32 {-2.16 -1.2 -0.24 0.72 1.68} 5.32 {-1.68 -0.72 0.24 1.2 2.16}} {
    foreach x $xs { via via1 $x $y x }
    m2_link [lindex $xs 0] $riser_x $y
    rect m2 [expr {$riser_x - 0.14}] [expr {$y - 0.225}] [expr {$riser_x + 0.14}] [expr {$y + 0.225}]  ;# via2 enclosure
    via via2 $riser_x $y
}
m3_link $riser_x 5.32 $riser_x $port_y
box values [um [expr {$riser_x - 0.19}]] [um [expr {$port_y - 0.165}]] [um [expr {$riser_x + 0.19}]] [um [expr {$port_y + 0.165}]]
port_label MG metal3

# TG: MT's two gate pads up to m3, out to the right of its ring and down under the cell.
set tg_x [expr {$trickle_x + 1.86}]
foreach {pad_dx pad_y} {0.24 3.82 -0.24 -3.82} {
    set tg_pad_x [expr {$trickle_x + $pad_dx}]
    via via1 $tg_pad_x $pad_y x
    rect m2 [expr {$tg_pad_x - 0.14}] [expr {$pad_y - 0.225}] [expr {$tg_pad_x + 0.14}] [expr {$pad_y + 0.225}]
    via via2 $tg_pad_x $pad_y
    m3_link $tg_pad_x $pad_y $tg_x $pad_y
}
m3_link $tg_x 3.82 $tg_x $port_y
box values [um [expr {$tg_x - 0.19}]] [um [expr {$port_y - 0.165}]] [um [expr {$tg_x + 0.19}]] [um [expr {$port_y + 0.165}]]
port_label TG metal3

# Port labels of the supply tracks on m2.
box values [um -3.155] [um [expr {$vdd_y - 0.14}]] [um -2.785] [um [expr {$vdd_y + 0.14}]]
port_label VDD metal2
box values [um -2.105] [um [expr {$vdda_y - 0.14}]] [um -1.735] [um [expr {$vdda_y + 0.14}]]
port_label VDDA metal2

write_cell stailgm_header $out_dir
quit -noprompt
