v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_ref: bias reference of stailgm. PMOS-degenerated beta multiplier (K = 4), degeneration 1/4 poly, 3/4 n+ diffusion, with start-up,
sleep pull-offs (NBIAS to VSS, PBIAS to VDD) and a fast-settle path while FAST: a 4-unit copy of the core
drives unit-matched slices onto PBIAS and NBIAS. Ports: VDDA VDD VSS SLEEP SLEEP_B FAST FAST_B NBIAS PBIAS.
Netlist names are X + the names below (MSU is XMSU). Sizes in um.} -300 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=SLEEP}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=SLEEP_B}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=FAST}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=FAST_B}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=NBIAS}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=PBIAS}
T {Core, on VDD: PMOS-degenerated beta multiplier, K = 4. Its current does not see the header drop or its step when FAST falls.} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=MP1 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 110 0 1 {name=l1 lab=PCORE}
C {devices/lab_pin.sym} 180 80 0 0 {name=l2 lab=PCORE}
C {devices/lab_pin.sym} 220 50 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 80 0 1 {name=l4 lab=VDD}
T {MP1: core diode; 10 um finger, L = 1 like MPD and the loads; 8 uA at tt} 140 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 80 0 0 {name=MP2 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 110 0 1 {name=l5 lab=NCORE}
C {devices/lab_pin.sym} 820 80 0 0 {name=l6 lab=PCORE}
C {devices/lab_pin.sym} 860 50 0 1 {name=l7 lab=PSRC}
C {devices/lab_pin.sym} 860 80 0 1 {name=l8 lab=PSRC}
T {MP2: K = 4 x MP1; well at its source, so K is pure W} 780 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1480 80 0 0 {name=RDEG W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1480 110 0 1 {name=l10 lab=PSRCM}
C {devices/lab_pin.sym} 1460 80 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_generic_nd.sym} 1800 80 0 0 {name=RDEGN W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 50 0 1 {name=lr0a lab=PSRCM}
C {devices/lab_pin.sym} 1800 110 0 1 {name=lr0b lab=PSRC}
C {devices/lab_pin.sym} 1780 80 0 0 {name=lr0c lab=VSS}
T {RDEG: 3.2 kOhm poly (+4.6% 0..85 C), a quarter of the degeneration} 1420 130 0 0 0.15 0.15 {}
T {RDEGN: 9.5 kOhm n+ diffusion (+12.8% 0..85 C): series R rises ~11%, I ~ 1/(mu_p R^2) rises ~17% not 25%} 1740 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 80 0 0 {name=MN1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 50 0 1 {name=l12 lab=NCORE}
C {devices/lab_pin.sym} 2100 80 0 0 {name=l13 lab=NCORE}
C {devices/lab_pin.sym} 2140 110 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 2140 80 0 1 {name=l15 lab=VSS}
T {MN1: plain NMOS mirror, 2 uA/um, Vdsat 0.12 V} 2060 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 80 0 0 {name=MN2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 50 0 1 {name=l16 lab=PCORE}
C {devices/lab_pin.sym} 2740 80 0 0 {name=l17 lab=NCORE}
C {devices/lab_pin.sym} 2780 110 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 2780 80 0 1 {name=l19 lab=VSS}
T {MN2: mirror of MN1; drain at PCORE ~ PBIAS like MNP: 0.31 V over Vdsat at sf cold} 2700 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MNCS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 1 {name=l20 lab=NCORE}
C {devices/lab_pin.sym} 180 340 0 0 {name=l21 lab=SLEEP}
C {devices/lab_pin.sym} 220 370 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 220 340 0 1 {name=l23 lab=VSS}
T {MNCS: core off asleep} 140 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 340 0 0 {name=MPCS W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 1 {name=l24 lab=PCORE}
C {devices/lab_pin.sym} 820 340 0 0 {name=l25 lab=SLEEP_B}
C {devices/lab_pin.sym} 860 310 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 860 340 0 1 {name=l27 lab=VDD}
T {MPCS: core off asleep; L = 0.35: 2 pA/um off at ff 85 C (L = 0.15 leaks 10 nA/um)} 780 390 0 0 0.15 0.15 {}
T {Start-up: MSU is the one injector.} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MSU W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l28 lab=PCORE}
C {devices/lab_pin.sym} 180 720 0 0 {name=l29 lab=SUG}
C {devices/lab_pin.sym} 220 750 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 220 720 0 1 {name=l31 lab=VSS}
T {MSU: start-up injector: pulls PCORE down while SUG is high; < 1e-11 A once started} 140 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=MSS W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 690 0 1 {name=l32 lab=SUG}
C {devices/lab_pin.sym} 820 720 0 0 {name=l33 lab=NCORE}
C {devices/lab_pin.sym} 860 750 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 860 720 0 1 {name=l35 lab=VSS}
T {MSS: senses NCORE: a running core holds SUG at ~8 mV} 780 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 720 0 0 {name=MSP W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l36 lab=SUG}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l37 lab=SLEEP}
C {devices/lab_pin.sym} 1500 690 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l39 lab=VDD}
T {MSP: weak pull-up of SUG, 0.3..0.85 uA; off asleep} 1420 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 720 0 0 {name=MSD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 690 0 1 {name=l40 lab=SUG}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l41 lab=SLEEP}
C {devices/lab_pin.sym} 2140 750 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 2140 720 0 1 {name=l43 lab=VSS}
T {MSD: SUG to VSS asleep} 2060 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 720 0 0 {name=CSU model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 690 0 1 {name=l44 lab=SUG}
C {devices/lab_pin.sym} 2760 750 0 1 {name=l45 lab=SLEEP_B}
T {CSU: 130 fF: SLEEP_B rising at a wake kicks SUG up, core running in 30..60 ns} 2700 770 0 0 0.15 0.15 {}
T {PBIAS branch, on VDDA like its loads.} 0 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MNP W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l46 lab=DPD}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l47 lab=NCORE}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l49 lab=VSS}
T {MNP: 8 uA into MPD; same VDS as MN2} 140 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1100 0 0 {name=MPD W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l50 lab=DPD}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l51 lab=PBIAS}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l52 lab=VDDA}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l53 lab=VDDA}
T {MPD: PBIAS diode: one 10 um finger, L = 1 as the loads, 0.8 uA/um at tt} 780 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1100 0 0 {name=MPI W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l54 lab=DPD}
C {devices/lab_pin.sym} 1460 1100 0 0 {name=l55 lab=SLEEP_B}
C {devices/lab_pin.sym} 1500 1130 0 1 {name=l56 lab=PBIAS}
C {devices/lab_pin.sym} 1500 1100 0 1 {name=l57 lab=VSS}
T {MPI: MPD's drain to PBIAS only awake: asleep PBIAS = VDD would forward MPD's drain-well diode into VDDA} 1420 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1100 0 0 {name=MPU W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1130 0 1 {name=l58 lab=PBIAS}
C {devices/lab_pin.sym} 2100 1100 0 0 {name=l59 lab=SLEEP_B}
C {devices/lab_pin.sym} 2140 1070 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 2140 1100 0 1 {name=l61 lab=VDD}
T {MPU: PBIAS to VDD asleep} 2060 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 1100 0 0 {name=MPUH W=40 L=0.35 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1130 0 1 {name=l62 lab=PBIAS}
C {devices/lab_pin.sym} 2740 1100 0 0 {name=l63 lab=HG}
C {devices/lab_pin.sym} 2780 1070 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 2780 1100 0 1 {name=l65 lab=VDD}
T {MPUH: holds PBIAS at VDD while VDDA rises (else the loads' gates lift it 0.6 V over VDD); off once VDDA is up} 2700 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 1360 0 0 {name=RHG W=0.35 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1330 0 1 {name=l66 lab=VDDA}
C {devices/lab_pin.sym} 200 1390 0 1 {name=l67 lab=HG}
C {devices/lab_pin.sym} 180 1360 0 0 {name=l68 lab=VSS}
T {RHG: 300 kOhm with MPUH's gate: the hold outlasts the 5..8 ns VDDA rise} 140 1410 0 0 0.15 0.15 {}
T {NBIAS branch.} 0 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1740 0 0 {name=MPN W=30 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l69 lab=NBIAS}
C {devices/lab_pin.sym} 180 1740 0 0 {name=l70 lab=PBIAS}
C {devices/lab_pin.sym} 220 1710 0 1 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 220 1740 0 1 {name=l72 lab=VDDA}
T {MPN: 24 uA: 3 x MPD} 140 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1740 0 0 {name=MND W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1710 0 1 {name=l73 lab=NBIAS}
C {devices/lab_pin.sym} 820 1740 0 0 {name=l74 lab=NBIAS}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 860 1740 0 1 {name=l76 lab=VSS}
T {MND: NBIAS diode W=40 L=2 (5 um fingers). L=2 against the loads' L=4 on purpose: the sinks' current falls 11% against the diode's from 0 to 85 C, so the quad's excess grows with its full-steer voltage (stailgm_steer); 24 uA: tau = C/gm ~ 40 ns on 13 pF} 780 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1740 0 0 {name=CNF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1710 0 1 {name=l77 lab=NBIAS}
C {devices/lab_pin.sym} 1480 1770 0 1 {name=l78 lab=VSS}
T {CNF: 1 pF filter with the loads' 12 pF of gate; VSS-referred, damps the FAST-edge charge} 1420 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1740 0 0 {name=MNSL W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1710 0 1 {name=l79 lab=NBIAS}
C {devices/lab_pin.sym} 2100 1740 0 0 {name=l80 lab=SLEEP}
C {devices/lab_pin.sym} 2140 1770 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 2140 1740 0 1 {name=l82 lab=VSS}
T {MNSL: NBIAS to VSS asleep} 2060 1790 0 0 0.15 0.15 {}
T {Fast copy of the core, on VDD, on only while FAST: 4 units, each instance as the core device (the kit's corner VT shift depends on a device's total W).} 0 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2120 0 0 {name=MP1F1 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2150 0 1 {name=l83 lab=PCF}
C {devices/lab_pin.sym} 180 2120 0 0 {name=l84 lab=PCF}
C {devices/lab_pin.sym} 220 2090 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 220 2120 0 1 {name=l86 lab=VDD}
T {MP1F1: copy unit of MP1} 140 2170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2120 0 0 {name=MP2F1 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l87 lab=NCF}
C {devices/lab_pin.sym} 820 2120 0 0 {name=l88 lab=PCF}
C {devices/lab_pin.sym} 860 2090 0 1 {name=l89 lab=PSF}
C {devices/lab_pin.sym} 860 2120 0 1 {name=l90 lab=PSF}
T {MP2F1: copy unit of MP2} 780 2170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1480 2120 0 0 {name=RDEGF1 W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 2090 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1480 2150 0 1 {name=l92 lab=PSFM}
C {devices/lab_pin.sym} 1460 2120 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_generic_nd.sym} 1800 2120 0 0 {name=RDEGNF1 W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2090 0 1 {name=lr1a lab=PSFM}
C {devices/lab_pin.sym} 1800 2150 0 1 {name=lr1b lab=PSF}
C {devices/lab_pin.sym} 1780 2120 0 0 {name=lr1c lab=VSS}
T {RDEGF1: copy unit of RDEG} 1420 2170 0 0 0.15 0.15 {}
T {RDEGNF1: copy unit of RDEGN} 1740 2170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2120 0 0 {name=MN1F1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2090 0 1 {name=l94 lab=NCF}
C {devices/lab_pin.sym} 2100 2120 0 0 {name=l95 lab=NCF}
C {devices/lab_pin.sym} 2140 2150 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 2140 2120 0 1 {name=l97 lab=VSS}
T {MN1F1: copy unit of MN1} 2060 2170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2120 0 0 {name=MN2F1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2090 0 1 {name=l98 lab=PCF}
C {devices/lab_pin.sym} 2740 2120 0 0 {name=l99 lab=NCF}
C {devices/lab_pin.sym} 2780 2150 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 2780 2120 0 1 {name=l101 lab=VSS}
T {MN2F1: copy unit of MN2} 2700 2170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2380 0 0 {name=MP1F2 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2410 0 1 {name=l102 lab=PCF}
C {devices/lab_pin.sym} 180 2380 0 0 {name=l103 lab=PCF}
C {devices/lab_pin.sym} 220 2350 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 220 2380 0 1 {name=l105 lab=VDD}
T {MP1F2: copy unit of MP1} 140 2430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2380 0 0 {name=MP2F2 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2410 0 1 {name=l106 lab=NCF}
C {devices/lab_pin.sym} 820 2380 0 0 {name=l107 lab=PCF}
C {devices/lab_pin.sym} 860 2350 0 1 {name=l108 lab=PSF}
C {devices/lab_pin.sym} 860 2380 0 1 {name=l109 lab=PSF}
T {MP2F2: copy unit of MP2} 780 2430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1480 2380 0 0 {name=RDEGF2 W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 2350 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 1480 2410 0 1 {name=l111 lab=PSFM}
C {devices/lab_pin.sym} 1460 2380 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_generic_nd.sym} 1800 2380 0 0 {name=RDEGNF2 W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2350 0 1 {name=lr2a lab=PSFM}
C {devices/lab_pin.sym} 1800 2410 0 1 {name=lr2b lab=PSF}
C {devices/lab_pin.sym} 1780 2380 0 0 {name=lr2c lab=VSS}
T {RDEGF2: copy unit of RDEG} 1420 2430 0 0 0.15 0.15 {}
T {RDEGNF2: copy unit of RDEGN} 1740 2430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2380 0 0 {name=MN1F2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2350 0 1 {name=l113 lab=NCF}
C {devices/lab_pin.sym} 2100 2380 0 0 {name=l114 lab=NCF}
C {devices/lab_pin.sym} 2140 2410 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2140 2380 0 1 {name=l116 lab=VSS}
T {MN1F2: copy unit of MN1} 2060 2430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2380 0 0 {name=MN2F2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2350 0 1 {name=l117 lab=PCF}
C {devices/lab_pin.sym} 2740 2380 0 0 {name=l118 lab=NCF}
C {devices/lab_pin.sym} 2780 2410 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2780 2380 0 1 {name=l120 lab=VSS}
T {MN2F2: copy unit of MN2} 2700 2430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2640 0 0 {name=MP1F3 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l121 lab=PCF}
C {devices/lab_pin.sym} 180 2640 0 0 {name=l122 lab=PCF}
C {devices/lab_pin.sym} 220 2610 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 220 2640 0 1 {name=l124 lab=VDD}
T {MP1F3: copy unit of MP1} 140 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2640 0 0 {name=MP2F3 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2670 0 1 {name=l125 lab=NCF}
C {devices/lab_pin.sym} 820 2640 0 0 {name=l126 lab=PCF}
C {devices/lab_pin.sym} 860 2610 0 1 {name=l127 lab=PSF}
C {devices/lab_pin.sym} 860 2640 0 1 {name=l128 lab=PSF}
T {MP2F3: copy unit of MP2} 780 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1480 2640 0 0 {name=RDEGF3 W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 2610 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1480 2670 0 1 {name=l130 lab=PSFM}
C {devices/lab_pin.sym} 1460 2640 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/res_generic_nd.sym} 1800 2640 0 0 {name=RDEGNF3 W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2610 0 1 {name=lr3a lab=PSFM}
C {devices/lab_pin.sym} 1800 2670 0 1 {name=lr3b lab=PSF}
C {devices/lab_pin.sym} 1780 2640 0 0 {name=lr3c lab=VSS}
T {RDEGF3: copy unit of RDEG} 1420 2690 0 0 0.15 0.15 {}
T {RDEGNF3: copy unit of RDEGN} 1740 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2640 0 0 {name=MN1F3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2610 0 1 {name=l132 lab=NCF}
C {devices/lab_pin.sym} 2100 2640 0 0 {name=l133 lab=NCF}
C {devices/lab_pin.sym} 2140 2670 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 2140 2640 0 1 {name=l135 lab=VSS}
T {MN1F3: copy unit of MN1} 2060 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2640 0 0 {name=MN2F3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2610 0 1 {name=l136 lab=PCF}
C {devices/lab_pin.sym} 2740 2640 0 0 {name=l137 lab=NCF}
C {devices/lab_pin.sym} 2780 2670 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 2780 2640 0 1 {name=l139 lab=VSS}
T {MN2F3: copy unit of MN2} 2700 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2900 0 0 {name=MP1F4 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2930 0 1 {name=l140 lab=PCF}
C {devices/lab_pin.sym} 180 2900 0 0 {name=l141 lab=PCF}
C {devices/lab_pin.sym} 220 2870 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 220 2900 0 1 {name=l143 lab=VDD}
T {MP1F4: copy unit of MP1} 140 2950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2900 0 0 {name=MP2F4 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2930 0 1 {name=l144 lab=NCF}
C {devices/lab_pin.sym} 820 2900 0 0 {name=l145 lab=PCF}
C {devices/lab_pin.sym} 860 2870 0 1 {name=l146 lab=PSF}
C {devices/lab_pin.sym} 860 2900 0 1 {name=l147 lab=PSF}
T {MP2F4: copy unit of MP2} 780 2950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1480 2900 0 0 {name=RDEGF4 W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 2870 0 1 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 1480 2930 0 1 {name=l149 lab=PSFM}
C {devices/lab_pin.sym} 1460 2900 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_generic_nd.sym} 1800 2900 0 0 {name=RDEGNF4 W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2870 0 1 {name=lr4a lab=PSFM}
C {devices/lab_pin.sym} 1800 2930 0 1 {name=lr4b lab=PSF}
C {devices/lab_pin.sym} 1780 2900 0 0 {name=lr4c lab=VSS}
T {RDEGF4: copy unit of RDEG} 1420 2950 0 0 0.15 0.15 {}
T {RDEGNF4: copy unit of RDEGN} 1740 2950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2900 0 0 {name=MN1F4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2870 0 1 {name=l151 lab=NCF}
C {devices/lab_pin.sym} 2100 2900 0 0 {name=l152 lab=NCF}
C {devices/lab_pin.sym} 2140 2930 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 2140 2900 0 1 {name=l154 lab=VSS}
T {MN1F4: copy unit of MN1} 2060 2950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2900 0 0 {name=MN2F4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2870 0 1 {name=l155 lab=PCF}
C {devices/lab_pin.sym} 2740 2900 0 0 {name=l156 lab=NCF}
C {devices/lab_pin.sym} 2780 2930 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2780 2900 0 1 {name=l158 lab=VSS}
T {MN2F4: copy unit of MN2} 2700 2950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3160 0 0 {name=MPCO W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3190 0 1 {name=l159 lab=PCF}
C {devices/lab_pin.sym} 180 3160 0 0 {name=l160 lab=FAST}
C {devices/lab_pin.sym} 220 3130 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 220 3160 0 1 {name=l162 lab=VDD}
T {MPCO: copy off while FAST is low} 140 3210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3160 0 0 {name=MNCO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3130 0 1 {name=l163 lab=NCF}
C {devices/lab_pin.sym} 820 3160 0 0 {name=l164 lab=FAST_B}
C {devices/lab_pin.sym} 860 3190 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 860 3160 0 1 {name=l166 lab=VSS}
T {MNCO: copy off while FAST is low} 780 3210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 3160 0 0 {name=MSUF W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3130 0 1 {name=l167 lab=PCF}
C {devices/lab_pin.sym} 1460 3160 0 0 {name=l168 lab=SUGF}
C {devices/lab_pin.sym} 1500 3190 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 1500 3160 0 1 {name=l170 lab=VSS}
T {MSUF: copy start-up injector} 1420 3210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 3160 0 0 {name=MSSF W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 3130 0 1 {name=l171 lab=SUGF}
C {devices/lab_pin.sym} 2100 3160 0 0 {name=l172 lab=NCF}
C {devices/lab_pin.sym} 2140 3190 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 2140 3160 0 1 {name=l174 lab=VSS}
T {MSSF: senses the running copy} 2060 3210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 3160 0 0 {name=MSPF W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 3190 0 1 {name=l175 lab=SUGF}
C {devices/lab_pin.sym} 2740 3160 0 0 {name=l176 lab=FAST_B}
C {devices/lab_pin.sym} 2780 3130 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 2780 3160 0 1 {name=l178 lab=VDD}
T {MSPF: weak pull-up of SUGF while FAST} 2700 3210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3420 0 0 {name=MSDF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3390 0 1 {name=l179 lab=SUGF}
C {devices/lab_pin.sym} 180 3420 0 0 {name=l180 lab=FAST_B}
C {devices/lab_pin.sym} 220 3450 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 220 3420 0 1 {name=l182 lab=VSS}
T {MSDF: SUGF to VSS while FAST is low} 140 3470 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3420 0 0 {name=CSUF model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 3390 0 1 {name=l183 lab=SUGF}
C {devices/lab_pin.sym} 840 3450 0 1 {name=l184 lab=FAST}
T {CSUF: 130 fF: FAST rising kicks the copy on} 780 3470 0 0 0.15 0.15 {}
T {PBIAS slice, on VDDA, tied to PBIAS while FAST; its current fades after FAST so VDDA (header drop) steps gently.} 0 3680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3800 0 0 {name=MPGS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3770 0 1 {name=l185 lab=NCF}
C {devices/lab_pin.sym} 180 3800 0 0 {name=l186 lab=FAST}
C {devices/lab_pin.sym} 220 3830 0 1 {name=l187 lab=FGP}
C {devices/lab_pin.sym} 220 3800 0 1 {name=l188 lab=VSS}
T {MPGS: slice sink gates follow the copy while FAST} 140 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3800 0 0 {name=MPGO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3770 0 1 {name=l189 lab=FGP}
C {devices/lab_pin.sym} 820 3800 0 0 {name=l190 lab=FAST_B}
C {devices/lab_pin.sym} 860 3830 0 1 {name=l191 lab=FGQ}
C {devices/lab_pin.sym} 860 3800 0 1 {name=l192 lab=VSS}
T {MPGO: after FAST, RGO drains FGP} 780 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1480 3800 0 0 {name=RGO W=0.35 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 3770 0 1 {name=l193 lab=FGQ}
C {devices/lab_pin.sym} 1480 3830 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 1460 3800 0 0 {name=l195 lab=VSS}
T {RGO: 500 kOhm with the slice gates: slice current fades over ~100 ns} 1420 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 3800 0 0 {name=MPGD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 3770 0 1 {name=l196 lab=FGP}
C {devices/lab_pin.sym} 2100 3800 0 0 {name=l197 lab=SLEEP}
C {devices/lab_pin.sym} 2140 3830 0 1 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 2140 3800 0 1 {name=l199 lab=VSS}
T {MPGD: FGP to VSS asleep} 2060 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 3800 0 0 {name=MNPF1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 3770 0 1 {name=l200 lab=PX}
C {devices/lab_pin.sym} 2740 3800 0 0 {name=l201 lab=FGP}
C {devices/lab_pin.sym} 2780 3830 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 2780 3800 0 1 {name=l203 lab=VSS}
T {MNPF1: slice unit of MNP} 2700 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 4060 0 0 {name=MPPF1 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4090 0 1 {name=l204 lab=PX}
C {devices/lab_pin.sym} 180 4060 0 0 {name=l205 lab=PX}
C {devices/lab_pin.sym} 220 4030 0 1 {name=l206 lab=VDDA}
C {devices/lab_pin.sym} 220 4060 0 1 {name=l207 lab=VDDA}
T {MPPF1: slice unit of MPD} 140 4110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4060 0 0 {name=MNPF2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 4030 0 1 {name=l208 lab=PX}
C {devices/lab_pin.sym} 820 4060 0 0 {name=l209 lab=FGP}
C {devices/lab_pin.sym} 860 4090 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 860 4060 0 1 {name=l211 lab=VSS}
T {MNPF2: slice unit of MNP} 780 4110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 4060 0 0 {name=MPPF2 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 4090 0 1 {name=l212 lab=PX}
C {devices/lab_pin.sym} 1460 4060 0 0 {name=l213 lab=PX}
C {devices/lab_pin.sym} 1500 4030 0 1 {name=l214 lab=VDDA}
C {devices/lab_pin.sym} 1500 4060 0 1 {name=l215 lab=VDDA}
T {MPPF2: slice unit of MPD} 1420 4110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 4060 0 0 {name=MNPF3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 4030 0 1 {name=l216 lab=PX}
C {devices/lab_pin.sym} 2100 4060 0 0 {name=l217 lab=FGP}
C {devices/lab_pin.sym} 2140 4090 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 2140 4060 0 1 {name=l219 lab=VSS}
T {MNPF3: slice unit of MNP} 2060 4110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 4060 0 0 {name=MPPF3 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 4090 0 1 {name=l220 lab=PX}
C {devices/lab_pin.sym} 2740 4060 0 0 {name=l221 lab=PX}
C {devices/lab_pin.sym} 2780 4030 0 1 {name=l222 lab=VDDA}
C {devices/lab_pin.sym} 2780 4060 0 1 {name=l223 lab=VDDA}
T {MPPF3: slice unit of MPD} 2700 4110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4320 0 0 {name=MNPF4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4290 0 1 {name=l224 lab=PX}
C {devices/lab_pin.sym} 180 4320 0 0 {name=l225 lab=FGP}
C {devices/lab_pin.sym} 220 4350 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 220 4320 0 1 {name=l227 lab=VSS}
T {MNPF4: slice unit of MNP} 140 4370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 4320 0 0 {name=MPPF4 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 4350 0 1 {name=l228 lab=PX}
C {devices/lab_pin.sym} 820 4320 0 0 {name=l229 lab=PX}
C {devices/lab_pin.sym} 860 4290 0 1 {name=l230 lab=VDDA}
C {devices/lab_pin.sym} 860 4320 0 1 {name=l231 lab=VDDA}
T {MPPF4: slice unit of MPD} 780 4370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 4320 0 0 {name=MNPF5 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 4290 0 1 {name=l232 lab=PX}
C {devices/lab_pin.sym} 1460 4320 0 0 {name=l233 lab=FGP}
C {devices/lab_pin.sym} 1500 4350 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1500 4320 0 1 {name=l235 lab=VSS}
T {MNPF5: slice unit of MNP} 1420 4370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 4320 0 0 {name=MPPF5 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 4350 0 1 {name=l236 lab=PX}
C {devices/lab_pin.sym} 2100 4320 0 0 {name=l237 lab=PX}
C {devices/lab_pin.sym} 2140 4290 0 1 {name=l238 lab=VDDA}
C {devices/lab_pin.sym} 2140 4320 0 1 {name=l239 lab=VDDA}
T {MPPF5: slice unit of MPD} 2060 4370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 4320 0 0 {name=MNPF6 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 4290 0 1 {name=l240 lab=PX}
C {devices/lab_pin.sym} 2740 4320 0 0 {name=l241 lab=FGP}
C {devices/lab_pin.sym} 2780 4350 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 2780 4320 0 1 {name=l243 lab=VSS}
T {MNPF6: slice unit of MNP} 2700 4370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 4580 0 0 {name=MPPF6 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4610 0 1 {name=l244 lab=PX}
C {devices/lab_pin.sym} 180 4580 0 0 {name=l245 lab=PX}
C {devices/lab_pin.sym} 220 4550 0 1 {name=l246 lab=VDDA}
C {devices/lab_pin.sym} 220 4580 0 1 {name=l247 lab=VDDA}
T {MPPF6: slice unit of MPD} 140 4630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4580 0 0 {name=MNPF7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 4550 0 1 {name=l248 lab=PX}
C {devices/lab_pin.sym} 820 4580 0 0 {name=l249 lab=FGP}
C {devices/lab_pin.sym} 860 4610 0 1 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 860 4580 0 1 {name=l251 lab=VSS}
T {MNPF7: slice unit of MNP} 780 4630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 4580 0 0 {name=MPPF7 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 4610 0 1 {name=l252 lab=PX}
C {devices/lab_pin.sym} 1460 4580 0 0 {name=l253 lab=PX}
C {devices/lab_pin.sym} 1500 4550 0 1 {name=l254 lab=VDDA}
C {devices/lab_pin.sym} 1500 4580 0 1 {name=l255 lab=VDDA}
T {MPPF7: slice unit of MPD} 1420 4630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 4580 0 0 {name=MNPF8 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 4550 0 1 {name=l256 lab=PX}
C {devices/lab_pin.sym} 2100 4580 0 0 {name=l257 lab=FGP}
C {devices/lab_pin.sym} 2140 4610 0 1 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 2140 4580 0 1 {name=l259 lab=VSS}
T {MNPF8: slice unit of MNP} 2060 4630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 4580 0 0 {name=MPPF8 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 4610 0 1 {name=l260 lab=PX}
C {devices/lab_pin.sym} 2740 4580 0 0 {name=l261 lab=PX}
C {devices/lab_pin.sym} 2780 4550 0 1 {name=l262 lab=VDDA}
C {devices/lab_pin.sym} 2780 4580 0 1 {name=l263 lab=VDDA}
T {MPPF8: slice unit of MPD} 2700 4630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4840 0 0 {name=MPXS W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4810 0 1 {name=l264 lab=PX}
C {devices/lab_pin.sym} 180 4840 0 0 {name=l265 lab=FAST}
C {devices/lab_pin.sym} 220 4870 0 1 {name=l266 lab=PBIAS}
C {devices/lab_pin.sym} 220 4840 0 1 {name=l267 lab=VSS}
T {MPXS: ties the slice to PBIAS while FAST; small, to keep its charge off PBIAS} 140 4890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4840 0 0 {name=MPXD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 4810 0 1 {name=l268 lab=PBIAS}
C {devices/lab_pin.sym} 820 4840 0 0 {name=l269 lab=FAST_B}
C {devices/lab_pin.sym} 860 4870 0 1 {name=l270 lab=PBIAS}
C {devices/lab_pin.sym} 860 4840 0 1 {name=l271 lab=VSS}
T {MPXD: dummy on FAST_B: takes back MPXS's channel charge} 780 4890 0 0 0.15 0.15 {}
T {NBIAS slice, on VDD (its 240 uA stays off the header), tied to NBIAS while FAST.} 0 5100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5220 0 0 {name=MNYF1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 5190 0 1 {name=l272 lab=PY}
C {devices/lab_pin.sym} 180 5220 0 0 {name=l273 lab=NCF}
C {devices/lab_pin.sym} 220 5250 0 1 {name=l274 lab=VSS}
C {devices/lab_pin.sym} 220 5220 0 1 {name=l275 lab=VSS}
T {MNYF1: slice gate-line unit of MNP} 140 5270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 5220 0 0 {name=MPYF1 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 5250 0 1 {name=l276 lab=PY}
C {devices/lab_pin.sym} 820 5220 0 0 {name=l277 lab=PY}
C {devices/lab_pin.sym} 860 5190 0 1 {name=l278 lab=VDD}
C {devices/lab_pin.sym} 860 5220 0 1 {name=l279 lab=VDD}
T {MPYF1: slice gate-line unit of MPD, on VDD} 780 5270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 5220 0 0 {name=MNYF2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 5190 0 1 {name=l280 lab=PY}
C {devices/lab_pin.sym} 1460 5220 0 0 {name=l281 lab=NCF}
C {devices/lab_pin.sym} 1500 5250 0 1 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 1500 5220 0 1 {name=l283 lab=VSS}
T {MNYF2: slice gate-line unit of MNP} 1420 5270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 5220 0 0 {name=MPYF2 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 5250 0 1 {name=l284 lab=PY}
C {devices/lab_pin.sym} 2100 5220 0 0 {name=l285 lab=PY}
C {devices/lab_pin.sym} 2140 5190 0 1 {name=l286 lab=VDD}
C {devices/lab_pin.sym} 2140 5220 0 1 {name=l287 lab=VDD}
T {MPYF2: slice gate-line unit of MPD, on VDD} 2060 5270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 5220 0 0 {name=MNYF3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 5190 0 1 {name=l288 lab=PY}
C {devices/lab_pin.sym} 2740 5220 0 0 {name=l289 lab=NCF}
C {devices/lab_pin.sym} 2780 5250 0 1 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 2780 5220 0 1 {name=l291 lab=VSS}
T {MNYF3: slice gate-line unit of MNP} 2700 5270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 5480 0 0 {name=MPYF3 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 5510 0 1 {name=l292 lab=PY}
C {devices/lab_pin.sym} 180 5480 0 0 {name=l293 lab=PY}
C {devices/lab_pin.sym} 220 5450 0 1 {name=l294 lab=VDD}
C {devices/lab_pin.sym} 220 5480 0 1 {name=l295 lab=VDD}
T {MPYF3: slice gate-line unit of MPD, on VDD} 140 5530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5480 0 0 {name=MNYF4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 5450 0 1 {name=l296 lab=PY}
C {devices/lab_pin.sym} 820 5480 0 0 {name=l297 lab=NCF}
C {devices/lab_pin.sym} 860 5510 0 1 {name=l298 lab=VSS}
C {devices/lab_pin.sym} 860 5480 0 1 {name=l299 lab=VSS}
T {MNYF4: slice gate-line unit of MNP} 780 5530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 5480 0 0 {name=MPYF4 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 5510 0 1 {name=l300 lab=PY}
C {devices/lab_pin.sym} 1460 5480 0 0 {name=l301 lab=PY}
C {devices/lab_pin.sym} 1500 5450 0 1 {name=l302 lab=VDD}
C {devices/lab_pin.sym} 1500 5480 0 1 {name=l303 lab=VDD}
T {MPYF4: slice gate-line unit of MPD, on VDD} 1420 5530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 5480 0 0 {name=MNYF5 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 5450 0 1 {name=l304 lab=PY}
C {devices/lab_pin.sym} 2100 5480 0 0 {name=l305 lab=NCF}
C {devices/lab_pin.sym} 2140 5510 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 2140 5480 0 1 {name=l307 lab=VSS}
T {MNYF5: slice gate-line unit of MNP} 2060 5530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 5480 0 0 {name=MPYF5 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 5510 0 1 {name=l308 lab=PY}
C {devices/lab_pin.sym} 2740 5480 0 0 {name=l309 lab=PY}
C {devices/lab_pin.sym} 2780 5450 0 1 {name=l310 lab=VDD}
C {devices/lab_pin.sym} 2780 5480 0 1 {name=l311 lab=VDD}
T {MPYF5: slice gate-line unit of MPD, on VDD} 2700 5530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5740 0 0 {name=MNYF6 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 5710 0 1 {name=l312 lab=PY}
C {devices/lab_pin.sym} 180 5740 0 0 {name=l313 lab=NCF}
C {devices/lab_pin.sym} 220 5770 0 1 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 220 5740 0 1 {name=l315 lab=VSS}
T {MNYF6: slice gate-line unit of MNP} 140 5790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 5740 0 0 {name=MPYF6 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 5770 0 1 {name=l316 lab=PY}
C {devices/lab_pin.sym} 820 5740 0 0 {name=l317 lab=PY}
C {devices/lab_pin.sym} 860 5710 0 1 {name=l318 lab=VDD}
C {devices/lab_pin.sym} 860 5740 0 1 {name=l319 lab=VDD}
T {MPYF6: slice gate-line unit of MPD, on VDD} 780 5790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 5740 0 0 {name=MNYF7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 5710 0 1 {name=l320 lab=PY}
C {devices/lab_pin.sym} 1460 5740 0 0 {name=l321 lab=NCF}
C {devices/lab_pin.sym} 1500 5770 0 1 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 1500 5740 0 1 {name=l323 lab=VSS}
T {MNYF7: slice gate-line unit of MNP} 1420 5790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 5740 0 0 {name=MPYF7 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 5770 0 1 {name=l324 lab=PY}
C {devices/lab_pin.sym} 2100 5740 0 0 {name=l325 lab=PY}
C {devices/lab_pin.sym} 2140 5710 0 1 {name=l326 lab=VDD}
C {devices/lab_pin.sym} 2140 5740 0 1 {name=l327 lab=VDD}
T {MPYF7: slice gate-line unit of MPD, on VDD} 2060 5790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 5740 0 0 {name=MNYF8 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 5710 0 1 {name=l328 lab=PY}
C {devices/lab_pin.sym} 2740 5740 0 0 {name=l329 lab=NCF}
C {devices/lab_pin.sym} 2780 5770 0 1 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 2780 5740 0 1 {name=l331 lab=VSS}
T {MNYF8: slice gate-line unit of MNP} 2700 5790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 6000 0 0 {name=MPYF8 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 6030 0 1 {name=l332 lab=PY}
C {devices/lab_pin.sym} 180 6000 0 0 {name=l333 lab=PY}
C {devices/lab_pin.sym} 220 5970 0 1 {name=l334 lab=VDD}
C {devices/lab_pin.sym} 220 6000 0 1 {name=l335 lab=VDD}
T {MPYF8: slice gate-line unit of MPD, on VDD} 140 6050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 6000 0 0 {name=MNYF9 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 5970 0 1 {name=l336 lab=PY}
C {devices/lab_pin.sym} 820 6000 0 0 {name=l337 lab=NCF}
C {devices/lab_pin.sym} 860 6030 0 1 {name=l338 lab=VSS}
C {devices/lab_pin.sym} 860 6000 0 1 {name=l339 lab=VSS}
T {MNYF9: slice gate-line unit of MNP} 780 6050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 6000 0 0 {name=MPYF9 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 6030 0 1 {name=l340 lab=PY}
C {devices/lab_pin.sym} 1460 6000 0 0 {name=l341 lab=PY}
C {devices/lab_pin.sym} 1500 5970 0 1 {name=l342 lab=VDD}
C {devices/lab_pin.sym} 1500 6000 0 1 {name=l343 lab=VDD}
T {MPYF9: slice gate-line unit of MPD, on VDD} 1420 6050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 6000 0 0 {name=MNYF10 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 5970 0 1 {name=l344 lab=PY}
C {devices/lab_pin.sym} 2100 6000 0 0 {name=l345 lab=NCF}
C {devices/lab_pin.sym} 2140 6030 0 1 {name=l346 lab=VSS}
C {devices/lab_pin.sym} 2140 6000 0 1 {name=l347 lab=VSS}
T {MNYF10: slice gate-line unit of MNP} 2060 6050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 6000 0 0 {name=MPYF10 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 6030 0 1 {name=l348 lab=PY}
C {devices/lab_pin.sym} 2740 6000 0 0 {name=l349 lab=PY}
C {devices/lab_pin.sym} 2780 5970 0 1 {name=l350 lab=VDD}
C {devices/lab_pin.sym} 2780 6000 0 1 {name=l351 lab=VDD}
T {MPYF10: slice gate-line unit of MPD, on VDD} 2700 6050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 6260 0 0 {name=MPYO W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 6290 0 1 {name=l352 lab=PY}
C {devices/lab_pin.sym} 180 6260 0 0 {name=l353 lab=FAST}
C {devices/lab_pin.sym} 220 6230 0 1 {name=l354 lab=VDD}
C {devices/lab_pin.sym} 220 6260 0 1 {name=l355 lab=VDD}
T {MPYO: PY to VDD while FAST is low} 140 6310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 6260 0 0 {name=MPNF1 W=30 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 6290 0 1 {name=l356 lab=NX}
C {devices/lab_pin.sym} 820 6260 0 0 {name=l357 lab=PY}
C {devices/lab_pin.sym} 860 6230 0 1 {name=l358 lab=VDD}
C {devices/lab_pin.sym} 860 6260 0 1 {name=l359 lab=VDD}
T {MPNF1: slice unit of MPN, on VDD} 780 6310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 6260 0 0 {name=MNNF1 W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 6230 0 1 {name=l360 lab=NX}
C {devices/lab_pin.sym} 1460 6260 0 0 {name=l361 lab=NX}
C {devices/lab_pin.sym} 1500 6290 0 1 {name=l362 lab=VSS}
C {devices/lab_pin.sym} 1500 6260 0 1 {name=l363 lab=VSS}
T {MNNF1: slice unit of MND} 1420 6310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 6260 0 0 {name=MPNF2 W=30 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 6290 0 1 {name=l364 lab=NX}
C {devices/lab_pin.sym} 2100 6260 0 0 {name=l365 lab=PY}
C {devices/lab_pin.sym} 2140 6230 0 1 {name=l366 lab=VDD}
C {devices/lab_pin.sym} 2140 6260 0 1 {name=l367 lab=VDD}
T {MPNF2: slice unit of MPN, on VDD} 2060 6310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 6260 0 0 {name=MNNF2 W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 6230 0 1 {name=l368 lab=NX}
C {devices/lab_pin.sym} 2740 6260 0 0 {name=l369 lab=NX}
C {devices/lab_pin.sym} 2780 6290 0 1 {name=l370 lab=VSS}
C {devices/lab_pin.sym} 2780 6260 0 1 {name=l371 lab=VSS}
T {MNNF2: slice unit of MND} 2700 6310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 6520 0 0 {name=MPNF3 W=30 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 6550 0 1 {name=l372 lab=NX}
C {devices/lab_pin.sym} 180 6520 0 0 {name=l373 lab=PY}
C {devices/lab_pin.sym} 220 6490 0 1 {name=l374 lab=VDD}
C {devices/lab_pin.sym} 220 6520 0 1 {name=l375 lab=VDD}
T {MPNF3: slice unit of MPN, on VDD} 140 6570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 6520 0 0 {name=MNNF3 W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 6490 0 1 {name=l376 lab=NX}
C {devices/lab_pin.sym} 820 6520 0 0 {name=l377 lab=NX}
C {devices/lab_pin.sym} 860 6550 0 1 {name=l378 lab=VSS}
C {devices/lab_pin.sym} 860 6520 0 1 {name=l379 lab=VSS}
T {MNNF3: slice unit of MND} 780 6570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 6520 0 0 {name=MPNF4 W=30 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 6550 0 1 {name=l380 lab=NX}
C {devices/lab_pin.sym} 1460 6520 0 0 {name=l381 lab=PY}
C {devices/lab_pin.sym} 1500 6490 0 1 {name=l382 lab=VDD}
C {devices/lab_pin.sym} 1500 6520 0 1 {name=l383 lab=VDD}
T {MPNF4: slice unit of MPN, on VDD} 1420 6570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 6520 0 0 {name=MNNF4 W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 6490 0 1 {name=l384 lab=NX}
C {devices/lab_pin.sym} 2100 6520 0 0 {name=l385 lab=NX}
C {devices/lab_pin.sym} 2140 6550 0 1 {name=l386 lab=VSS}
C {devices/lab_pin.sym} 2140 6520 0 1 {name=l387 lab=VSS}
T {MNNF4: slice unit of MND} 2060 6570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 6520 0 0 {name=MPNF5 W=30 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 6550 0 1 {name=l388 lab=NX}
C {devices/lab_pin.sym} 2740 6520 0 0 {name=l389 lab=PY}
C {devices/lab_pin.sym} 2780 6490 0 1 {name=l390 lab=VDD}
C {devices/lab_pin.sym} 2780 6520 0 1 {name=l391 lab=VDD}
T {MPNF5: slice unit of MPN, on VDD} 2700 6570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 6780 0 0 {name=MNNF5 W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 6750 0 1 {name=l392 lab=NX}
C {devices/lab_pin.sym} 180 6780 0 0 {name=l393 lab=NX}
C {devices/lab_pin.sym} 220 6810 0 1 {name=l394 lab=VSS}
C {devices/lab_pin.sym} 220 6780 0 1 {name=l395 lab=VSS}
T {MNNF5: slice unit of MND} 140 6830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 6780 0 0 {name=MPNF6 W=30 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 6810 0 1 {name=l396 lab=NX}
C {devices/lab_pin.sym} 820 6780 0 0 {name=l397 lab=PY}
C {devices/lab_pin.sym} 860 6750 0 1 {name=l398 lab=VDD}
C {devices/lab_pin.sym} 860 6780 0 1 {name=l399 lab=VDD}
T {MPNF6: slice unit of MPN, on VDD} 780 6830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 6780 0 0 {name=MNNF6 W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 6750 0 1 {name=l400 lab=NX}
C {devices/lab_pin.sym} 1460 6780 0 0 {name=l401 lab=NX}
C {devices/lab_pin.sym} 1500 6810 0 1 {name=l402 lab=VSS}
C {devices/lab_pin.sym} 1500 6780 0 1 {name=l403 lab=VSS}
T {MNNF6: slice unit of MND} 1420 6830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 6780 0 0 {name=MPNF7 W=30 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 6810 0 1 {name=l404 lab=NX}
C {devices/lab_pin.sym} 2100 6780 0 0 {name=l405 lab=PY}
C {devices/lab_pin.sym} 2140 6750 0 1 {name=l406 lab=VDD}
C {devices/lab_pin.sym} 2140 6780 0 1 {name=l407 lab=VDD}
T {MPNF7: slice unit of MPN, on VDD} 2060 6830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 6780 0 0 {name=MNNF7 W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 6750 0 1 {name=l408 lab=NX}
C {devices/lab_pin.sym} 2740 6780 0 0 {name=l409 lab=NX}
C {devices/lab_pin.sym} 2780 6810 0 1 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 2780 6780 0 1 {name=l411 lab=VSS}
T {MNNF7: slice unit of MND} 2700 6830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 7040 0 0 {name=MPNF8 W=30 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 7070 0 1 {name=l412 lab=NX}
C {devices/lab_pin.sym} 180 7040 0 0 {name=l413 lab=PY}
C {devices/lab_pin.sym} 220 7010 0 1 {name=l414 lab=VDD}
C {devices/lab_pin.sym} 220 7040 0 1 {name=l415 lab=VDD}
T {MPNF8: slice unit of MPN, on VDD} 140 7090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 7040 0 0 {name=MNNF8 W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 7010 0 1 {name=l416 lab=NX}
C {devices/lab_pin.sym} 820 7040 0 0 {name=l417 lab=NX}
C {devices/lab_pin.sym} 860 7070 0 1 {name=l418 lab=VSS}
C {devices/lab_pin.sym} 860 7040 0 1 {name=l419 lab=VSS}
T {MNNF8: slice unit of MND} 780 7090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 7040 0 0 {name=MPNF9 W=30 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 7070 0 1 {name=l420 lab=NX}
C {devices/lab_pin.sym} 1460 7040 0 0 {name=l421 lab=PY}
C {devices/lab_pin.sym} 1500 7010 0 1 {name=l422 lab=VDD}
C {devices/lab_pin.sym} 1500 7040 0 1 {name=l423 lab=VDD}
T {MPNF9: slice unit of MPN, on VDD} 1420 7090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 7040 0 0 {name=MNNF9 W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 7010 0 1 {name=l424 lab=NX}
C {devices/lab_pin.sym} 2100 7040 0 0 {name=l425 lab=NX}
C {devices/lab_pin.sym} 2140 7070 0 1 {name=l426 lab=VSS}
C {devices/lab_pin.sym} 2140 7040 0 1 {name=l427 lab=VSS}
T {MNNF9: slice unit of MND} 2060 7090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 7040 0 0 {name=MPNF10 W=30 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 7070 0 1 {name=l428 lab=NX}
C {devices/lab_pin.sym} 2740 7040 0 0 {name=l429 lab=PY}
C {devices/lab_pin.sym} 2780 7010 0 1 {name=l430 lab=VDD}
C {devices/lab_pin.sym} 2780 7040 0 1 {name=l431 lab=VDD}
T {MPNF10: slice unit of MPN, on VDD} 2700 7090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 7300 0 0 {name=MNNF10 W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 7270 0 1 {name=l432 lab=NX}
C {devices/lab_pin.sym} 180 7300 0 0 {name=l433 lab=NX}
C {devices/lab_pin.sym} 220 7330 0 1 {name=l434 lab=VSS}
C {devices/lab_pin.sym} 220 7300 0 1 {name=l435 lab=VSS}
T {MNNF10: slice unit of MND} 140 7350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 7300 0 0 {name=MNXS W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 7270 0 1 {name=l436 lab=NX}
C {devices/lab_pin.sym} 820 7300 0 0 {name=l437 lab=FAST}
C {devices/lab_pin.sym} 860 7330 0 1 {name=l438 lab=NBIAS}
C {devices/lab_pin.sym} 860 7300 0 1 {name=l439 lab=VSS}
T {MNXS: ties the slice to NBIAS while FAST; lvt for a low on-resistance at 0.7 V} 780 7350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 7300 0 0 {name=MNXD W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 7270 0 1 {name=l440 lab=NBIAS}
C {devices/lab_pin.sym} 1460 7300 0 0 {name=l441 lab=FAST_B}
C {devices/lab_pin.sym} 1500 7330 0 1 {name=l442 lab=NBIAS}
C {devices/lab_pin.sym} 1500 7300 0 1 {name=l443 lab=VSS}
T {MNXD: dummy on FAST_B: takes back MNXS's channel charge} 1420 7350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1100 0 0 {name=MDPD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 1070 0 1 {name=l300 lab=DPD}
C {devices/lab_pin.sym} 5980 1100 0 0 {name=l301 lab=SLEEP}
C {devices/lab_pin.sym} 6020 1130 0 1 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 6020 1100 0 1 {name=l303 lab=VSS}
T {MDPD: DPD to VSS asleep. With MPD and MPI off, DPD floated at its awake level while VDDA fell: its p+ forward
311 mV into MPD's VDDA well going to sleep at ff hot (junctions bench)} 5940 1150 0 0 0.15 0.15 {}
