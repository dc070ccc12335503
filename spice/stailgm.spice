* stailgm top level: four-quadrant ELTP multiplier macro. Leaf cells are xschem (build/xschem/*.spice),
* the wake sequencer is the Yosys cell netlist (build/seq/stailgm_wake.spice) on sky130_fd_sc_hd.
.subckt stailgm VDD VDD_LOGIC VSS XP XN YP YN EN CLK OUTP OUTN READY
* each mirror's follower output joined to its gate line: the loops closed
xcore VDD VDD_LOGIC VSS XP XN YP YN EN CLK OUTP OUTN READY GP GP GN GN stailgm_core
.ends stailgm

* Everything, with each output mirror's local loop open at its gate line (GPF/GNF the follower outputs,
* GPM/GNM the mirror gates), so the stability bench can break the loops where the macro joins them.
.subckt stailgm_core VDD VDD_LOGIC VSS XP XN YP YN EN CLK OUTP OUTN READY GPF GPM GNF GNM
* wake sequencer, always on (VDD_LOGIC)
xseq CLK EN READY SLEEP SLEEP_B FAST FAST_B CLAMP CLAMP_B VDD_LOGIC VSS stailgm_wake
* power gate: VDD -> VDDA
xhdr VDD VDDA SLEEP stailgm_header
* bias: beta-multiplier reference, cascode gate line
xref VDDA VDD VSS SLEEP SLEEP_B FAST FAST_B NBIAS PBIAS stailgm_ref
xcas VCAS NBIAS SLEEP VDDA VSS stailgm_casbias
* signal path: ELTP cells, Y steering, output mirrors, clamp
xeltp XP XN DP DN TA1 TA2 TA3 TB1 TB2 TB3 VSS stailgm_eltp
xsteer YP YN TA1 TA2 TA3 TB1 TB2 TB3 NBIAS PBIAS VDDA VSS stailgm_steer
xmirp DP OUTP GPF GPM VCAS NBIAS VDDA VSS stailgm_mirror
xmirn DN OUTN GNF GNM VCAS NBIAS VDDA VSS stailgm_mirror
xclamp OUTP OUTN CLAMP CLAMP_B VDD VSS stailgm_clamp
* estimated loads of the top-level routes between blocks (the top level is not drawn; a drawn block's own
* wiring comes with its extracted netlist)
xwires_core XP XN DP DN TA1 TA2 TA3 TB1 TB2 TB3 VSS stailgm_wires_core
xwires_bias VDDA NBIAS PBIAS VCAS YP YN OUTP OUTN VSS stailgm_wires_bias
xwires_seq SLEEP SLEEP_B FAST FAST_B CLAMP CLAMP_B VSS stailgm_wires_seq
xwells GPF GNF VDDA stailgm_wells_follower
.ends stailgm_core

* Wire-load estimates: about 0.1 fF/um of metal-2 route over field, for routes of 50-500 um guessed for a
* macro of about 200 x 150 um (no floorplan is drawn yet). Parasitic models, not designed capacitors.
* stailgm_wires_core holds the routes from the pins and to the steering and mirror cells at the drawn core's
* ports, not the core's own wiring. The drawn Y side (stailgm_steer) carries its own wiring extracted: its tail
* tracks and its NBIAS, QS and QSR nets inside the block. TA1-3 and TB1-3 here are the routes from the core's
* tail ports to the Y side's; NBIAS, PBIAS, YP and YN in stailgm_wires_bias are routes from the Y side to the
* mirrors and cascode bias, from the reference and from the pins. None lies inside the drawn block, so all stay.
.subckt stailgm_wires_core XP XN DP DN TA1 TA2 TA3 TB1 TB2 TB3 VSS
cxp XP VSS 15f
cxn XN VSS 15f
cdp DP VSS 25f
cdn DN VSS 25f
cta1 TA1 VSS 10f
cta2 TA2 VSS 10f
cta3 TA3 VSS 10f
ctb1 TB1 VSS 10f
ctb2 TB2 VSS 10f
ctb3 TB3 VSS 10f
.ends stailgm_wires_core

* stailgm_wells_follower: each mirror's follower MF sits in an isolated p-well tied to its source (GPF, GNF),
* over a deep n-well at VDDA. Junction estimate: about 200 um2 of p-well (MF W=80 nf=10 with its tap) at about
* 0.1 fF/um2 plus sidewall, 30 fF each; an estimate, not a kit junction model.
.subckt stailgm_wells_follower GPF GNF VDDA
cwell_p GPF VDDA 30f
cwell_n GNF VDDA 30f
.ends stailgm_wells_follower

.subckt stailgm_wires_bias VDDA NBIAS PBIAS VCAS YP YN OUTP OUTN VSS
cvdda VDDA VSS 50f
cnbias NBIAS VSS 40f
cpbias PBIAS VSS 30f
cvcas VCAS VSS 20f
cyp YP VSS 15f
cyn YN VSS 15f
coutp OUTP VSS 20f
coutn OUTN VSS 20f
.ends stailgm_wires_bias

* stailgm_wires_seq holds the sequencer's output routes to the analog blocks, over the macro from the
* sequencer at one edge: SLEEP to the header and the reference (two branches, about 200 um), SLEEP_B, FAST and
* FAST_B to the reference (about 100 um each), CLAMP and CLAMP_B to the clamp at the output pins (about 150 um).
.subckt stailgm_wires_seq SLEEP SLEEP_B FAST FAST_B CLAMP CLAMP_B VSS
csleep SLEEP VSS 20f
csleepb SLEEP_B VSS 10f
cfast FAST VSS 10f
cfastb FAST_B VSS 10f
cclamp CLAMP VSS 15f
cclampb CLAMP_B VSS 15f
.ends stailgm_wires_seq
