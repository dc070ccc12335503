v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_localbias: a cell's own bias lines from its current IB. IB flows into the PMOS diode MPD, which makes
PBIAS for MT and its replica MPN (stailgm_steer, drawn beside MT); MPN's current, through the replica halves, into
the NBIAS diode MND (also in stailgm_steer) makes NBIAS. So IP/(3 IT) is a ratio of devices drawn together and the
bias lines' gate load stays inside the cell. While FAST, slices of the cell's own leg join both lines: PF, the IBF line (KP = 4
units of MPD, on the bias block's IBF = 4 IB) and NX (KN = 4 copies of MPN into copies of MND, gates on IBF). They
hold the levels that the drawn devices will, within the slices' mismatch, and leave the last of it to them.} -300 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=SLEEP}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=SLEEP_B}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=FAST}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=FAST_B}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=IB}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=IBF}
C {devices/opin.sym} -300 360 0 0 {name=p10 lab=PBIAS}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=NBIAS}
T {PBIAS diode, on VDDA like its loads; IB enters at DPD.} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MPD W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 180 220 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 220 250 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 220 220 0 1 {name=l4 lab=VDDA}
T {MPD: PBIAS diode W=9 L=3, one finger: L as MT and MPN, so IP follows IB by W, 84/9 = 9.3 times; L=3 for the tail's matching against its replica} 140 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MPI W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 1 {name=l5 lab=IB}
C {devices/lab_pin.sym} 820 220 0 0 {name=l6 lab=SLEEP_B}
C {devices/lab_pin.sym} 860 250 0 1 {name=l7 lab=PBIAS}
C {devices/lab_pin.sym} 860 220 0 1 {name=l8 lab=VSS}
T {MPI: MPD's drain to PBIAS only awake: asleep PBIAS = VDD would forward MPD's drain-well diode into VDDA} 780 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 220 0 0 {name=MDPD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 190 0 1 {name=l9 lab=IB}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l10 lab=SLEEP}
C {devices/lab_pin.sym} 1500 250 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1500 220 0 1 {name=l12 lab=VSS}
T {MDPD: IB's line to VSS asleep: with MPD and MPI off it would float at its awake level while VDDA falls, forward over the well} 1420 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 220 0 0 {name=MPU W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 190 0 1 {name=l13 lab=PBIAS}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l14 lab=SLEEP_B}
C {devices/lab_pin.sym} 2140 250 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 2140 220 0 1 {name=l16 lab=VDD}
T {MPU: PBIAS to VDD asleep: MT and MPN off} 2060 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 220 0 0 {name=MPUH W=40 L=0.35 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 190 0 1 {name=l17 lab=PBIAS}
C {devices/lab_pin.sym} 2740 220 0 0 {name=l18 lab=HG}
C {devices/lab_pin.sym} 2780 250 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 2780 220 0 1 {name=l20 lab=VDD}
T {MPUH: holds PBIAS at VDD while VDDA rises (else the loads' gates lift it 0.6 V over VDD); off once VDDA is up} 2700 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=RHG W=0.35 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 450 0 1 {name=l21 lab=HG}
C {devices/lab_pin.sym} 200 510 0 1 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 180 480 0 0 {name=l23 lab=VSS}
T {RHG: 300 kOhm with MPUH's gate: the hold outlasts the 5..8 ns VDDA rise} 140 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MNSL W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 450 0 1 {name=l24 lab=NBIAS}
C {devices/lab_pin.sym} 820 480 0 0 {name=l25 lab=SLEEP}
C {devices/lab_pin.sym} 860 510 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 860 480 0 1 {name=l27 lab=VSS}
T {MNSL: NBIAS to VSS asleep} 780 530 0 0 0.15 0.15 {}
T {PBIAS slices: 4 units of MPD on the bias block's IBF (4 units of IB), tied to PBIAS while FAST.} 0 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MPDF1 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l28 lab=IBF}
C {devices/lab_pin.sym} 180 960 0 0 {name=l29 lab=IBF}
C {devices/lab_pin.sym} 220 990 0 1 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 220 960 0 1 {name=l31 lab=VDDA}
T {MPDF1: slice unit of MPD (W=9 L=3), a separate device} 140 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 960 0 0 {name=MPDF2 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 930 0 1 {name=l32 lab=IBF}
C {devices/lab_pin.sym} 820 960 0 0 {name=l33 lab=IBF}
C {devices/lab_pin.sym} 860 990 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 860 960 0 1 {name=l35 lab=VDDA}
T {MPDF2: slice unit of MPD (W=9 L=3), a separate device} 780 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 960 0 0 {name=MPDF3 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l36 lab=IBF}
C {devices/lab_pin.sym} 1460 960 0 0 {name=l37 lab=IBF}
C {devices/lab_pin.sym} 1500 990 0 1 {name=l38 lab=VDDA}
C {devices/lab_pin.sym} 1500 960 0 1 {name=l39 lab=VDDA}
T {MPDF3: slice unit of MPD (W=9 L=3), a separate device} 1420 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 960 0 0 {name=MPDF4 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 930 0 1 {name=l40 lab=IBF}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l41 lab=IBF}
C {devices/lab_pin.sym} 2140 990 0 1 {name=l42 lab=VDDA}
C {devices/lab_pin.sym} 2140 960 0 1 {name=l43 lab=VDDA}
T {MPDF4: slice unit of MPD (W=9 L=3), a separate device} 2060 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 960 0 0 {name=MPXS W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 930 0 1 {name=l44 lab=IBF}
C {devices/lab_pin.sym} 2740 960 0 0 {name=l45 lab=FAST}
C {devices/lab_pin.sym} 2780 990 0 1 {name=l46 lab=PBIAS}
C {devices/lab_pin.sym} 2780 960 0 1 {name=l47 lab=VSS}
T {MPXS: ties the slices to PBIAS while FAST; small, to keep its charge off PBIAS} 2700 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1220 0 0 {name=MPXD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l48 lab=PBIAS}
C {devices/lab_pin.sym} 180 1220 0 0 {name=l49 lab=FAST_B}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l50 lab=PBIAS}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l51 lab=VSS}
T {MPXD: dummy on FAST_B: takes back MPXS's channel charge} 140 1270 0 0 0.15 0.15 {}
T {NBIAS slices: 4 copies of the replica leg, gates on IBF (the cell's own PBIAS while FAST), tied to NBIAS while FAST.} 0 1580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MPNF1 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l52 lab=QF}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l53 lab=IBF}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l54 lab=VDDA}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l55 lab=VDDA}
T {MPNF1: copy of MPN as drawn, four separate 7 um fingers (mult=4), on VDDA and PBIAS as MPN is: the replica's current, about 25 uA} 140 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1700 0 0 {name=MPNF2 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1670 0 1 {name=l56 lab=QF}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l57 lab=IBF}
C {devices/lab_pin.sym} 860 1730 0 1 {name=l58 lab=VDDA}
C {devices/lab_pin.sym} 860 1700 0 1 {name=l59 lab=VDDA}
T {MPNF2: copy of MPN as drawn, four separate 7 um fingers (mult=4), on VDDA and PBIAS as MPN is: the replica's current, about 25 uA} 780 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1700 0 0 {name=MPNF3 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1670 0 1 {name=l60 lab=QF}
C {devices/lab_pin.sym} 1460 1700 0 0 {name=l61 lab=IBF}
C {devices/lab_pin.sym} 1500 1730 0 1 {name=l62 lab=VDDA}
C {devices/lab_pin.sym} 1500 1700 0 1 {name=l63 lab=VDDA}
T {MPNF3: copy of MPN as drawn, four separate 7 um fingers (mult=4), on VDDA and PBIAS as MPN is: the replica's current, about 25 uA} 1420 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1700 0 0 {name=MPNF4 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1670 0 1 {name=l64 lab=QF}
C {devices/lab_pin.sym} 2100 1700 0 0 {name=l65 lab=IBF}
C {devices/lab_pin.sym} 2140 1730 0 1 {name=l66 lab=VDDA}
C {devices/lab_pin.sym} 2140 1700 0 1 {name=l67 lab=VDDA}
T {MPNF4: copy of MPN as drawn, four separate 7 um fingers (mult=4), on VDDA and PBIAS as MPN is: the replica's current, about 25 uA} 2060 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 1700 0 0 {name=MQRF1 W=55 L=2 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1670 0 1 {name=l68 lab=NX}
C {devices/lab_pin.sym} 2740 1700 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2780 1730 0 1 {name=l70 lab=QF}
C {devices/lab_pin.sym} 2780 1700 0 1 {name=l71 lab=QF}
T {MQRF1: level shift from QF into NX, gate at VSS: holds MPNF's drain near MPN's (QSR, a quad VSG over Y), W=55 for that VSD at a slice's current} 2700 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1960 0 0 {name=MQRF2 W=55 L=2 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1930 0 1 {name=l72 lab=NX}
C {devices/lab_pin.sym} 180 1960 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 220 1990 0 1 {name=l74 lab=QF}
C {devices/lab_pin.sym} 220 1960 0 1 {name=l75 lab=QF}
T {MQRF2: level shift from QF into NX, gate at VSS: holds MPNF's drain near MPN's (QSR, a quad VSG over Y), W=55 for that VSD at a slice's current} 140 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1960 0 0 {name=MQRF3 W=55 L=2 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1930 0 1 {name=l76 lab=NX}
C {devices/lab_pin.sym} 820 1960 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 860 1990 0 1 {name=l78 lab=QF}
C {devices/lab_pin.sym} 860 1960 0 1 {name=l79 lab=QF}
T {MQRF3: level shift from QF into NX, gate at VSS: holds MPNF's drain near MPN's (QSR, a quad VSG over Y), W=55 for that VSD at a slice's current} 780 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1960 0 0 {name=MQRF4 W=55 L=2 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1930 0 1 {name=l80 lab=NX}
C {devices/lab_pin.sym} 1460 1960 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1500 1990 0 1 {name=l82 lab=QF}
C {devices/lab_pin.sym} 1500 1960 0 1 {name=l83 lab=QF}
T {MQRF4: level shift from QF into NX, gate at VSS: holds MPNF's drain near MPN's (QSR, a quad VSG over Y), W=55 for that VSD at a slice's current} 1420 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1960 0 0 {name=MNNF1 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1930 0 1 {name=l84 lab=NX}
C {devices/lab_pin.sym} 2100 1960 0 0 {name=l85 lab=NX}
C {devices/lab_pin.sym} 2140 1990 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2140 1960 0 1 {name=l87 lab=VSS}
T {MNNF1: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 2060 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1960 0 0 {name=MNNF2 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1930 0 1 {name=l88 lab=NX}
C {devices/lab_pin.sym} 2740 1960 0 0 {name=l89 lab=NX}
C {devices/lab_pin.sym} 2780 1990 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2780 1960 0 1 {name=l91 lab=VSS}
T {MNNF2: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 2700 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2220 0 0 {name=MNNF3 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2190 0 1 {name=l92 lab=NX}
C {devices/lab_pin.sym} 180 2220 0 0 {name=l93 lab=NX}
C {devices/lab_pin.sym} 220 2250 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 220 2220 0 1 {name=l95 lab=VSS}
T {MNNF3: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 140 2270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2220 0 0 {name=MNNF4 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2190 0 1 {name=l96 lab=NX}
C {devices/lab_pin.sym} 820 2220 0 0 {name=l97 lab=NX}
C {devices/lab_pin.sym} 860 2250 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 860 2220 0 1 {name=l99 lab=VSS}
T {MNNF4: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 780 2270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 2220 0 0 {name=MNXS W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 2190 0 1 {name=l100 lab=NX}
C {devices/lab_pin.sym} 1460 2220 0 0 {name=l101 lab=FAST}
C {devices/lab_pin.sym} 1500 2250 0 1 {name=l102 lab=NBIAS}
C {devices/lab_pin.sym} 1500 2220 0 1 {name=l103 lab=VSS}
T {MNXS: ties the slices to NBIAS while FAST; lvt for a low on-resistance at 0.7 V} 1420 2270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 2220 0 0 {name=MNXD W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 2190 0 1 {name=l104 lab=NBIAS}
C {devices/lab_pin.sym} 2100 2220 0 0 {name=l105 lab=FAST_B}
C {devices/lab_pin.sym} 2140 2250 0 1 {name=l106 lab=NBIAS}
C {devices/lab_pin.sym} 2140 2220 0 1 {name=l107 lab=VSS}
T {MNXD: dummy on FAST_B: takes back MNXS's channel charge} 2060 2270 0 0 0.15 0.15 {}
