v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_steer: the Y side. PMOS control quad (M5A M5B gate YP into cell B's tails, M6A M6B gate YN
into cell A's tails) from one PMOS tail IP, folded into four NMOS tail sinks IT. A pair's tail current is
IT - (its quad device's current), so Y steers the tail current between the two ELTP cells.} -420 -620 0 0 0.3 0.3 {}
T {MSA1..MSB2 (nfet_01v8 W=100 L=4 nf=20, 38 uA at tt, 47 uA at fs hot): twenty 5 um fingers at 0.4 uA/um from
NBIAS. At W=50 their Vdsat (0.20 V at fs hot) left 24 mV in the 0.22-0.30 V under the lvt pairs; at W=100 they kept
70 mV there under L=2 pairs, 54 mV under the L=2.75 pairs (headroom bench). WL = 400 um2 each for A/B tail matching (feedthrough).
MT (pfet_01v8 W=104 L=0.9 nf=12, from PBIAS, 93 uA at tt): IP about 2.4 IT. The excess E = IP - 2 IT decides
where the steered-off cell is cut off. The quad's full-steer voltage grows about 25% from 0 to 85 C (it follows
the beta multiplier's 1/mu_p), so E is made to grow with it: the NBIAS diode (stailgm_ref MND) is L=2 against the
sinks' L=4, and MT is L=0.9 against the PBIAS diode's L=1. IT/IP falls from 0.435 at 0 C to 0.379 at 85 C
(1.98 V; 0.396 at 1.62 V, where MT's shorter channel gives less). With longer pairs the Y law needs
that steeper fall: pairs L=3 with MT at L=1 (IT/IP 0.439 to 0.388) left the grid error 2.7-4.0% hot (design notes). The steered-off cell is cut off at Y = +-200 mV at every corner (leftover under 0.02 uA, core bench). MT at W=103
left ss hot 2.84% FS of grid error and W=105 fs cold 2.65%; at W=104 the grid error is 0.6-2.1% FS (CI run).
Between the grid's points the Y law bends by 3.0-6.5% FS (row y_law).
MKA1..MKB2 (pfet_01v8_lvt W=1 L=1, gate at VSS, well at VDDA): tail clamps. Where E > 0 the cut-off cell's tail
node rose until its quad device left saturation (down to -32 mV of VSD over Vdsat at fs cold). A clamp conducts
from about 0.63-0.77 V and takes the excess (0.2-1.9 uA); at the conducting cell's tails (0.24-0.37 V) it leaks
up to 7 nA at ff hot. Where both cells conduct, the weaker cell's clamps carry 9-940 nA at ff hot (Y = 0-175 mV)
and are part of the Y law (design review V4).
Quad and tail worst VDS - Vdsat over the X sweep 70-143 mV at the cold corners (headroom bench, CI run). PBIAS and NBIAS come from the one reference, and PBIAS has its
fast-settle path: a W=345 tail on a local 8 uA diode took 300 ns at ss cold to slew its 2.9 pF gate (wake-up).
M5A..M6B (pfet_01v8 W=40 L=1, 40 um2 each, wells at VDDA): quad halves of 80 um2 for offset (feedthrough). Wells
at QS had let the tails' p+ forward 338 mV into them going to sleep (the tails held up by the W=100 sinks while QS
fell); at VDDA the body effect takes 47-65 mV from the quad's margin at the cold corners (70-143 mV left now) and
moves the grid error by under 0.4% FS (scratch runs of the benches).
RQ5A..RQ6B (res_high_po_1p41 L=6.5, 1.7 kOhm): source degeneration that shapes the quad's steering to the law
the ELTP gm needs (grid error 6.6% undegenerated at W=3 L=1 pairs; 5.9-33% at tt undegenerated with W=3 L=2 pairs, design notes); 1.41 um wide
for matching: the 0.35 um resistor of the same value added 1 mV of Y offset (feedthrough).} -420 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=YP}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=YN}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=TA1}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=TA2}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=TB1}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=TB2}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=NBIAS}
C {devices/ipin.sym} -400 -105 0 0 {name=p7b lab=PBIAS}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -400 -60 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSA1 W=100 L=4 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=TA1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 lab=NBIAS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 0 {name=MSA2 W=100 L=4 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 270 0 1 {name=l14 lab=TA2}
C {devices/lab_pin.sym} 140 300 0 0 {name=l15 lab=NBIAS}
C {devices/lab_pin.sym} 180 330 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 180 300 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MSB1 W=100 L=4 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 1 {name=l18 lab=TB1}
C {devices/lab_pin.sym} 300 300 0 0 {name=l19 lab=NBIAS}
C {devices/lab_pin.sym} 340 330 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 340 300 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MSB2 W=100 L=4 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l22 lab=TB2}
C {devices/lab_pin.sym} 460 300 0 0 {name=l23 lab=NBIAS}
C {devices/lab_pin.sym} 500 330 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 500 300 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MT W=104 L=0.9 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 lab=PBIAS}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l36 lab=QS}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l37 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M5A W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l38 lab=Q5A}
C {devices/lab_pin.sym} -20 100 0 0 {name=l39 lab=YP}
C {devices/lab_pin.sym} 20 130 0 1 {name=l40 lab=TB1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l41 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 160 100 0 0 {name=M5B W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 70 0 1 {name=l42 lab=Q5B}
C {devices/lab_pin.sym} 140 100 0 0 {name=l43 lab=YP}
C {devices/lab_pin.sym} 180 130 0 1 {name=l44 lab=TB2}
C {devices/lab_pin.sym} 180 100 0 1 {name=l45 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 0 {name=M6A W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 70 0 1 {name=l46 lab=Q6A}
C {devices/lab_pin.sym} 300 100 0 0 {name=l47 lab=YN}
C {devices/lab_pin.sym} 340 130 0 1 {name=l48 lab=TA1}
C {devices/lab_pin.sym} 340 100 0 1 {name=l49 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 480 100 0 0 {name=M6B W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=l50 lab=Q6B}
C {devices/lab_pin.sym} 460 100 0 0 {name=l51 lab=YN}
C {devices/lab_pin.sym} 500 130 0 1 {name=l52 lab=TA2}
C {devices/lab_pin.sym} 500 100 0 1 {name=l53 lab=VDDA}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RQ5A L=6.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l54 lab=QS}
C {devices/lab_pin.sym} 0 30 0 1 {name=l55 lab=Q5A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 0 0 0 {name=RQ5B L=6.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l57 lab=QS}
C {devices/lab_pin.sym} 160 30 0 1 {name=l58 lab=Q5B}
C {devices/lab_pin.sym} 140 0 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 0 0 0 {name=RQ6A L=6.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l60 lab=QS}
C {devices/lab_pin.sym} 320 30 0 1 {name=l61 lab=Q6A}
C {devices/lab_pin.sym} 300 0 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 0 0 0 {name=RQ6B L=6.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l63 lab=QS}
C {devices/lab_pin.sym} 480 30 0 1 {name=l64 lab=Q6B}
C {devices/lab_pin.sym} 460 0 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MKA1 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=lk0s lab=TA1}
C {devices/lab_pin.sym} 780 300 0 0 {name=lk0g lab=VSS}
C {devices/lab_pin.sym} 820 330 0 1 {name=lk0d lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=lk0b lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 300 0 0 {name=MKA2 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 1 {name=lk1s lab=TA2}
C {devices/lab_pin.sym} 940 300 0 0 {name=lk1g lab=VSS}
C {devices/lab_pin.sym} 980 330 0 1 {name=lk1d lab=VSS}
C {devices/lab_pin.sym} 980 300 0 1 {name=lk1b lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 300 0 0 {name=MKB1 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 270 0 1 {name=lk2s lab=TB1}
C {devices/lab_pin.sym} 1100 300 0 0 {name=lk2g lab=VSS}
C {devices/lab_pin.sym} 1140 330 0 1 {name=lk2d lab=VSS}
C {devices/lab_pin.sym} 1140 300 0 1 {name=lk2b lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 300 0 0 {name=MKB2 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 1 {name=lk3s lab=TB2}
C {devices/lab_pin.sym} 1260 300 0 0 {name=lk3g lab=VSS}
C {devices/lab_pin.sym} 1300 330 0 1 {name=lk3d lab=VSS}
C {devices/lab_pin.sym} 1300 300 0 1 {name=lk3b lab=VDDA}
