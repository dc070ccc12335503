# stailgm_sleep: the cell's asleep holds drawn in Magic (MVSW, the tail holds, MPBH, MIBH, the mirror gate passes
# and the limiter switches and diodes) from the kit's device generators: an NMOS row in a p-tap ring, PMOS in a
# VDDA well and two VDD wells. Writes build/layout/stailgm_sleep.gds and .mag views. LVS compares 17 devices, 16 ports.

# ---- Sizes, as xschem/stailgm_sleep.sch: every device one finger --------------------------------------------
set hold_w 0.42      ;# the tail holds, MIBH, MGPH, MGNH, MGPP, MGNP: minimum
set hold_l 0.15
set mvsw_w 0.42      ;# MVSW: slow on purpose (schematic note)
set mvsw_l 1.0
set mpbh_w 1.0
set switch_w 2.0     ;# MGLSP, MGLSN
set diode_w 3.5      ;# MGLP, MGLN: pfet_01v8_hvt
set diode_l 0.75

# ---- Arrangement (x = 0 on the axis; mirror P's side left, mirror N's right, each the other's mirror image) ----
#   +--- VDD well ----+   +- VDDA well -+   +--- VDD well ----+
#   |  MGLP  MGLSP    |   | MGPP  MGNP  |   |    MGLSN  MGLN  |
#   +-----------------+   +-------------+   +-----------------+
#   +---- p-tap ring: MGPH MRTA1-3 MPBH MVSW MIBH MRTB1-3 MGNH -----+
# NMOS: gate contacts on top, all on SLEEP (one m1 bar); sources on m1 down to the ring's bottom bar (VSS), the
# held nodes on m2 down to the cell's bottom edge as ports. VDDA, GPM and GNM on m3 tracks at the wells' foot,
# m2 risers from the strips. PMOS bodies: MGPP, MGNP on VDDA, the limiter's four on VDD (schematic).
# Left to right, {name generator left-strip net right-strip net}: the sides mirror each other (MPBH opposite
# MIBH), MVSW on the axis.
set nmos_row {
    MGPH  hold VDDA  GPM
    MRTA1 hold TA1   VSS
    MRTA2 hold TA2   VSS
    MRTA3 hold TA3   VSS
    MPBH  pbh  PBIAS VSS
    MVSW  vsw  VSS   VDDA
    MIBH  hold VSS   IBF
    MRTB1 hold VSS   TB1
    MRTB2 hold VSS   TB2
    MRTB3 hold VSS   TB3
    MGNH  hold GNM   VDDA
}
set bottom_ports {TA1 TA2 TA3 TB1 TB2 TB3 PBIAS IBF}
# Left half of the PMOS (the right is its mirror image with GPM -> GNM, GLP -> GLN), from the axis out:
# {name generator inner strip outer strip}.
set pmos_left {
    MGPP  pass   VDDA  GPM
    MGLSP switch VDDA  GLP
    MGLP  diode  GLP   GPM
}

set out_dir build/layout
file mkdir $out_dir

# Drawing procedures shared with the other layout scripts; ports in the schematic's order.
source layout/magic_lib.tcl
set ports {VDDA VSS SLEEP SLEEP_B TA1 TA2 TA3 TB1 TB2 TB3 PBIAS IBF GPM GNM CLAMP_B VDD}

snap internal

# ---- Device cells and their geometry (offsets from each cell's origin) ---------------------------------------
# No guard rings (guard 0): the tap rings are drawn round each group. m1 over the S/D strips (full_metal, the default).
set gen(hold) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $hold_w l $hold_l nf 1 m 1 guard 0 topc 1 botc 0]
set gen(vsw) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $mvsw_w l $mvsw_l nf 1 m 1 guard 0 topc 1 botc 0]
set gen(pbh) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $mpbh_w l $hold_l nf 1 m 1 guard 0 topc 1 botc 0]
set gen(pass) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $hold_w l $hold_l nf 1 m 1 guard 0 topc 1 botc 0]
set gen(switch) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $switch_w l $hold_l nf 1 m 1 guard 0 topc 1 botc 0]
set gen(diode) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_hvt \
    w $diode_w l $diode_l nf 1 m 1 guard 0 topc 1 botc 0]
foreach {key l w diff_layers} [list hold $hold_l $hold_w ndiff,ndiffc,nmos vsw $mvsw_l $mvsw_w ndiff,ndiffc,nmos \
        pbh $hold_l $mpbh_w ndiff,ndiffc,nmos pass $hold_l $hold_w pdiff,pdiffc,pmos \
        switch $hold_l $switch_w pdiff,pdiffc,pmos diode $diode_l $diode_w pdiff,pdiffc,pmoshvt] {
    lassign [layer_bbox $gen($key) $diff_layers] dx1 dlo($key) dx2 dhi($key)
    lassign [layer_bbox $gen($key) polycont] px1 py1 px2 py2
    if {abs($dx2 - ($l / 2.0 + 0.29)) > 0.003 || abs($dhi($key) - $dlo($key) - $w) > 0.003 || abs($px1 + $px2) > 0.003} {
        error "$key generator: diffusion $dx1..$dx2, $dlo($key)..$dhi($key), gate contact $px1..$px2; expected +-[expr {$l / 2.0 + 0.29}], $w high"
    }
    set half($key) $dx2
    set strip_dx($key) [expr {$l / 2.0 + 0.145}]   ;# S/D strip centre from the gate centre
    set pad_dy($key) [expr {($py1 + $py2) / 2.0 - $dhi($key)}]   ;# gate contact centre above the diffusion top
    set pad_hx($key) [expr {$px2 + 0.06}]          ;# half width of its m1
}

cellname create stailgm_sleep
load stailgm_sleep
snap internal

# ---- NMOS row: diffusion tops on y = 0, 0.27 um diffusion gaps, centred on MVSW ----------------------------
set gap 0.27
set names {}
set xs {}
set x 0.0
foreach {name key left right} $nmos_row {
    if {[llength $names] > 0} { set x [expr {$x + $half($prev) + $gap + $half($key)}] }
    lappend names $name
    lappend xs $x
    set prev $key
}
set shift [expr {-[lindex $xs 5]}]   ;# MVSW, the sixth, on the axis
set n_lo 0.0
foreach {name key left right} $nmos_row {
    set xc [expr {[lindex $xs [lsearch $names $name]] + $shift}]
    set nx($name) $xc
    place $gen($key) $xc [expr {-$dhi($key)}]
    set n_lo [expr {min($n_lo, -$dhi($key) + $dlo($key))}]
}
# The p-tap ring 0.4 um clear of the diffusions, its top bar clear of the gate contacts.
set nring_xl [expr {$nx(MGPH) - $half(hold) - 0.605}]
set nring_xr [expr {-$nring_xl}]
set nring_lo [expr {$n_lo - 0.605}]
set nring_hi 0.93
tap_ring nmos p $nring_xl $nring_lo $nring_xr $nring_hi
set cell_lo [expr {$nring_lo - 0.205}]

# ---- PMOS: diffusion bottoms on one line, 0.605 um over the wells' bottom bars (y = track_vdda) -------------
# The VDDA well on the axis, each VDD well 1.27 um from it (nwell.2a), 0.4 um clear of the p-tap ring.
set track_vdda [expr {$nring_hi + 0.205 + 0.4 + 0.385}]
set track_gm [expr {$track_vdda + 0.8}]    ;# GPM and GNM, over the strips' feet
set p_lo [expr {$track_vdda + 0.605}]
set pass_x [expr {$half(pass) + $gap / 2.0}]
set vdda_ring_x [expr {$pass_x + $half(pass) + 0.605}]
set vdd_ring_in [expr {$vdda_ring_x + 0.385 + 1.27 + 0.385}]
set switch_x [expr {$vdd_ring_in + 0.605 + $half(switch)}]
set diode_x [expr {$switch_x + $half(switch) + $gap + $half(diode)}]
set vdd_ring_out [expr {$diode_x + $half(diode) + 0.605}]
set px(MGPP) $pass_x
set px(MGLSP) $switch_x
set px(MGLP) $diode_x
set vdda_ring_hi [expr {$p_lo + $hold_w + 0.93}]
set vdd_ring_hi [expr {$p_lo + $diode_w + 0.93}]
set cell_hi [expr {$vdd_ring_hi + 0.385}]
foreach side {-1 1} {
    foreach {name key inner outer} $pmos_left {
        place $gen($key) [expr {$side * $px($name)}] [expr {$p_lo - $dlo($key)}]
    }
}
rect nwell [expr {-$vdda_ring_x - 0.385}] [expr {$track_vdda - 0.385}] [expr {$vdda_ring_x + 0.385}] [expr {$vdda_ring_hi + 0.385}]
tap_ring vdda n -$vdda_ring_x $track_vdda $vdda_ring_x $vdda_ring_hi
foreach side {-1 1} {
    set x1 [expr {$side * $vdd_ring_in}]
    set x2 [expr {$side * $vdd_ring_out}]
    rect nwell [expr {min($x1, $x2) - 0.385}] [expr {$track_vdda - 0.385}] [expr {max($x1, $x2) + 0.385}] $cell_hi
    tap_ring vdd$side n [expr {min($x1, $x2)}] $track_vdda [expr {max($x1, $x2)}] $vdd_ring_hi
}

# ---- NMOS wiring -------------------------------------------------------------------------------------------
# SLEEP: one m1 bar over every gate contact.
set gate_y $pad_dy(hold)
set bar_x1 [expr {$nx(MGPH) - $pad_hx(hold)}]
set bar_x2 [expr {$nx(MGNH) + $pad_hx(hold)}]
rect m1 $bar_x1 [expr {$gate_y - 0.115}] $bar_x2 [expr {$gate_y + 0.115}]
# Strips by net: VSS on m1 to the ring's bottom bar; ports on m2 to the bottom edge; VDDA, GPM, GNM on m2 risers
# to their m3 tracks.
set risers {}
foreach {name key left right} $nmos_row {
    set mid [expr {($dlo($key) - $dhi($key)) / 2.0}]   ;# diffusion centre
    foreach net [list $left $right] dir {-1 1} {
        set sx [expr {$nx($name) + $dir * $strip_dx($key)}]
        if {$net eq "VSS"} {
            rect m1 [expr {$sx - 0.115}] $nring_lo [expr {$sx + 0.115}] [expr {$mid + 0.1}]
            continue
        }
        via via1 $sx $mid
        if {$net in $bottom_ports} {
            rect m2 [expr {$sx - 0.14}] $cell_lo [expr {$sx + 0.14}] [expr {$mid + 0.16}]
            set port_x($net) $sx
        } else {
            set top [expr {$net eq "VDDA" ? $track_vdda : $track_gm}]
            rect m2 [expr {$sx - 0.14}] [expr {$mid - 0.16}] [expr {$sx + 0.14}] [expr {$top + 0.185}]
            if {$name eq "MVSW"} { continue }   ;# joined on m2 to MGNP's VDDA riser below
            via via2 $sx $top
            lappend risers $net $sx
        }
    }
}

# ---- PMOS wiring (the right half mirrors the left) -----------------------------------------------------------
foreach side {-1 1} {
    set gm [expr {$side < 0 ? "GPM" : "GNM"}]
    foreach {name key inner outer} $pmos_left {
        set xc [expr {$side * $px($name)}]
        foreach net [list $inner $outer] dir {-1 1} {
            set sxp [expr {$xc + $side * $dir * $strip_dx($key)}]
            if {$net eq "VDDA"} {
                # a riser down to the VDDA track; MGPP's and MGNP's via stacks there also tie the VDDA ring
                via via1 $sxp $track_gm
                rect m2 [expr {$sxp - 0.14}] [expr {$track_vdda - 0.225}] [expr {$sxp + 0.14}] [expr {$track_gm + 0.16}]
                if {$name eq "MGPP"} { via_stack $sxp $track_vdda } else { via via2 $sxp $track_vdda }
                lappend risers VDDA $sxp
            } elseif {$net eq "GPM"} {
                via_stack $sxp $track_gm
                lappend risers $gm $sxp
            }
        }
        set pad_y($name) [expr {$p_lo + $dhi($key) - $dlo($key) + $pad_dy($key)}]
        if {$name eq "MGLP"} {
            # the limiter diode: gate contact to its drain (outer strip, GPM or GNM) on m1
            set ox [expr {$xc + $side * $strip_dx($key)}]
            rect m1 [expr {min($ox, $xc) - 0.115}] [expr {$pad_y($name) - 0.115}] [expr {max($ox, $xc) + 0.115}] [expr {$pad_y($name) + 0.115}]
            rect m1 [expr {$ox - 0.115}] [expr {$pad_y($name) - 0.5}] [expr {$ox + 0.115}] [expr {$pad_y($name) + 0.115}]
        }
        if {$name eq "MGLSP"} {
            # CLAMP_B: the switch's gate contact up to m3
            via_stack $xc $pad_y($name)
            set clamp_x($side) $xc
        }
    }
    # GLP (GLN): the diode's inner strip and the switch's outer strip, one m1 bridge across the diffusion gap
    set bridge_y [expr {$p_lo + $switch_w / 2.0}]
    set ga [expr {$side * ($px(MGLP) - $strip_dx(diode))}]
    set gb [expr {$side * ($px(MGLSP) + $strip_dx(switch))}]
    rect m1 [expr {min($ga, $gb) - 0.115}] [expr {$bridge_y - 0.15}] [expr {max($ga, $gb) + 0.115}] [expr {$bridge_y + 0.15}]
}
# SLEEP_B: both passes' gate contacts on one m1 bar.
set sleep_b_y $pad_y(MGPP)
rect m1 [expr {-$px(MGPP) - $pad_hx(pass)}] [expr {$sleep_b_y - 0.115}] [expr {$px(MGPP) + $pad_hx(pass)}] [expr {$sleep_b_y + 0.115}]
# MVSW's VDDA riser (x +0.645) would end 0.085 um from MGNP's (x +0.28): one m2 piece, on MGNP's via2.
set vsw_vdda [expr {$nx(MVSW) + $strip_dx(vsw)}]
set mgnp_vdda [expr {$px(MGPP) - $strip_dx(pass)}]
rect m2 [expr {$mgnp_vdda - 0.14}] [expr {$track_vdda - 0.225}] [expr {$vsw_vdda + 0.14}] [expr {$track_vdda + 0.185}]

# ---- m3 tracks -------------------------------------------------------------------------------------------------
foreach {net y} [list VDDA $track_vdda GPM $track_gm GNM $track_gm] {
    set at {}
    foreach {n x} $risers { if {$n eq $net} { lappend at $x } }
    set track_x1($net) [tcl::mathfunc::min {*}$at]
    set track_x2($net) [tcl::mathfunc::max {*}$at]
    m3_link $track_x1($net) $y $track_x2($net) $y
}
m3_link $clamp_x(-1) $pad_y(MGLSP) $clamp_x(1) $pad_y(MGLSP)
# VDD: the two VDD rings' top bars joined on m1 over the VDDA well.
rect m1 -$vdd_ring_in [expr {$vdd_ring_hi - 0.165}] $vdd_ring_in [expr {$vdd_ring_hi + 0.165}]

# ---- Port labels, in the schematic's order ------------------------------------------------------------------
label_box VDDA metal3 -0.19 [expr {$track_vdda - 0.165}] 0.19 [expr {$track_vdda + 0.165}]
label_box VSS metal1 -0.5 [expr {$nring_lo - 0.165}] 0.5 [expr {$nring_lo + 0.165}]
label_box SLEEP metal1 -0.3 [expr {$gate_y - 0.115}] 0.3 [expr {$gate_y + 0.115}]
label_box SLEEP_B metal1 -0.2 [expr {$sleep_b_y - 0.115}] 0.2 [expr {$sleep_b_y + 0.115}]
foreach net {TA1 TA2 TA3 TB1 TB2 TB3 PBIAS IBF} {
    label_box $net metal2 [expr {$port_x($net) - 0.14}] $cell_lo [expr {$port_x($net) + 0.14}] [expr {$cell_lo + 0.28}]
}
foreach net {GPM GNM} {
    set x [expr {($track_x1($net) + $track_x2($net)) / 2.0}]
    label_box $net metal3 [expr {$x - 0.19}] [expr {$track_gm - 0.165}] [expr {$x + 0.19}] [expr {$track_gm + 0.165}]
}
label_box CLAMP_B metal3 -0.19 [expr {$pad_y(MGLSP) - 0.165}] 0.19 [expr {$pad_y(MGLSP) + 0.165}]
label_box VDD metal1 -0.3 [expr {$vdd_ring_hi - 0.165}] 0.3 [expr {$vdd_ring_hi + 0.165}]

write_cell stailgm_sleep $out_dir
quit -noprompt
