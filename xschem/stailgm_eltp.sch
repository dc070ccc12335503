v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_eltp: two three-stage ELTP cells (A, B) sharing one averaging string XP-X1-X2-XN. Each cell is
three nfet_01v8_lvt pairs, (XP,X1), (X1,X2) and (X2,XN), on their own tails, so each pair sees X/3: against
one pair the cubic term relative to the linear one falls nine times (36 ISS in place of 4 ISS), against the
two-stage cell 2.25 times. Drains are cross-coupled as in a Gilbert cell: DP - DN = (cell B) - (cell A),
XP-side minus XN-side currents.} -420 -690 0 0 0.3 0.3 {}
T {Pairs: W=12 L=11, 132 um2 a device: 16 times the area of W=3 L=2.75 at the same W/L (1.09), so the overdrive
and the X law stay. One cell's X-referred offset sigma 1.33 mV against 4.46 mV at W=3 L=2.75 (scratch deck,
schematic cell, tt, the same 100 mismatch draws, 20 uA a tail); the Y feedthrough sees the mean of the two
cells' offsets, sigma 0.94 mV (3.15 mV before), within the 1.3 mV that 3% FS with margin asks. Core bench,
extracted: 0.27% FS at tt, 0.42% at fs cold (0.29, 0.45 at W=3 L=2.75). lvt keeps VGS low: the drains sit
under a PMOS mirror. Pairs and dummies are one finger each, as drawn (W=12 L=11 nf=1 m=1): the model bin and the
junctions (3.48 um2 a side) are the extraction's, each device its own mismatch draw.} -420 -550 0 0 0.3 0.3 {}
T {Averaging string: 3 resistors of 4 x res_high_po_2p85 L=15 in series, the segments as drawn: 7.36 kOhm a resistor
at tt (scratch op, 0.1 V across), so the X source (1 kOhm a side) sees 22 kOhm across, an 8.3% linear attenuation.
2p85, not 0p69 (31.1 kOhm): X1 and X2 see the W=12 L=11 pairs' gates (about 3 pF a node); through 31 kOhm that was a
60 ns pole, and the wake-up's last 60% FS at READY at ss and sf cold came from it (wakeup bench)} -420 -380 0 0 0.3 0.3 {} -420 -380 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -270 0 0 {name=p1 lab=XP}
C {devices/ipin.sym} -400 -240 0 0 {name=p2 lab=XN}
C {devices/iopin.sym} -400 -210 0 0 {name=p3 lab=DP}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=DN}
C {devices/iopin.sym} -400 -150 0 0 {name=p5 lab=TA1}
C {devices/iopin.sym} -400 -120 0 0 {name=p6 lab=TA2}
C {devices/iopin.sym} -400 -90 0 0 {name=p7 lab=TA3}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=TB1}
C {devices/iopin.sym} -400 -30 0 0 {name=p9 lab=TB2}
C {devices/iopin.sym} -400 0 0 0 {name=p10 lab=TB3}
C {devices/iopin.sym} -400 30 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA1P W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=DN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=XP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TA1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=MA1M W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 lab=DP}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=X1}
C {devices/lab_pin.sym} 180 30 0 1 {name=l7 lab=TA1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=MA2P W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 lab=DN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=X1}
C {devices/lab_pin.sym} 340 30 0 1 {name=l11 lab=TA2}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MA2M W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l13 lab=DP}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=X2}
C {devices/lab_pin.sym} 500 30 0 1 {name=l15 lab=TA2}
C {devices/lab_pin.sym} 500 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=MA3P W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l17 lab=DN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=X2}
C {devices/lab_pin.sym} 660 30 0 1 {name=l19 lab=TA3}
C {devices/lab_pin.sym} 660 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MA3M W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=DP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=XN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 lab=TA3}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MB1P W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l25 lab=DP}
C {devices/lab_pin.sym} -20 160 0 0 {name=l26 lab=XP}
C {devices/lab_pin.sym} 20 190 0 1 {name=l27 lab=TB1}
C {devices/lab_pin.sym} 20 160 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 160 0 0 {name=MB1M W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 130 0 1 {name=l29 lab=DN}
C {devices/lab_pin.sym} 140 160 0 0 {name=l30 lab=X1}
C {devices/lab_pin.sym} 180 190 0 1 {name=l31 lab=TB1}
C {devices/lab_pin.sym} 180 160 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 160 0 0 {name=MB2P W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 130 0 1 {name=l33 lab=DP}
C {devices/lab_pin.sym} 300 160 0 0 {name=l34 lab=X1}
C {devices/lab_pin.sym} 340 190 0 1 {name=l35 lab=TB2}
C {devices/lab_pin.sym} 340 160 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 160 0 0 {name=MB2M W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 130 0 1 {name=l37 lab=DN}
C {devices/lab_pin.sym} 460 160 0 0 {name=l38 lab=X2}
C {devices/lab_pin.sym} 500 190 0 1 {name=l39 lab=TB2}
C {devices/lab_pin.sym} 500 160 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 160 0 0 {name=MB3P W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 130 0 1 {name=l41 lab=DP}
C {devices/lab_pin.sym} 620 160 0 0 {name=l42 lab=X2}
C {devices/lab_pin.sym} 660 190 0 1 {name=l43 lab=TB3}
C {devices/lab_pin.sym} 660 160 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 160 0 0 {name=MB3M W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=l45 lab=DN}
C {devices/lab_pin.sym} 780 160 0 0 {name=l46 lab=XN}
C {devices/lab_pin.sym} 820 190 0 1 {name=l47 lab=TB3}
C {devices/lab_pin.sym} 820 160 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 980 -160 0 0 {name=RAVG1A L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -190 0 1 {name=ls1at lab=XP}
C {devices/lab_pin.sym} 980 -130 0 1 {name=ls1ab lab=r1_1}
C {devices/lab_pin.sym} 960 -160 0 0 {name=ls1aw lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -160 0 0 {name=RAVG1B L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -190 0 1 {name=ls1bt lab=r1_1}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=ls1bb lab=r1_2}
C {devices/lab_pin.sym} 1040 -160 0 0 {name=ls1bw lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 -160 0 0 {name=RAVG1C L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -190 0 1 {name=ls1ct lab=r1_2}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=ls1cb lab=r1_3}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=ls1cw lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1220 -160 0 0 {name=RAVG1D L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=ls1dt lab=r1_3}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=ls1db lab=X1}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=ls1dw lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 980 0 0 0 {name=RAVG2A L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=ls2at lab=X1}
C {devices/lab_pin.sym} 980 30 0 1 {name=ls2ab lab=r2_1}
C {devices/lab_pin.sym} 960 0 0 0 {name=ls2aw lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 0 0 0 {name=RAVG2B L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=ls2bt lab=r2_1}
C {devices/lab_pin.sym} 1060 30 0 1 {name=ls2bb lab=r2_2}
C {devices/lab_pin.sym} 1040 0 0 0 {name=ls2bw lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 0 0 0 {name=RAVG2C L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=ls2ct lab=r2_2}
C {devices/lab_pin.sym} 1140 30 0 1 {name=ls2cb lab=r2_3}
C {devices/lab_pin.sym} 1120 0 0 0 {name=ls2cw lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1220 0 0 0 {name=RAVG2D L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=ls2dt lab=r2_3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=ls2db lab=X2}
C {devices/lab_pin.sym} 1200 0 0 0 {name=ls2dw lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 980 160 0 0 {name=RAVG3A L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 130 0 1 {name=ls3at lab=X2}
C {devices/lab_pin.sym} 980 190 0 1 {name=ls3ab lab=r3_1}
C {devices/lab_pin.sym} 960 160 0 0 {name=ls3aw lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 160 0 0 {name=RAVG3B L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 130 0 1 {name=ls3bt lab=r3_1}
C {devices/lab_pin.sym} 1060 190 0 1 {name=ls3bb lab=r3_2}
C {devices/lab_pin.sym} 1040 160 0 0 {name=ls3bw lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 160 0 0 {name=RAVG3C L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 130 0 1 {name=ls3ct lab=r3_2}
C {devices/lab_pin.sym} 1140 190 0 1 {name=ls3cb lab=r3_3}
C {devices/lab_pin.sym} 1120 160 0 0 {name=ls3cw lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1220 160 0 0 {name=RAVG3D L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 130 0 1 {name=ls3dt lab=r3_3}
C {devices/lab_pin.sym} 1220 190 0 1 {name=ls3db lab=XN}
C {devices/lab_pin.sym} 1200 160 0 0 {name=ls3dw lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MDUM0L W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} -20 320 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l61 lab=VSS}
T {dummy, row 0, left: W, L of the pairs} -40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 320 0 0 {name=MDUM0R W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 290 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 140 320 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 180 350 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 180 320 0 1 {name=l65 lab=VSS}
T {dummy, row 0, right: W, L of the pairs} 120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 320 0 0 {name=MDUM1L W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 300 320 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 340 350 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 340 320 0 1 {name=l69 lab=VSS}
T {dummy, row 1, left: W, L of the pairs} 280 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 320 0 0 {name=MDUM1C W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 290 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 460 320 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 500 350 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 500 320 0 1 {name=l73 lab=VSS}
T {dummy, row 1, centre: W, L of the pairs} 440 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 320 0 0 {name=MDUM1R W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 620 320 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 660 350 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 660 320 0 1 {name=l77 lab=VSS}
T {dummy, row 1, right: W, L of the pairs} 600 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 320 0 0 {name=MDUM2L W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 780 320 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 820 350 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 820 320 0 1 {name=l81 lab=VSS}
T {dummy, row 2, left: W, L of the pairs} 760 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 320 0 0 {name=MDUM2R W=12 L=11 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 940 320 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 980 350 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 980 320 0 1 {name=l85 lab=VSS}
T {dummy, row 2, right: W, L of the pairs} 920 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 320 0 0 {name=RDUML L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 290 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l88 lab=VSS}
T {dummy strip, left: one segment of the string} 1100 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 320 0 0 {name=RDUMR L=15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1300 350 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l91 lab=VSS}
T {dummy strip, right: one segment of the string} 1260 370 0 0 0.2 0.2 {}
