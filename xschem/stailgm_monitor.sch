v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_monitor: VDD against VDD_LOGIC while EN is high; OK (VDD_LOGIC level, through a kit buffer to the
sequencer's VDD_OK) is low while VDD is under about 97% of VDD_LOGIC (design review R115, R2-W4).
Two dividers, VA = VDD / 2 and VB = 0.487 VDD_LOGIC, into an NMOS pair on a long tail, all on EN. Asleep the dividers
are open, MPOK holds OK high and VB sits at VSS, so a wake starts with VDD_OK high and the whole tail in M1: the
mirror's diode D1 is down before VB, slowed by CVB, brings M2 in, and OK stays high. A low VDD pulls OK down in
7-32 ns awake (a step to 95-90% of VDD_LOGIC); a wake begun with VDD under its range is held 21-81 ns after EN.} -420 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VDD_LOGIC}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=OK}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA1 W=0.35 L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=VA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {RA1 RA2: VA = VDD / 2, about 250 kOhm each (3.6 uA at 1.8 V while EN)} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RA2 W=0.35 L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l4 lab=VA}
C {devices/lab_pin.sym} 400 30 0 1 {name=l5 lab=NA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
T {RA2: as RA1, the same width, so the ratio is one of lengths} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RB1 W=0.35 L=222.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l7 lab=PB}
C {devices/lab_pin.sym} 800 30 0 1 {name=l8 lab=VB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=VSS}
T {RB1 RB2: VB = 213.5/436.3 VDD_LOGIC less MSB's 10 mV: OK falls under VDD = 0.971-0.973 VDD_LOGIC over the
corners (make monitor), as it did with the switch at the foot and RB1 at 226.5; 3.7 um less for MSB at the top.
At 0.91 a 10 us ramp at ss cold released the wake at VDD = 1.49 V and READY came 300 ns before the output was valid
(1.59 V); at 0.96 READY's error after the ramp read 1.03% FS (CI run of e9f6b32); the pair's 3 sigma offset, about
0.8% of the threshold, leaves VDD_LOGIC - VDD up to about 30 mV awake} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RB2 W=0.35 L=213.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l10 lab=VB}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=VSS}
T {RB2: as RB1, the same width; to VSS directly, so VB is at VSS asleep} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 lab=NA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
T {MSA: the VDD divider open at its foot asleep (VA at VDD then); about 1 kOhm on, 0.2% of the divider} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 300 0 0 {name=MSB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l17 lab=VDD_LOGIC}
C {devices/lab_pin.sym} 380 300 0 0 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 420 330 0 1 {name=l19 lab=PB}
C {devices/lab_pin.sym} 420 300 0 1 {name=l20 lab=VDD_LOGIC}
T {MSB (pfet_01v8_hvt W=2 L=0.15, gate ENB): the VDD_LOGIC divider open at its top asleep, so VB rests at VSS;
10 mV drop at 1.62 V, 9.3-10.1 mV over the corners; hvt: a regular-VT W=2 leaked 80 nA into the divider asleep at
ff hot, the hvt 0.05 nA} 340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l21 lab=D1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l22 lab=VA}
C {devices/lab_pin.sym} 820 330 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 820 300 0 1 {name=l24 lab=VSS}
T {M1 M2 (W=4 L=1): the pair, a few mV of offset (0.5% of the threshold); M1 on VA feeds the diode, M2 on VB the output} 740 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l25 lab=OK}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l26 lab=VB}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l28 lab=VSS}
T {M2: as M1} 1140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTL W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 lab=VSS}
T {MTL (W=0.42 L=8, gate EN): the tail, 1-3 uA over the corners, off asleep} -60 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l33 lab=VDD_LOGIC}
C {devices/lab_pin.sym} 380 600 0 0 {name=l34 lab=D1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l35 lab=D1}
C {devices/lab_pin.sym} 420 600 0 1 {name=l36 lab=VDD_LOGIC}
T {MP1 MP2 (W=2 L=1): the mirror load, area for matching; D1 (about 40 fF with M1's drain) comes down from
about 1.25 V asleep to 0.63 V at a wake: 9-17 ns on the whole tail while VB is low, about 20 ns at ss hot on half of
it, which is why VB must lag} 340 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l37 lab=VDD_LOGIC}
C {devices/lab_pin.sym} 780 600 0 0 {name=l38 lab=D1}
C {devices/lab_pin.sym} 820 630 0 1 {name=l39 lab=OK}
C {devices/lab_pin.sym} 820 600 0 1 {name=l40 lab=VDD_LOGIC}
T {MP2: as MP1} 740 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPOK W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l41 lab=VDD_LOGIC}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l42 lab=EN}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l43 lab=OK}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l44 lab=VDD_LOGIC}
T {MPOK (minimum): OK high asleep (EN low), so VDD_OK is high from EN on} 1140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPI W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l45 lab=VDD_LOGIC}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l46 lab=EN}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l47 lab=ENB}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l48 lab=VDD_LOGIC}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNI W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l49 lab=ENB}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l50 lab=EN}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l52 lab=VSS}
T {MPI MNI: ENB for MSB (one gate load); MNI at L=0.5 for its leakage asleep, when ENB is high} 1540 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CVB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l53 lab=VB}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l54 lab=VSS}
T {CVB (MIM 4 x 4 um, 34 fF): VB's soft start, with M2's gate a 6-8 ns rise against VA's 2 ns, so M2 takes little of
the tail until D1 is down. Over the corners OK's dip at a wake (the block alone, VDD = VDD_LOGIC) went with 3 x 3 um;
at ss hot it read 0.35 V at 1 x 1 and 0.15 V at 2 x 2 (OK 1.55 V when settled). It also delays the hold of a wake
begun with VDD under range: 21-35 ns after EN at 90% of VDD_LOGIC, 45-81 ns at 96% (make monitor); awake it carries
no signal} 1540 50 0 0 0.15 0.15 {}
