v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_localbias: a cell's own bias lines from its current IB. IB flows into the PMOS diode MPD, which makes
PBIAS for MT and its replica MPN (stailgm_steer, drawn beside MT); MPN's current, through the replica halves, into
the NBIAS diode MND (also in stailgm_steer) makes NBIAS. So IP/(3 IT) is a ratio of devices drawn together and the
bias lines' gate load stays inside the cell. While FAST the bias block's fast outputs IBF (8 IB) and IBY (10 IB)
drive slices of this leg: PBIAS slices (8 units of MPD) tied to PBIAS, and NBIAS slices (10 copies of MPN into
10 of MND, gates on their own line PY) tied to NBIAS. Both lines then slew on currents 9 and 11 times their own,
at the levels that the drawn devices hold, within the slices' mismatch; FAST ends with the clamp's release.} -300 -600 0 0 0.3 0.3 {}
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
T {PBIAS diode, on VDDA like its loads; IB (about 8 uA at tt) enters at MPD's drain.} 0 100 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 480 0 0 {name=CNB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l28 lab=NBIAS}
C {devices/lab_pin.sym} 1480 510 0 1 {name=l29 lab=VSS}
T {CNB: 1 pF MIM with the sinks' 12 pF of gate: VSS-referred, damps the FAST-edge charge} 1420 530 0 0 0.15 0.15 {}
T {PBIAS slices, on VDDA: 8 units of MPD on the bias block's IBF (8 units of IB), tied to PBIAS while FAST.} 0 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MPDF1 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l30 lab=IBF}
C {devices/lab_pin.sym} 180 960 0 0 {name=l31 lab=IBF}
C {devices/lab_pin.sym} 220 990 0 1 {name=l32 lab=VDDA}
C {devices/lab_pin.sym} 220 960 0 1 {name=l33 lab=VDDA}
T {MPDF1: slice unit of MPD (W=9 L=3), a separate device} 140 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 960 0 0 {name=MPDF2 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 930 0 1 {name=l34 lab=IBF}
C {devices/lab_pin.sym} 820 960 0 0 {name=l35 lab=IBF}
C {devices/lab_pin.sym} 860 990 0 1 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 860 960 0 1 {name=l37 lab=VDDA}
T {MPDF2: slice unit of MPD (W=9 L=3), a separate device} 780 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 960 0 0 {name=MPDF3 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l38 lab=IBF}
C {devices/lab_pin.sym} 1460 960 0 0 {name=l39 lab=IBF}
C {devices/lab_pin.sym} 1500 990 0 1 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 1500 960 0 1 {name=l41 lab=VDDA}
T {MPDF3: slice unit of MPD (W=9 L=3), a separate device} 1420 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 960 0 0 {name=MPDF4 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 930 0 1 {name=l42 lab=IBF}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l43 lab=IBF}
C {devices/lab_pin.sym} 2140 990 0 1 {name=l44 lab=VDDA}
C {devices/lab_pin.sym} 2140 960 0 1 {name=l45 lab=VDDA}
T {MPDF4: slice unit of MPD (W=9 L=3), a separate device} 2060 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 960 0 0 {name=MPDF5 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 930 0 1 {name=l46 lab=IBF}
C {devices/lab_pin.sym} 2740 960 0 0 {name=l47 lab=IBF}
C {devices/lab_pin.sym} 2780 990 0 1 {name=l48 lab=VDDA}
C {devices/lab_pin.sym} 2780 960 0 1 {name=l49 lab=VDDA}
T {MPDF5: slice unit of MPD (W=9 L=3), a separate device} 2700 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1220 0 0 {name=MPDF6 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l50 lab=IBF}
C {devices/lab_pin.sym} 180 1220 0 0 {name=l51 lab=IBF}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l52 lab=VDDA}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l53 lab=VDDA}
T {MPDF6: slice unit of MPD (W=9 L=3), a separate device} 140 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1220 0 0 {name=MPDF7 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1190 0 1 {name=l54 lab=IBF}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l55 lab=IBF}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l56 lab=VDDA}
C {devices/lab_pin.sym} 860 1220 0 1 {name=l57 lab=VDDA}
T {MPDF7: slice unit of MPD (W=9 L=3), a separate device} 780 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1220 0 0 {name=MPDF8 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1190 0 1 {name=l58 lab=IBF}
C {devices/lab_pin.sym} 1460 1220 0 0 {name=l59 lab=IBF}
C {devices/lab_pin.sym} 1500 1250 0 1 {name=l60 lab=VDDA}
C {devices/lab_pin.sym} 1500 1220 0 1 {name=l61 lab=VDDA}
T {MPDF8: slice unit of MPD (W=9 L=3), a separate device} 1420 1270 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MPYF1 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l70 lab=IBY}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l71 lab=IBY}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l73 lab=VDD}
T {MPYF1: gate-line unit of MPD (W=9 L=3), on VDD: PY sits an MPD VSG under VDD at IB a unit, as PBIAS does under VDDA} 140 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1700 0 0 {name=MPYF2 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1670 0 1 {name=l74 lab=IBY}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l75 lab=IBY}
C {devices/lab_pin.sym} 860 1730 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 860 1700 0 1 {name=l77 lab=VDD}
T {MPYF2: gate-line unit of MPD (W=9 L=3), on VDD: PY sits an MPD VSG under VDD at IB a unit, as PBIAS does under VDDA} 780 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1700 0 0 {name=MPYF3 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1670 0 1 {name=l78 lab=IBY}
C {devices/lab_pin.sym} 1460 1700 0 0 {name=l79 lab=IBY}
C {devices/lab_pin.sym} 1500 1730 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1500 1700 0 1 {name=l81 lab=VDD}
T {MPYF3: gate-line unit of MPD (W=9 L=3), on VDD: PY sits an MPD VSG under VDD at IB a unit, as PBIAS does under VDDA} 1420 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1700 0 0 {name=MPYF4 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1670 0 1 {name=l82 lab=IBY}
C {devices/lab_pin.sym} 2100 1700 0 0 {name=l83 lab=IBY}
C {devices/lab_pin.sym} 2140 1730 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 2140 1700 0 1 {name=l85 lab=VDD}
T {MPYF4: gate-line unit of MPD (W=9 L=3), on VDD: PY sits an MPD VSG under VDD at IB a unit, as PBIAS does under VDDA} 2060 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 1700 0 0 {name=MPYF5 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1670 0 1 {name=l86 lab=IBY}
C {devices/lab_pin.sym} 2740 1700 0 0 {name=l87 lab=IBY}
C {devices/lab_pin.sym} 2780 1730 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 2780 1700 0 1 {name=l89 lab=VDD}
T {MPYF5: gate-line unit of MPD (W=9 L=3), on VDD: PY sits an MPD VSG under VDD at IB a unit, as PBIAS does under VDDA} 2700 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1960 0 0 {name=MPYF6 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1930 0 1 {name=l90 lab=IBY}
C {devices/lab_pin.sym} 180 1960 0 0 {name=l91 lab=IBY}
C {devices/lab_pin.sym} 220 1990 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 220 1960 0 1 {name=l93 lab=VDD}
T {MPYF6: gate-line unit of MPD (W=9 L=3), on VDD: PY sits an MPD VSG under VDD at IB a unit, as PBIAS does under VDDA} 140 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1960 0 0 {name=MPYF7 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1930 0 1 {name=l94 lab=IBY}
C {devices/lab_pin.sym} 820 1960 0 0 {name=l95 lab=IBY}
C {devices/lab_pin.sym} 860 1990 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 860 1960 0 1 {name=l97 lab=VDD}
T {MPYF7: gate-line unit of MPD (W=9 L=3), on VDD: PY sits an MPD VSG under VDD at IB a unit, as PBIAS does under VDDA} 780 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1960 0 0 {name=MPYF8 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1930 0 1 {name=l98 lab=IBY}
C {devices/lab_pin.sym} 1460 1960 0 0 {name=l99 lab=IBY}
C {devices/lab_pin.sym} 1500 1990 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1500 1960 0 1 {name=l101 lab=VDD}
T {MPYF8: gate-line unit of MPD (W=9 L=3), on VDD: PY sits an MPD VSG under VDD at IB a unit, as PBIAS does under VDDA} 1420 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1960 0 0 {name=MPYF9 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1930 0 1 {name=l102 lab=IBY}
C {devices/lab_pin.sym} 2100 1960 0 0 {name=l103 lab=IBY}
C {devices/lab_pin.sym} 2140 1990 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 2140 1960 0 1 {name=l105 lab=VDD}
T {MPYF9: gate-line unit of MPD (W=9 L=3), on VDD: PY sits an MPD VSG under VDD at IB a unit, as PBIAS does under VDDA} 2060 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 1960 0 0 {name=MPYF10 W=9 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1930 0 1 {name=l106 lab=IBY}
C {devices/lab_pin.sym} 2740 1960 0 0 {name=l107 lab=IBY}
C {devices/lab_pin.sym} 2780 1990 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 2780 1960 0 1 {name=l109 lab=VDD}
T {MPYF10: gate-line unit of MPD (W=9 L=3), on VDD: PY sits an MPD VSG under VDD at IB a unit, as PBIAS does under VDDA} 2700 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2220 0 0 {name=MPYO W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2190 0 1 {name=l110 lab=IBY}
C {devices/lab_pin.sym} 180 2220 0 0 {name=l111 lab=FAST}
C {devices/lab_pin.sym} 220 2250 0 1 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 220 2220 0 1 {name=l113 lab=VDD}
T {MPYO: PY to VDD while FAST is low: the slices off} 140 2270 0 0 0.15 0.15 {}
T {NBIAS slices, on VDD: 10 copies of the replica leg (MPN, MND as drawn), tied to NBIAS while FAST.} 0 2580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2700 0 0 {name=MPNF1 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l114 lab=QF}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l115 lab=IBY}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l117 lab=VDD}
T {MPNF1: copy of MPN as drawn, four separate 7 um fingers (mult=4), gate PY on VDD: MPN's VSG, so the replica's current, about 25 uA} 140 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2700 0 0 {name=MPNF2 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2670 0 1 {name=l118 lab=QF}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l119 lab=IBY}
C {devices/lab_pin.sym} 860 2730 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 860 2700 0 1 {name=l121 lab=VDD}
T {MPNF2: copy of MPN as drawn, four separate 7 um fingers (mult=4), gate PY on VDD: MPN's VSG, so the replica's current, about 25 uA} 780 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2700 0 0 {name=MPNF3 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2670 0 1 {name=l122 lab=QF}
C {devices/lab_pin.sym} 1460 2700 0 0 {name=l123 lab=IBY}
C {devices/lab_pin.sym} 1500 2730 0 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 1500 2700 0 1 {name=l125 lab=VDD}
T {MPNF3: copy of MPN as drawn, four separate 7 um fingers (mult=4), gate PY on VDD: MPN's VSG, so the replica's current, about 25 uA} 1420 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2700 0 0 {name=MPNF4 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2670 0 1 {name=l126 lab=QF}
C {devices/lab_pin.sym} 2100 2700 0 0 {name=l127 lab=IBY}
C {devices/lab_pin.sym} 2140 2730 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 2140 2700 0 1 {name=l129 lab=VDD}
T {MPNF4: copy of MPN as drawn, four separate 7 um fingers (mult=4), gate PY on VDD: MPN's VSG, so the replica's current, about 25 uA} 2060 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 2700 0 0 {name=MPNF5 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2670 0 1 {name=l130 lab=QF}
C {devices/lab_pin.sym} 2740 2700 0 0 {name=l131 lab=IBY}
C {devices/lab_pin.sym} 2780 2730 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 2780 2700 0 1 {name=l133 lab=VDD}
T {MPNF5: copy of MPN as drawn, four separate 7 um fingers (mult=4), gate PY on VDD: MPN's VSG, so the replica's current, about 25 uA} 2700 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2960 0 0 {name=MPNF6 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2930 0 1 {name=l134 lab=QF}
C {devices/lab_pin.sym} 180 2960 0 0 {name=l135 lab=IBY}
C {devices/lab_pin.sym} 220 2990 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 220 2960 0 1 {name=l137 lab=VDD}
T {MPNF6: copy of MPN as drawn, four separate 7 um fingers (mult=4), gate PY on VDD: MPN's VSG, so the replica's current, about 25 uA} 140 3010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2960 0 0 {name=MPNF7 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2930 0 1 {name=l138 lab=QF}
C {devices/lab_pin.sym} 820 2960 0 0 {name=l139 lab=IBY}
C {devices/lab_pin.sym} 860 2990 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 860 2960 0 1 {name=l141 lab=VDD}
T {MPNF7: copy of MPN as drawn, four separate 7 um fingers (mult=4), gate PY on VDD: MPN's VSG, so the replica's current, about 25 uA} 780 3010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2960 0 0 {name=MPNF8 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2930 0 1 {name=l142 lab=QF}
C {devices/lab_pin.sym} 1460 2960 0 0 {name=l143 lab=IBY}
C {devices/lab_pin.sym} 1500 2990 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 1500 2960 0 1 {name=l145 lab=VDD}
T {MPNF8: copy of MPN as drawn, four separate 7 um fingers (mult=4), gate PY on VDD: MPN's VSG, so the replica's current, about 25 uA} 1420 3010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2960 0 0 {name=MPNF9 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2930 0 1 {name=l146 lab=QF}
C {devices/lab_pin.sym} 2100 2960 0 0 {name=l147 lab=IBY}
C {devices/lab_pin.sym} 2140 2990 0 1 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 2140 2960 0 1 {name=l149 lab=VDD}
T {MPNF9: copy of MPN as drawn, four separate 7 um fingers (mult=4), gate PY on VDD: MPN's VSG, so the replica's current, about 25 uA} 2060 3010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 2960 0 0 {name=MPNF10 W=7 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2930 0 1 {name=l150 lab=QF}
C {devices/lab_pin.sym} 2740 2960 0 0 {name=l151 lab=IBY}
C {devices/lab_pin.sym} 2780 2990 0 1 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 2780 2960 0 1 {name=l153 lab=VDD}
T {MPNF10: copy of MPN as drawn, four separate 7 um fingers (mult=4), gate PY on VDD: MPN's VSG, so the replica's current, about 25 uA} 2700 3010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3220 0 0 {name=MQRF1 W=30 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3190 0 1 {name=l154 lab=NX}
C {devices/lab_pin.sym} 180 3220 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 220 3250 0 1 {name=l156 lab=QF}
C {devices/lab_pin.sym} 220 3220 0 1 {name=l157 lab=QF}
T {MQRF1: level shift from QF into NX, gate at VSS, well at QF: holds MPNF's drain about a PMOS VSG over VSS, near MPN's drain QSR (about 60 mV short at ss cold by the last revision's notes; W=55 took a fifth of the NBIAS error, not taken)} 140 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3220 0 0 {name=MQRF2 W=30 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3190 0 1 {name=l158 lab=NX}
C {devices/lab_pin.sym} 820 3220 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 860 3250 0 1 {name=l160 lab=QF}
C {devices/lab_pin.sym} 860 3220 0 1 {name=l161 lab=QF}
T {MQRF2: level shift from QF into NX, gate at VSS, well at QF: holds MPNF's drain about a PMOS VSG over VSS, near MPN's drain QSR (about 60 mV short at ss cold by the last revision's notes; W=55 took a fifth of the NBIAS error, not taken)} 780 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 3220 0 0 {name=MQRF3 W=30 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3190 0 1 {name=l162 lab=NX}
C {devices/lab_pin.sym} 1460 3220 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1500 3250 0 1 {name=l164 lab=QF}
C {devices/lab_pin.sym} 1500 3220 0 1 {name=l165 lab=QF}
T {MQRF3: level shift from QF into NX, gate at VSS, well at QF: holds MPNF's drain about a PMOS VSG over VSS, near MPN's drain QSR (about 60 mV short at ss cold by the last revision's notes; W=55 took a fifth of the NBIAS error, not taken)} 1420 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 3220 0 0 {name=MQRF4 W=30 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 3190 0 1 {name=l166 lab=NX}
C {devices/lab_pin.sym} 2100 3220 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 2140 3250 0 1 {name=l168 lab=QF}
C {devices/lab_pin.sym} 2140 3220 0 1 {name=l169 lab=QF}
T {MQRF4: level shift from QF into NX, gate at VSS, well at QF: holds MPNF's drain about a PMOS VSG over VSS, near MPN's drain QSR (about 60 mV short at ss cold by the last revision's notes; W=55 took a fifth of the NBIAS error, not taken)} 2060 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 3220 0 0 {name=MQRF5 W=30 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 3190 0 1 {name=l170 lab=NX}
C {devices/lab_pin.sym} 2740 3220 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 2780 3250 0 1 {name=l172 lab=QF}
C {devices/lab_pin.sym} 2780 3220 0 1 {name=l173 lab=QF}
T {MQRF5: level shift from QF into NX, gate at VSS, well at QF: holds MPNF's drain about a PMOS VSG over VSS, near MPN's drain QSR (about 60 mV short at ss cold by the last revision's notes; W=55 took a fifth of the NBIAS error, not taken)} 2700 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3480 0 0 {name=MQRF6 W=30 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3450 0 1 {name=l174 lab=NX}
C {devices/lab_pin.sym} 180 3480 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 220 3510 0 1 {name=l176 lab=QF}
C {devices/lab_pin.sym} 220 3480 0 1 {name=l177 lab=QF}
T {MQRF6: level shift from QF into NX, gate at VSS, well at QF: holds MPNF's drain about a PMOS VSG over VSS, near MPN's drain QSR (about 60 mV short at ss cold by the last revision's notes; W=55 took a fifth of the NBIAS error, not taken)} 140 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3480 0 0 {name=MQRF7 W=30 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3450 0 1 {name=l178 lab=NX}
C {devices/lab_pin.sym} 820 3480 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 860 3510 0 1 {name=l180 lab=QF}
C {devices/lab_pin.sym} 860 3480 0 1 {name=l181 lab=QF}
T {MQRF7: level shift from QF into NX, gate at VSS, well at QF: holds MPNF's drain about a PMOS VSG over VSS, near MPN's drain QSR (about 60 mV short at ss cold by the last revision's notes; W=55 took a fifth of the NBIAS error, not taken)} 780 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 3480 0 0 {name=MQRF8 W=30 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3450 0 1 {name=l182 lab=NX}
C {devices/lab_pin.sym} 1460 3480 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1500 3510 0 1 {name=l184 lab=QF}
C {devices/lab_pin.sym} 1500 3480 0 1 {name=l185 lab=QF}
T {MQRF8: level shift from QF into NX, gate at VSS, well at QF: holds MPNF's drain about a PMOS VSG over VSS, near MPN's drain QSR (about 60 mV short at ss cold by the last revision's notes; W=55 took a fifth of the NBIAS error, not taken)} 1420 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 3480 0 0 {name=MQRF9 W=30 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 3450 0 1 {name=l186 lab=NX}
C {devices/lab_pin.sym} 2100 3480 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2140 3510 0 1 {name=l188 lab=QF}
C {devices/lab_pin.sym} 2140 3480 0 1 {name=l189 lab=QF}
T {MQRF9: level shift from QF into NX, gate at VSS, well at QF: holds MPNF's drain about a PMOS VSG over VSS, near MPN's drain QSR (about 60 mV short at ss cold by the last revision's notes; W=55 took a fifth of the NBIAS error, not taken)} 2060 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 3480 0 0 {name=MQRF10 W=30 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 3450 0 1 {name=l190 lab=NX}
C {devices/lab_pin.sym} 2740 3480 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2780 3510 0 1 {name=l192 lab=QF}
C {devices/lab_pin.sym} 2780 3480 0 1 {name=l193 lab=QF}
T {MQRF10: level shift from QF into NX, gate at VSS, well at QF: holds MPNF's drain about a PMOS VSG over VSS, near MPN's drain QSR (about 60 mV short at ss cold by the last revision's notes; W=55 took a fifth of the NBIAS error, not taken)} 2700 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3740 0 0 {name=MNNF1 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3710 0 1 {name=l194 lab=NX}
C {devices/lab_pin.sym} 180 3740 0 0 {name=l195 lab=NX}
C {devices/lab_pin.sym} 220 3770 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 220 3740 0 1 {name=l197 lab=VSS}
T {MNNF1: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 140 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3740 0 0 {name=MNNF2 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3710 0 1 {name=l198 lab=NX}
C {devices/lab_pin.sym} 820 3740 0 0 {name=l199 lab=NX}
C {devices/lab_pin.sym} 860 3770 0 1 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 860 3740 0 1 {name=l201 lab=VSS}
T {MNNF2: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 780 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 3740 0 0 {name=MNNF3 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3710 0 1 {name=l202 lab=NX}
C {devices/lab_pin.sym} 1460 3740 0 0 {name=l203 lab=NX}
C {devices/lab_pin.sym} 1500 3770 0 1 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 1500 3740 0 1 {name=l205 lab=VSS}
T {MNNF3: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 1420 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 3740 0 0 {name=MNNF4 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 3710 0 1 {name=l206 lab=NX}
C {devices/lab_pin.sym} 2100 3740 0 0 {name=l207 lab=NX}
C {devices/lab_pin.sym} 2140 3770 0 1 {name=l208 lab=VSS}
C {devices/lab_pin.sym} 2140 3740 0 1 {name=l209 lab=VSS}
T {MNNF4: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 2060 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 3740 0 0 {name=MNNF5 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 3710 0 1 {name=l210 lab=NX}
C {devices/lab_pin.sym} 2740 3740 0 0 {name=l211 lab=NX}
C {devices/lab_pin.sym} 2780 3770 0 1 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 2780 3740 0 1 {name=l213 lab=VSS}
T {MNNF5: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 2700 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4000 0 0 {name=MNNF6 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3970 0 1 {name=l214 lab=NX}
C {devices/lab_pin.sym} 180 4000 0 0 {name=l215 lab=NX}
C {devices/lab_pin.sym} 220 4030 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 220 4000 0 1 {name=l217 lab=VSS}
T {MNNF6: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 140 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4000 0 0 {name=MNNF7 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3970 0 1 {name=l218 lab=NX}
C {devices/lab_pin.sym} 820 4000 0 0 {name=l219 lab=NX}
C {devices/lab_pin.sym} 860 4030 0 1 {name=l220 lab=VSS}
C {devices/lab_pin.sym} 860 4000 0 1 {name=l221 lab=VSS}
T {MNNF7: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 780 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 4000 0 0 {name=MNNF8 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3970 0 1 {name=l222 lab=NX}
C {devices/lab_pin.sym} 1460 4000 0 0 {name=l223 lab=NX}
C {devices/lab_pin.sym} 1500 4030 0 1 {name=l224 lab=VSS}
C {devices/lab_pin.sym} 1500 4000 0 1 {name=l225 lab=VSS}
T {MNNF8: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 1420 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 4000 0 0 {name=MNNF9 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 3970 0 1 {name=l226 lab=NX}
C {devices/lab_pin.sym} 2100 4000 0 0 {name=l227 lab=NX}
C {devices/lab_pin.sym} 2140 4030 0 1 {name=l228 lab=VSS}
C {devices/lab_pin.sym} 2140 4000 0 1 {name=l229 lab=VSS}
T {MNNF9: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 2060 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 4000 0 0 {name=MNNF10 W=2.5 L=4 nf=1 mult=29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 3970 0 1 {name=l230 lab=NX}
C {devices/lab_pin.sym} 2740 4000 0 0 {name=l231 lab=NX}
C {devices/lab_pin.sym} 2780 4030 0 1 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 2780 4000 0 1 {name=l233 lab=VSS}
T {MNNF10: copy of MND as drawn: 29 separate 2.5 um fingers (mult=29; the kit gives separate fingers about 9 mV more VGS than one nf=29 device), so NX sits where MND will} 2700 4050 0 0 0.15 0.15 {}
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
