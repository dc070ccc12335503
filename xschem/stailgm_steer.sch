v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_steer: the Y side. PMOS control quad (M5A M5B gate YP into cell B's tails, M6A M6B gate YN
into cell A's tails) from one PMOS tail IP, folded into four NMOS tail sinks IT. A pair's tail current is
IT - (its quad device's current), so Y steers the tail current between the two ELTP cells.} -420 -620 0 0 0.3 0.3 {}
T {MSA1..MSB2 (nfet_01v8 W=50 L=4 nf=10, 40 uA): ten 5 um fingers at 0.8 uA/um from NBIAS; Vdsat about 0.15 V
for the 0.25 V left under the lvt pairs at ss cold; WL = 200 um2 each for A/B tail matching (feedthrough).
MT (pfet_01v8 W=119 L=1 nf=12, from PBIAS at 0.8 uA/um): IP about 2.3 IT. The excess IP - 2 IT cuts the
steered-off cell's tail off at Y = +-200 mV when cold (0.00 uA, core bench, ss/sf/fs cold) but not hot (2.75 uA at
ff hot, core bench; 2.2-3.7 uA at ss and fs hot in W=117 schematic runs): the
quad's overdrive follows the beta multiplier's 1/mu_p and grows about 25% from 0 to 85 C. More excess cuts the
hot leftover but bends the Y law (grid error); the trade is in doc/design_notes.rst.
Quad and tail worst VDS - Vdsat over the X sweep 120-143 mV at ss/sf cold, 30 mV at fs cold (headroom bench). PBIAS and NBIAS come from the one reference, and PBIAS has its
fast-settle path: a W=345 tail on a local 8 uA diode took 300 ns at ss cold to slew its 2.9 pF gate (wake-up).
M5A..M6B (pfet_01v8 W=40 L=1, 40 um2 each, wells at QS): quad halves of 80 um2 for offset (feedthrough);
RQ5A..RQ6B (res_high_po_1p41 L=6.5, 1.7 kOhm): source degeneration that shapes the quad's steering to the law
the ELTP gm needs (grid error 6.6% undegenerated at W=3 L=1 pairs; with W=3 L=2 pairs 3.2% at tt, extracted core, a pending row); 1.41 um wide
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
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSA1 W=50 L=4 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=TA1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 lab=NBIAS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 0 {name=MSA2 W=50 L=4 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 270 0 1 {name=l14 lab=TA2}
C {devices/lab_pin.sym} 140 300 0 0 {name=l15 lab=NBIAS}
C {devices/lab_pin.sym} 180 330 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 180 300 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MSB1 W=50 L=4 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 1 {name=l18 lab=TB1}
C {devices/lab_pin.sym} 300 300 0 0 {name=l19 lab=NBIAS}
C {devices/lab_pin.sym} 340 330 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 340 300 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MSB2 W=50 L=4 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l22 lab=TB2}
C {devices/lab_pin.sym} 460 300 0 0 {name=l23 lab=NBIAS}
C {devices/lab_pin.sym} 500 330 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 500 300 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MT W=119 L=1 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 lab=PBIAS}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l36 lab=QS}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l37 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M5A W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l38 lab=Q5A}
C {devices/lab_pin.sym} -20 100 0 0 {name=l39 lab=YP}
C {devices/lab_pin.sym} 20 130 0 1 {name=l40 lab=TB1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l41 lab=QS}
C {sky130_fd_pr/pfet_01v8.sym} 160 100 0 0 {name=M5B W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 70 0 1 {name=l42 lab=Q5B}
C {devices/lab_pin.sym} 140 100 0 0 {name=l43 lab=YP}
C {devices/lab_pin.sym} 180 130 0 1 {name=l44 lab=TB2}
C {devices/lab_pin.sym} 180 100 0 1 {name=l45 lab=QS}
C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 0 {name=M6A W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 70 0 1 {name=l46 lab=Q6A}
C {devices/lab_pin.sym} 300 100 0 0 {name=l47 lab=YN}
C {devices/lab_pin.sym} 340 130 0 1 {name=l48 lab=TA1}
C {devices/lab_pin.sym} 340 100 0 1 {name=l49 lab=QS}
C {sky130_fd_pr/pfet_01v8.sym} 480 100 0 0 {name=M6B W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=l50 lab=Q6B}
C {devices/lab_pin.sym} 460 100 0 0 {name=l51 lab=YN}
C {devices/lab_pin.sym} 500 130 0 1 {name=l52 lab=TA2}
C {devices/lab_pin.sym} 500 100 0 1 {name=l53 lab=QS}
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
