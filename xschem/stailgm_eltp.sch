v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_eltp: two ELTP cells (A, B) sharing one averaging network. Each cell is two nfet_01v8_lvt pairs,
(XP,XM) and (XM,XN), so each pair sees X/2 and the cubic term falls about four times. Drains are
cross-coupled as in a Gilbert cell: DP - DN = (cell B) - (cell A), XP-side minus XN-side currents.} -420 -560 0 0 0.3 0.3 {}
T {Pairs: W=3 L=2.75 (W/L 1.09). Linearity of one ELTP cell alone goes with its overdrive. The extracted core
alone at fs cold (26 uA tail) read 0.80% FS at L=2, 0.67% at L=2.5, 0.52% at L=3, and with 30 mismatch
seeds up to 1.20 / 0.95 / 0.86% (core bench, old quad tail); at L=2.75 it reads 0.59%, up to 0.79%.
More overdrive raises the pairs' VGS and lowers the tail node: L=3 left the strong cell's sinks 37 mV over
Vdsat at fs hot, L=2.75 54 mV (headroom bench). 8.25 um2 a device: 1.9 mV sigma VT against 2.2 at L=2.
lvt keeps VGS low: the drains sit under a PMOS mirror.} -420 -460 0 0 0.3 0.3 {}
T {Averaging network: 2 x res_high_po_0p69 L=90 (43 kOhm each): the X source (1 kOhm a side)
sees 86 kOhm across, a 2.3% linear attenuation; 0p69 for matching of XM to (XP+XN)/2.} -420 -340 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -240 0 0 {name=p1 lab=XP}
C {devices/ipin.sym} -400 -210 0 0 {name=p2 lab=XN}
C {devices/iopin.sym} -400 -180 0 0 {name=p3 lab=DP}
C {devices/iopin.sym} -400 -150 0 0 {name=p4 lab=DN}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=TA1}
C {devices/iopin.sym} -400 -90 0 0 {name=p6 lab=TA2}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=TB1}
C {devices/iopin.sym} -400 -30 0 0 {name=p8 lab=TB2}
C {devices/iopin.sym} -400 0 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA1P W=3 L=2.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=DN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=XP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TA1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=MA1M W=3 L=2.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 lab=DP}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=XM}
C {devices/lab_pin.sym} 180 30 0 1 {name=l7 lab=TA1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=MA2P W=3 L=2.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 lab=DN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=XM}
C {devices/lab_pin.sym} 340 30 0 1 {name=l11 lab=TA2}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MA2M W=3 L=2.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l13 lab=DP}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=XN}
C {devices/lab_pin.sym} 500 30 0 1 {name=l15 lab=TA2}
C {devices/lab_pin.sym} 500 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MB1P W=3 L=2.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l17 lab=DP}
C {devices/lab_pin.sym} -20 160 0 0 {name=l18 lab=XP}
C {devices/lab_pin.sym} 20 190 0 1 {name=l19 lab=TB1}
C {devices/lab_pin.sym} 20 160 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 160 0 0 {name=MB1M W=3 L=2.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 130 0 1 {name=l21 lab=DN}
C {devices/lab_pin.sym} 140 160 0 0 {name=l22 lab=XM}
C {devices/lab_pin.sym} 180 190 0 1 {name=l23 lab=TB1}
C {devices/lab_pin.sym} 180 160 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 160 0 0 {name=MB2P W=3 L=2.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 130 0 1 {name=l25 lab=DP}
C {devices/lab_pin.sym} 300 160 0 0 {name=l26 lab=XM}
C {devices/lab_pin.sym} 340 190 0 1 {name=l27 lab=TB2}
C {devices/lab_pin.sym} 340 160 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 160 0 0 {name=MB2M W=3 L=2.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 130 0 1 {name=l29 lab=DN}
C {devices/lab_pin.sym} 460 160 0 0 {name=l30 lab=XN}
C {devices/lab_pin.sym} 500 190 0 1 {name=l31 lab=TB2}
C {devices/lab_pin.sym} 500 160 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 660 0 0 0 {name=RAVG1 L=90 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l33 lab=XP}
C {devices/lab_pin.sym} 660 30 0 1 {name=l34 lab=XM}
C {devices/lab_pin.sym} 640 0 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 660 160 0 0 {name=RAVG2 L=90 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 130 0 1 {name=l36 lab=XM}
C {devices/lab_pin.sym} 660 190 0 1 {name=l37 lab=XN}
C {devices/lab_pin.sym} 640 160 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MDUM0L W=3 L=2.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -20 320 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l42 lab=VSS}
T {dummy, row 0, left: W, L of the pairs} -40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 320 0 0 {name=MDUM0R W=3 L=2.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 290 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 140 320 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 180 350 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 180 320 0 1 {name=l46 lab=VSS}
T {dummy, row 0, right: W, L of the pairs} 120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 320 0 0 {name=MDUM1L W=3 L=2.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 300 320 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 340 350 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 340 320 0 1 {name=l50 lab=VSS}
T {dummy, row 1, left: W, L of the pairs} 280 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 320 0 0 {name=MDUM1R W=3 L=2.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 290 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 460 320 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 500 350 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 500 320 0 1 {name=l54 lab=VSS}
T {dummy, row 1, right: W, L of the pairs} 440 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 660 320 0 0 {name=RDUML L=22.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 290 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 660 350 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 640 320 0 0 {name=l57 lab=VSS}
T {dummy strip, left: one segment, L=90/4} 620 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 820 320 0 0 {name=RDUMR L=22.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 290 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 820 350 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 800 320 0 0 {name=l60 lab=VSS}
T {dummy strip, right: one segment, L=90/4} 780 370 0 0 0.2 0.2 {}
