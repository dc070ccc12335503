v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_localbias: a cell's own bias lines from its current IB. IB flows into the PMOS diode MPD, which makes
PBIAS for MT and its replica MPN (stailgm_steer, drawn beside MT); MPN's current, through the replica halves, into
the NBIAS diode MND (also in stailgm_steer) makes NBIAS. So IP/(3 IT) is a ratio of devices drawn together and the
bias lines' gate load stays inside the cell. While FAST the bias block's fast outputs IBF (8 of IB's units, 2 IB) and IBY
(10 units) drive slices of this leg: PBIAS slices (8 units of MPD) tied to PBIAS, and NBIAS slices (10 copies of MPN
into 10 of MND, gates on their own line PY) tied to NBIAS. Both lines then slew on about three times their own currents,
at the levels that the drawn devices hold, within the slices' mismatch; FAST runs from EN to edge 8, and from there the
drawn diodes set both lines for eight edges before READY. NBIAS's second diode leg is in the Y side (its replica leg
drawn twice).} -300 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=SLEEP}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=SLEEP_B}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=FAST}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=FAST_B}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=IB}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=IBF}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=IBY}
C {devices/opin.sym} -300 400 0 0 {name=p11 lab=PBIAS}
C {devices/iopin.sym} -300 440 0 0 {name=p12 lab=NBIAS}
T {PBIAS diode, on VDDA like its loads; IB (four units, about 32 uA at tt) enters at MPD's drain.} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MPD W=9 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 180 220 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 220 250 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 220 220 0 1 {name=l4 lab=VDDA}
T {MPD: PBIAS diode, four fingers W=9 L=2 (mult=4) at IB's four units: L as MT and MPN, so IP follows IB by W, 84/36 times IB; four units so PBIAS settles on four units' gm once the wake's slices let go (two left the line 0.11 mV off at READY at ss cold); L=2 (from 3) with MT and MPN for headroom, a shorter L rather than a wider W, since PBIAS's time constant goes about as L^1.5 W^0.5 (design notes, seventh round)} 140 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MPI W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 1 {name=l5 lab=IB}
C {devices/lab_pin.sym} 820 220 0 0 {name=l6 lab=SLEEP_B}
C {devices/lab_pin.sym} 860 250 0 1 {name=l7 lab=PBIAS}
C {devices/lab_pin.sym} 860 220 0 1 {name=l8 lab=VSS}
T {MPI: MPD's drain to PBIAS only awake: asleep PBIAS = VDD would forward MPD's drain-well diode into VDDA; W=4 for IB's four units} 780 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 220 0 0 {name=MDPD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 190 0 1 {name=l9 lab=IB}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l10 lab=SLEEP}
C {devices/lab_pin.sym} 1500 250 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1500 220 0 1 {name=l12 lab=VSS}
T {MDPD: IB's line to VSS asleep: with MPD and MPI off it would float at its awake level while VDDA falls, forward over the well} 1420 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MNSL W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 450 0 1 {name=l24 lab=NBIAS}
C {devices/lab_pin.sym} 820 480 0 0 {name=l25 lab=SLEEP}
C {devices/lab_pin.sym} 860 510 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 860 480 0 1 {name=l27 lab=VSS}
T {MNSL: NBIAS to VSS asleep} 780 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 480 0 0 {name=CNB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l28 lab=NBIAS}
C {devices/lab_pin.sym} 1480 510 0 1 {name=l29 lab=VSS}
T {CNB: 1 pF MIM with the sinks' 12 pF of gate: VSS-referred, damps the FAST-edge charge} 1420 530 0 0 0.15 0.15 {}
T {PBIAS slices, on VDDA: 8 units of MPD on the bias block's IBF (8 units of IB), tied to PBIAS while FAST.} 0 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MPDF W=9 L=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l30 lab=IBF}
C {devices/lab_pin.sym} 180 960 0 0 {name=l31 lab=IBF}
C {devices/lab_pin.sym} 220 990 0 1 {name=l32 lab=VDDA}
C {devices/lab_pin.sym} 220 960 0 1 {name=l33 lab=VDDA}
T {MPDF: 8 slice units of MPD (W=9 L=2) in one instance (mult=8: the kit scales mismatch by 1/sqrt(mult))} 140 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1220 0 0 {name=MPXS W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1190 0 1 {name=l62 lab=IBF}
C {devices/lab_pin.sym} 2100 1220 0 0 {name=l63 lab=FAST}
C {devices/lab_pin.sym} 2140 1250 0 1 {name=l64 lab=PBIAS}
C {devices/lab_pin.sym} 2140 1220 0 1 {name=l65 lab=VSS}
T {MPXS: ties the slices to PBIAS while FAST; small, to keep its charge off PBIAS} 2060 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1220 0 0 {name=MPXD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1190 0 1 {name=l66 lab=PBIAS}
C {devices/lab_pin.sym} 2740 1220 0 0 {name=l67 lab=FAST_B}
C {devices/lab_pin.sym} 2780 1250 0 1 {name=l68 lab=PBIAS}
C {devices/lab_pin.sym} 2780 1220 0 1 {name=l69 lab=VSS}
T {MPXD: dummy on FAST_B: takes back MPXS's channel charge} 2700 1270 0 0 0.15 0.15 {}
T {NBIAS slices' gate line PY, on VDD (the slices' 250 uA stays off the header): 10 units of MPD on IBY (10 units of IB).} 0 1580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MPYF W=9 L=3 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l70 lab=IBY}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l71 lab=IBY}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l73 lab=VDD}
T {MPYF: 10 gate-line units W=9 L=3 (mult=10), on VDD; L=3 with MPNF, the NBIAS slices' own family: PY sits an MPD VSG under VDD at IB a unit, as PBIAS does under VDDA} 140 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2220 0 0 {name=MPYO W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2190 0 1 {name=l110 lab=IBY}
C {devices/lab_pin.sym} 180 2220 0 0 {name=l111 lab=FAST}
C {devices/lab_pin.sym} 220 2250 0 1 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 220 2220 0 1 {name=l113 lab=VDD}
T {MPYO: PY to VDD while FAST is low: the slices off} 140 2270 0 0 0.15 0.15 {}
T {NBIAS slices, on VDD: 10 copies of the replica leg (MPN, MND as drawn) in one instance a device, tied to NBIAS while FAST.} 0 2580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2700 0 0 {name=MPNF W=7 L=3 nf=1 mult=40 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l114 lab=QF}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l115 lab=IBY}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l117 lab=VDD}
T {MPNF: 10 copies of MPN as drawn, 4 fingers of 7 um each (mult=40), gate PY on VDD: MPN's VSG, so 10 times the replica's current, about 250 uA} 140 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3220 0 0 {name=MQRF W=30 L=2 nf=6 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3190 0 1 {name=l154 lab=NX}
C {devices/lab_pin.sym} 180 3220 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 220 3250 0 1 {name=l156 lab=QF}
C {devices/lab_pin.sym} 220 3220 0 1 {name=l157 lab=QF}
T {MQRF: 10 units of the level shift from QF into NX (mult=10), gate at VSS, well at QF: holds MPNF's drain about a PMOS VSG over VSS, near MPN's drain QSR (about 60 mV short at ss cold by the last revision's notes; W=55 took a fifth of the NBIAS error, not taken)} 140 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3740 0 0 {name=MNNF W=2.5 L=4 nf=1 mult=290 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3710 0 1 {name=l194 lab=NX}
C {devices/lab_pin.sym} 180 3740 0 0 {name=l195 lab=NX}
C {devices/lab_pin.sym} 220 3770 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 220 3740 0 1 {name=l197 lab=VSS}
T {MNNF: 10 copies of MND as drawn, 29 fingers of 2.5 um each (mult=290; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 140 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 4260 0 0 {name=MNXS W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 4230 0 1 {name=l234 lab=NX}
C {devices/lab_pin.sym} 180 4260 0 0 {name=l235 lab=FAST}
C {devices/lab_pin.sym} 220 4290 0 1 {name=l236 lab=NBIAS}
C {devices/lab_pin.sym} 220 4260 0 1 {name=l237 lab=VSS}
T {MNXS: ties the slices to NBIAS while FAST; lvt for a low on-resistance at 0.7 V} 140 4310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 4260 0 0 {name=MNXD W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 4230 0 1 {name=l238 lab=NBIAS}
C {devices/lab_pin.sym} 820 4260 0 0 {name=l239 lab=FAST_B}
C {devices/lab_pin.sym} 860 4290 0 1 {name=l240 lab=NBIAS}
C {devices/lab_pin.sym} 860 4260 0 1 {name=l241 lab=VSS}
T {MNXD: dummy on FAST_B: takes back MNXS's channel charge} 780 4310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3740 0 0 {name=MNXH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3710 0 1 {name=l901 lab=NX}
C {devices/lab_pin.sym} 820 3740 0 0 {name=l902 lab=SLEEP}
C {devices/lab_pin.sym} 860 3770 0 1 {name=l903 lab=VSS}
C {devices/lab_pin.sym} 860 3740 0 1 {name=l904 lab=VSS}
T {MNXH: NX to VSS asleep: each wake starts the slices from one level whatever the sleep's length (plan review W7);
minimum size: at W=2 and W=4 NX (MNNF's 290 gates, about 25 pF) empties faster than the rest of the cell in a 60 ns
sleep and READY's error after it at ss cold rose from 1.04 to 1.39 and 1.28% FS (rewake_short, rewake); at this
size NX sat up to 100.0 mV over its QF well 60 ns into a sleep at ss hot on the drawn cell with MQFH at L=0.15, 31.8 mV with MQFH at L=0.5 (junctions bench, limit 100)} 780 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3220 0 0 {name=MQFH W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3190 0 1 {name=l905 lab=QF}
C {devices/lab_pin.sym} 820 3220 0 0 {name=l906 lab=SLEEP}
C {devices/lab_pin.sym} 860 3250 0 1 {name=l907 lab=VSS}
C {devices/lab_pin.sym} 860 3220 0 1 {name=l908 lab=VSS}
T {MQFH: QF to VSS asleep (W7); W minimum, L=0.5 so that QF, the well of MQRF's sources at NX, falls behind NX into a sleep: at L=0.15 NX sat 100.0 mV over it 60 ns into a sleep at ss hot on the drawn cell, 31.8 mV at L=0.5 (junctions bench); L=1 does not fit the drawn row} 780 3270 0 0 0.15 0.15 {}
