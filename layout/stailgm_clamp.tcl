# stailgm_clamp: the output clamp drawn in Magic, a transmission gate between OUTP and OUTN (nfet on CLAMP, pfet on
# CLAMP_B, two fingers each, each in its own tap ring) from the kit's device generators.
# Writes build/layout/stailgm_clamp.gds and .mag views. LVS compares 2 devices and 6 ports.

# Device size, as xschem/stailgm_clamp.sch: W=10 L=0.15 in two fingers of 5 um.
set finger_w 5
set clamp_l 0.15
# The pfet sits this far right of the nfet (um): its n-well 1.4 um from the nfet's tap ring.
set pfet_x 4.0

set out_dir build/layout
file mkdir $out_dir

# Drawing procedures shared with the other layout scripts; ports in the schematic's order.
source layout/magic_lib.tcl
set ports {OUTP OUTN CLAMP CLAMP_B VDD VSS}

snap internal
# Two-finger devices with a tap ring (guard 1) and m1 over the diffusions (full_metal 1). Each: S, D, S strips on
# m1 at x = -0.48, 0, +0.48 from its centre (y -2.5..2.5); the left gate's contact pad at the bottom (x -0.24, y
# -2.775), the right gate's at the top (x +0.24, y +2.775); the nfet ring's li bars at y = +-3.285 and x = +-1.05.
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $finger_w l $clamp_l nf 2 m 1 guard 1 topc 1 botc 0 full_metal 1]
set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $finger_w l $clamp_l nf 2 m 1 guard 1 topc 1 botc 0 full_metal 1]

cellname create stailgm_clamp
load stailgm_clamp
snap internal
place $nfet 0 0
place $pfet $pfet_x 0

# OUTP on the middle strips, OUTN on the outer ones: m2 tracks across both devices (the channel between the two
# strips is OUTP-OUTN, so each device's two fingers are in parallel).
set outp_y 1.0
set outn_y -1.0
foreach x0 [list 0 $pfet_x] {
    via via1 $x0 $outp_y
    via via1 [expr {$x0 - 0.48}] $outn_y
    via via1 [expr {$x0 + 0.48}] $outn_y
}
m2_link -0.48 [expr {$pfet_x + 0.48}] $outn_y
m2_link 0 $pfet_x $outp_y

# Gates: both gate pads of a device up to m3 and joined under the device's ring (y = -4.2), where the line leaves
# as the device's gate port; the top pad's line runs round the ring's right side (x + 1.6), clear of the other's.
set gate_y -4.2
foreach {x0 net} [list 0 CLAMP $pfet_x CLAMP_B] {
    set xl [expr {$x0 - 0.24}]
    set xr [expr {$x0 + 0.24}]
    set xo [expr {$x0 + 1.6}]
    foreach {x y} [list $xl -2.775 $xr 2.775] {
        via via1 $x $y x
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.225}] [expr {$x + 0.14}] [expr {$y + 0.225}]  ;# via1, via2 enclosures
        via via2 $x $y
    }
    m3_link $xl -2.775 $xl $gate_y
    m3_link $xr 2.775 $xo 2.775
    m3_link $xo 2.775 $xo $gate_y
    m3_link $xl $gate_y $xo $gate_y
    box values [um [expr {$xl - 0.19}]] [um [expr {$gate_y - 0.165}]] [um [expr {$xl + 0.19}]] [um [expr {$gate_y + 0.165}]]
    port_label $net metal3
}

# Body ties: m1 over the bottom bar of each ring, with contacts, as the ring's supply port (VSS for the nfet's p+
# ring, VDD for the pfet's n+ ring, which sits in the generator's n-well); the pfet's ring is 0.045 um taller.
foreach {x0 net bar_y} [list 0 VSS -3.285 $pfet_x VDD -3.33] {
    rect m1 [expr {$x0 - 0.9}] [expr {$bar_y - 0.115}] [expr {$x0 + 0.9}] [expr {$bar_y + 0.115}]
    foreach dx {-0.72 0 0.72} { via mcon [expr {$x0 + $dx}] $bar_y }
    box values [um [expr {$x0 - 0.9}]] [um [expr {$bar_y - 0.115}]] [um [expr {$x0 + 0.9}]] [um [expr {$bar_y + 0.115}]]
    port_label $net metal1
}

# Port labels of the output tracks on m2.
box values [um -0.665] [um [expr {$outn_y - 0.14}]] [um -0.295] [um [expr {$outn_y + 0.14}]]
port_label OUTN metal2
box values [um -0.185] [um [expr {$outp_y - 0.14}]] [um 0.185] [um [expr {$outp_y + 0.14}]]
port_label OUTP metal2

write_cell stailgm_clamp $out_dir
quit -noprompt
