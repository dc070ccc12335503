v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_bias: the shared bias block of stailgm, one a column. A PMOS-degenerated beta multiplier (K = 4) on VDD
with start-up, its NMOS gate line NCORE filtered by a MIM capacitor, and eight matched current outputs IB1-8 (one
NMOS each, off asleep), one a cell: each cell makes its own PBIAS and NBIAS from its IB. The fast path: an
eight-unit copy of the core, on from the request to FAST's end and joined to NCORE while FASTC (to edge 4), and the
fast outputs on the copy's line NCF: IBF1-8 (8 units of IB) into each cell's PBIAS slices and IBY1-8 (10 units) into
its NBIAS slices' gate line. IB1-8 are two units each.
In the macro the seven unused outputs of each kind have their drains tied to VSS.} -300 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=SLEEP}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=SLEEP_B}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=FAST}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=FAST_B}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=IB1}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=IB2}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=IB3}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=IB4}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=IB5}
C {devices/iopin.sym} -300 440 0 0 {name=p12 lab=IB6}
C {devices/iopin.sym} -300 480 0 0 {name=p13 lab=IB7}
C {devices/iopin.sym} -300 520 0 0 {name=p14 lab=IB8}
C {devices/iopin.sym} -300 560 0 0 {name=p15 lab=IBF1}
C {devices/iopin.sym} -300 600 0 0 {name=p16 lab=IBF2}
C {devices/iopin.sym} -300 640 0 0 {name=p17 lab=IBF3}
C {devices/iopin.sym} -300 680 0 0 {name=p18 lab=IBF4}
C {devices/iopin.sym} -300 720 0 0 {name=p19 lab=IBF5}
C {devices/iopin.sym} -300 760 0 0 {name=p20 lab=IBF6}
C {devices/iopin.sym} -300 800 0 0 {name=p21 lab=IBF7}
C {devices/iopin.sym} -300 840 0 0 {name=p22 lab=IBF8}
C {devices/iopin.sym} -300 880 0 0 {name=p23 lab=IBY1}
C {devices/iopin.sym} -300 920 0 0 {name=p24 lab=IBY2}
C {devices/iopin.sym} -300 960 0 0 {name=p25 lab=IBY3}
C {devices/iopin.sym} -300 1000 0 0 {name=p26 lab=IBY4}
C {devices/iopin.sym} -300 1040 0 0 {name=p27 lab=IBY5}
C {devices/iopin.sym} -300 1080 0 0 {name=p28 lab=IBY6}
C {devices/iopin.sym} -300 1120 0 0 {name=p29 lab=IBY7}
C {devices/iopin.sym} -300 1160 0 0 {name=p30 lab=IBY8}
C {devices/ipin.sym} -300 1200 0 0 {name=p31 lab=FASTC}
C {devices/ipin.sym} -300 1240 0 0 {name=p32 lab=FASTC_B}
T {Core, on VDD: PMOS-degenerated beta multiplier, K = 4, cascoded. Its current does not see the cells' header drops.} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MP1 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l1 lab=PCORE}
C {devices/lab_pin.sym} 180 220 0 0 {name=l2 lab=PCORE}
C {devices/lab_pin.sym} 220 250 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 220 0 1 {name=l4 lab=VDD}
T {MP1: core diode; 10 um finger, L = 1; 8 uA at tt; its VSD is its VSG, fixed} 140 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MP2 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 1 {name=l5 lab=P2D}
C {devices/lab_pin.sym} 820 220 0 0 {name=l6 lab=PCORE}
C {devices/lab_pin.sym} 860 250 0 1 {name=l7 lab=PSRC}
C {devices/lab_pin.sym} 860 220 0 1 {name=l8 lab=PSRC}
T {MP2: K = 4 x MP1; well at its source, so K is pure W} 780 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 220 0 0 {name=MP2C W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 190 0 1 {name=l9 lab=NCORE}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l10 lab=PCORE}
C {devices/lab_pin.sym} 1500 250 0 1 {name=l11 lab=P2D}
C {devices/lab_pin.sym} 1500 220 0 1 {name=l12 lab=P2D}
T {MP2C: cascode on PCORE: MP2's VSD is VSG(MP1) - IR - VSG(MP2C), fixed against VDD; lvt so MP2 keeps 0.55 V at ss 1.62 V 0 C; W=10 to keep its gate off PCORE for the wake} 1420 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2120 220 0 0 {name=RDEG W=1.41 L=12.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l14 lab=PSRCM}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l15 lab=VSS}
T {RDEG: 2.9 kOhm poly (+4.6% 0..85 C), a quarter of the degeneration; 8% under the uncascoded core's: MN2 at a lower VDS than MN1 lowers the mirror ratio, so IB stays 7.7 uA at tt} 2060 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 2760 220 0 0 {name=RDEGN W=1 L=72.5 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 190 0 1 {name=l16 lab=PSRCM}
C {devices/lab_pin.sym} 2760 250 0 1 {name=l17 lab=PSRC}
C {devices/lab_pin.sym} 2740 220 0 0 {name=l18 lab=VSS}
T {RDEGN: 8.7 kOhm n+ diffusion (+12.8% 0..85 C): series R rises ~11%, I ~ 1/(mu_p R^2) rises ~17% not 25%} 2700 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MN1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l19 lab=NCORE}
C {devices/lab_pin.sym} 180 480 0 0 {name=l20 lab=NCORE}
C {devices/lab_pin.sym} 220 510 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 220 480 0 1 {name=l22 lab=VSS}
T {MN1: plain NMOS diode, 2 uA/um, Vdsat 0.12 V; the unit of every output; its VDS is its VGS, fixed} 140 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MN2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 450 0 1 {name=l23 lab=N2D}
C {devices/lab_pin.sym} 820 480 0 0 {name=l24 lab=NCORE}
C {devices/lab_pin.sym} 860 510 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 860 480 0 1 {name=l26 lab=VSS}
T {MN2: mirror of MN1 (W=4 L=1); drain held by MN2C, no longer at PCORE} 780 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 480 0 0 {name=MN2C W=16 L=0.35 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l27 lab=PCORE}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l28 lab=NCORE}
C {devices/lab_pin.sym} 1500 510 0 1 {name=l29 lab=N2D}
C {devices/lab_pin.sym} 1500 480 0 1 {name=l30 lab=VSS}
T {MN2C: cascode: MN2's VDS, 0.15-0.20 V over the corners (Vdsat 0.11-0.15), no longer follows PCORE, so the mirror ratio does not move with VDD (the loop multiplies it by 3); lvt W=16 L=0.35: low VGS, little gate on NCORE; none on MN1, which slowed the wake} 1420 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 480 0 0 {name=CNF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l31 lab=NCORE}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l32 lab=VSS}
T {CNF: 1 pF on NCORE: filters the core's noise for every output; charged by the fast copy while FAST} 2060 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 480 0 0 {name=MNCS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 450 0 1 {name=l33 lab=NCORE}
C {devices/lab_pin.sym} 2740 480 0 0 {name=l34 lab=SLEEP}
C {devices/lab_pin.sym} 2780 510 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2780 480 0 1 {name=l36 lab=VSS}
T {MNCS: core and every output off asleep} 2700 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 740 0 0 {name=MPCS W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l37 lab=PCORE}
C {devices/lab_pin.sym} 180 740 0 0 {name=l38 lab=SLEEP_B}
C {devices/lab_pin.sym} 220 770 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 220 740 0 1 {name=l40 lab=VDD}
T {MPCS: core off asleep; L = 0.35: 2 pA/um off at ff 85 C (L = 0.15 leaks 10 nA/um)} 140 790 0 0 0.15 0.15 {}
T {Start-up: MSU is the one injector.} 0 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1220 0 0 {name=MSU W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l41 lab=PCORE}
C {devices/lab_pin.sym} 180 1220 0 0 {name=l42 lab=SUG}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l44 lab=VSS}
T {MSU: start-up injector: pulls PCORE down while SUG is high; < 1e-11 A once started} 140 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1220 0 0 {name=MSS W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1190 0 1 {name=l45 lab=SUG}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l46 lab=NCORE}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 860 1220 0 1 {name=l48 lab=VSS}
T {MSS: senses NCORE: a running core holds SUG at ~8 mV} 780 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1220 0 0 {name=MSP W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1190 0 1 {name=l49 lab=SUG}
C {devices/lab_pin.sym} 1460 1220 0 0 {name=l50 lab=SLEEP}
C {devices/lab_pin.sym} 1500 1250 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1500 1220 0 1 {name=l52 lab=VDD}
T {MSP: weak pull-up of SUG, 0.3..0.85 uA; off asleep} 1420 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1220 0 0 {name=MSD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1190 0 1 {name=l53 lab=SUG}
C {devices/lab_pin.sym} 2100 1220 0 0 {name=l54 lab=SLEEP}
C {devices/lab_pin.sym} 2140 1250 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2140 1220 0 1 {name=l56 lab=VSS}
T {MSD: SUG to VSS asleep} 2060 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1220 0 0 {name=CSU model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1190 0 1 {name=l57 lab=SUG}
C {devices/lab_pin.sym} 2760 1250 0 1 {name=l58 lab=CSUB}
T {CSU: 130 fF: SLEEP_B rising at a wake kicks SUG up, core running in 30..60 ns} 2700 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2960 1220 0 0 {name=RCSU W=0.35 L=17 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2960 1190 0 1 {name=l58a lab=CSUB}
C {devices/lab_pin.sym} 2960 1250 0 1 {name=l58b lab=SLEEP_B}
C {devices/lab_pin.sym} 2940 1220 0 0 {name=l58c lab=VSS}
T {RCSU: about 20 kOhm in series with CSU (2.6 ns with it): SLEEP_B's edge, now from a kit gate on VDD, kicked SUG 317 mV
under VSS at a sleep at ss cold (junctions bench); the wake's kick still charges SUG within a few ns} 2900 1270 0 0 0.15 0.15 {}
T {Outputs: four units of MN1 a cell on NCORE (about 32 uA a cell at tt, for the PBIAS diode's four units; their matching not simulated here); each a separate device.} 0 1580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=MIB1 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l59 lab=IB1}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l60 lab=NCORE}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l62 lab=VSS}
T {MIB1: IB1: four units of MN1 (mult=4) into cell 1's PBIAS diode, about 32 uA: the diode's gm four times one unit's, so PBIAS settles on MPD's own level soon after the wake's slices let go (with two units the line was still 0.11 mV off at READY at ss cold, READY 1.13% FS in one of six parts on the drawn cell; with four 0.04 mV: design notes, the seventh round on the drawn cell); drain at PBIAS level like MN2's} 140 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1700 0 0 {name=MIB2 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1670 0 1 {name=l63 lab=IB2}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l64 lab=NCORE}
C {devices/lab_pin.sym} 860 1730 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 860 1700 0 1 {name=l66 lab=VSS}
T {MIB2: IB2: MIB1's copy into cell 2's PBIAS diode, about 32 uA; drain at PBIAS level like MN2's} 780 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1700 0 0 {name=MIB3 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1670 0 1 {name=l67 lab=IB3}
C {devices/lab_pin.sym} 1460 1700 0 0 {name=l68 lab=NCORE}
C {devices/lab_pin.sym} 1500 1730 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1500 1700 0 1 {name=l70 lab=VSS}
T {MIB3: IB3: MIB1's copy into cell 3's PBIAS diode, about 32 uA; drain at PBIAS level like MN2's} 1420 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1700 0 0 {name=MIB4 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1670 0 1 {name=l71 lab=IB4}
C {devices/lab_pin.sym} 2100 1700 0 0 {name=l72 lab=NCORE}
C {devices/lab_pin.sym} 2140 1730 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 2140 1700 0 1 {name=l74 lab=VSS}
T {MIB4: IB4: MIB1's copy into cell 4's PBIAS diode, about 32 uA; drain at PBIAS level like MN2's} 2060 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1700 0 0 {name=MIB5 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1670 0 1 {name=l75 lab=IB5}
C {devices/lab_pin.sym} 2740 1700 0 0 {name=l76 lab=NCORE}
C {devices/lab_pin.sym} 2780 1730 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2780 1700 0 1 {name=l78 lab=VSS}
T {MIB5: IB5: MIB1's copy into cell 5's PBIAS diode, about 32 uA; drain at PBIAS level like MN2's} 2700 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1960 0 0 {name=MIB6 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1930 0 1 {name=l79 lab=IB6}
C {devices/lab_pin.sym} 180 1960 0 0 {name=l80 lab=NCORE}
C {devices/lab_pin.sym} 220 1990 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 220 1960 0 1 {name=l82 lab=VSS}
T {MIB6: IB6: MIB1's copy into cell 6's PBIAS diode, about 32 uA; drain at PBIAS level like MN2's} 140 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1960 0 0 {name=MIB7 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1930 0 1 {name=l83 lab=IB7}
C {devices/lab_pin.sym} 820 1960 0 0 {name=l84 lab=NCORE}
C {devices/lab_pin.sym} 860 1990 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 860 1960 0 1 {name=l86 lab=VSS}
T {MIB7: IB7: MIB1's copy into cell 7's PBIAS diode, about 32 uA; drain at PBIAS level like MN2's} 780 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1960 0 0 {name=MIB8 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1930 0 1 {name=l87 lab=IB8}
C {devices/lab_pin.sym} 1460 1960 0 0 {name=l88 lab=NCORE}
C {devices/lab_pin.sym} 1500 1990 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1500 1960 0 1 {name=l90 lab=VSS}
T {MIB8: IB8: MIB1's copy into cell 8's PBIAS diode, about 32 uA; drain at PBIAS level like MN2's} 1420 2010 0 0 0.15 0.15 {}
T {Fast copy of the core, on VDD, on only while FAST and joined to NCORE: 8 units of each core device, one instance a device (mult=8); the degeneration resistors as 8 instances (the kit's res_high_po_1p41 drops m when mult is set).} 0 2320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2440 0 0 {name=MP1F W=10 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2410 0 1 {name=l91 lab=PCF}
C {devices/lab_pin.sym} 180 2440 0 0 {name=l92 lab=PCF}
C {devices/lab_pin.sym} 220 2470 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 220 2440 0 1 {name=l94 lab=VDD}
T {MP1F: 8 units of MP1 in one instance (mult=8: the kit scales mismatch by 1/sqrt(mult))} 140 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2440 0 0 {name=MP2F W=40 L=1 nf=4 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2410 0 1 {name=l95 lab=P2DF}
C {devices/lab_pin.sym} 820 2440 0 0 {name=l96 lab=PCF}
C {devices/lab_pin.sym} 860 2470 0 1 {name=l97 lab=PSF}
C {devices/lab_pin.sym} 860 2440 0 1 {name=l98 lab=PSF}
T {MP2F: 8 units of MP2 (mult=8)} 780 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 2440 0 0 {name=MP2CF W=10 L=0.35 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 2410 0 1 {name=l99 lab=NCF}
C {devices/lab_pin.sym} 1460 2440 0 0 {name=l100 lab=PCF}
C {devices/lab_pin.sym} 1500 2470 0 1 {name=l101 lab=P2DF}
C {devices/lab_pin.sym} 1500 2440 0 1 {name=l102 lab=P2DF}
T {MP2CF: 8 units of MP2C (mult=8)} 1420 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2120 2440 0 0 {name=RDEGF1 W=1.41 L=12.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 2410 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2120 2470 0 1 {name=l104 lab=PSFM}
C {devices/lab_pin.sym} 2100 2440 0 0 {name=l105 lab=VSS}
T {RDEGF1: copy unit of RDEG} 2060 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 2760 2440 0 0 {name=RDEGNF1 W=1 L=72.5 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 2410 0 1 {name=l106 lab=PSFM}
C {devices/lab_pin.sym} 2760 2470 0 1 {name=l107 lab=PSF}
C {devices/lab_pin.sym} 2740 2440 0 0 {name=l108 lab=VSS}
T {RDEGNF1: copy unit of RDEGN} 2700 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2700 0 0 {name=MN1F W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l109 lab=NCF}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l110 lab=NCF}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l112 lab=VSS}
T {MN1F: 8 units of MN1 (mult=8)} 140 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2700 0 0 {name=MN2F W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2670 0 1 {name=l113 lab=N2DF}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l114 lab=NCF}
C {devices/lab_pin.sym} 860 2730 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 860 2700 0 1 {name=l116 lab=VSS}
T {MN2F: 8 units of MN2 (mult=8)} 780 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 2700 0 0 {name=MN2CF W=16 L=0.35 nf=4 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 2670 0 1 {name=l117 lab=PCF}
C {devices/lab_pin.sym} 1460 2700 0 0 {name=l118 lab=NCF}
C {devices/lab_pin.sym} 1500 2730 0 1 {name=l119 lab=N2DF}
C {devices/lab_pin.sym} 1500 2700 0 1 {name=l120 lab=VSS}
T {MN2CF: 8 units of MN2C (mult=8)} 1420 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 840 2960 0 0 {name=RDEGF2 W=1.41 L=12.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2930 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 840 2990 0 1 {name=l134 lab=PSFM}
C {devices/lab_pin.sym} 820 2960 0 0 {name=l135 lab=VSS}
T {RDEGF2: copy unit of RDEG} 780 3010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 1480 2960 0 0 {name=RDEGNF2 W=1 L=72.5 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 2930 0 1 {name=l136 lab=PSFM}
C {devices/lab_pin.sym} 1480 2990 0 1 {name=l137 lab=PSF}
C {devices/lab_pin.sym} 1460 2960 0 0 {name=l138 lab=VSS}
T {RDEGNF2: copy unit of RDEGN} 1420 3010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2760 3220 0 0 {name=RDEGF3 W=1.41 L=12.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 3190 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 2760 3250 0 1 {name=l164 lab=PSFM}
C {devices/lab_pin.sym} 2740 3220 0 0 {name=l165 lab=VSS}
T {RDEGF3: copy unit of RDEG} 2700 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 200 3480 0 0 {name=RDEGNF3 W=1 L=72.5 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 3450 0 1 {name=l166 lab=PSFM}
C {devices/lab_pin.sym} 200 3510 0 1 {name=l167 lab=PSF}
C {devices/lab_pin.sym} 180 3480 0 0 {name=l168 lab=VSS}
T {RDEGNF3: copy unit of RDEGN} 140 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1480 3740 0 0 {name=RDEGF4 W=1.41 L=12.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 3710 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 1480 3770 0 1 {name=l194 lab=PSFM}
C {devices/lab_pin.sym} 1460 3740 0 0 {name=l195 lab=VSS}
T {RDEGF4: copy unit of RDEG} 1420 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 2120 3740 0 0 {name=RDEGNF4 W=1 L=72.5 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 3710 0 1 {name=l196 lab=PSFM}
C {devices/lab_pin.sym} 2120 3770 0 1 {name=l197 lab=PSF}
C {devices/lab_pin.sym} 2100 3740 0 0 {name=l198 lab=VSS}
T {RDEGNF4: copy unit of RDEGN} 2060 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 4260 0 0 {name=RDEGF5 W=1.41 L=12.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 4230 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 200 4290 0 1 {name=l224 lab=PSFM}
C {devices/lab_pin.sym} 180 4260 0 0 {name=l225 lab=VSS}
T {RDEGF5: copy unit of RDEG} 140 4310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 840 4260 0 0 {name=RDEGNF5 W=1 L=72.5 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 4230 0 1 {name=l226 lab=PSFM}
C {devices/lab_pin.sym} 840 4290 0 1 {name=l227 lab=PSF}
C {devices/lab_pin.sym} 820 4260 0 0 {name=l228 lab=VSS}
T {RDEGNF5: copy unit of RDEGN} 780 4310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2120 4520 0 0 {name=RDEGF6 W=1.41 L=12.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 4490 0 1 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 2120 4550 0 1 {name=l254 lab=PSFM}
C {devices/lab_pin.sym} 2100 4520 0 0 {name=l255 lab=VSS}
T {RDEGF6: copy unit of RDEG} 2060 4570 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 2760 4520 0 0 {name=RDEGNF6 W=1 L=72.5 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 4490 0 1 {name=l256 lab=PSFM}
C {devices/lab_pin.sym} 2760 4550 0 1 {name=l257 lab=PSF}
C {devices/lab_pin.sym} 2740 4520 0 0 {name=l258 lab=VSS}
T {RDEGNF6: copy unit of RDEGN} 2700 4570 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 840 5040 0 0 {name=RDEGF7 W=1.41 L=12.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 5010 0 1 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 840 5070 0 1 {name=l284 lab=PSFM}
C {devices/lab_pin.sym} 820 5040 0 0 {name=l285 lab=VSS}
T {RDEGF7: copy unit of RDEG} 780 5090 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 1480 5040 0 0 {name=RDEGNF7 W=1 L=72.5 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 5010 0 1 {name=l286 lab=PSFM}
C {devices/lab_pin.sym} 1480 5070 0 1 {name=l287 lab=PSF}
C {devices/lab_pin.sym} 1460 5040 0 0 {name=l288 lab=VSS}
T {RDEGNF7: copy unit of RDEGN} 1420 5090 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2760 5300 0 0 {name=RDEGF8 W=1.41 L=12.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 5270 0 1 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 2760 5330 0 1 {name=l314 lab=PSFM}
C {devices/lab_pin.sym} 2740 5300 0 0 {name=l315 lab=VSS}
T {RDEGF8: copy unit of RDEG} 2700 5350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 200 5560 0 0 {name=RDEGNF8 W=1 L=72.5 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 5530 0 1 {name=l316 lab=PSFM}
C {devices/lab_pin.sym} 200 5590 0 1 {name=l317 lab=PSF}
C {devices/lab_pin.sym} 180 5560 0 0 {name=l318 lab=VSS}
T {RDEGNF8: copy unit of RDEGN} 140 5610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 5560 0 0 {name=MPCO W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 5530 0 1 {name=l331 lab=PCF}
C {devices/lab_pin.sym} 2740 5560 0 0 {name=l332 lab=FAST}
C {devices/lab_pin.sym} 2780 5590 0 1 {name=l333 lab=VDD}
C {devices/lab_pin.sym} 2780 5560 0 1 {name=l334 lab=VDD}
T {copy off while FAST is low: it runs from the request to FAST's end, feeding the slices' outputs on NCF} 2700 5610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5820 0 0 {name=MNCO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 5790 0 1 {name=l335 lab=NCF}
C {devices/lab_pin.sym} 180 5820 0 0 {name=l336 lab=FAST_B}
C {devices/lab_pin.sym} 220 5850 0 1 {name=l337 lab=VSS}
C {devices/lab_pin.sym} 220 5820 0 1 {name=l338 lab=VSS}
T {NCF to VSS while FAST is low} 140 5870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5820 0 0 {name=MSUF W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 5790 0 1 {name=l339 lab=PCF}
C {devices/lab_pin.sym} 820 5820 0 0 {name=l340 lab=SUGF}
C {devices/lab_pin.sym} 860 5850 0 1 {name=l341 lab=VSS}
C {devices/lab_pin.sym} 860 5820 0 1 {name=l342 lab=VSS}
T {MSUF: copy start-up injector} 780 5870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 5820 0 0 {name=MSSF W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 5790 0 1 {name=l343 lab=SUGF}
C {devices/lab_pin.sym} 1460 5820 0 0 {name=l344 lab=NCF}
C {devices/lab_pin.sym} 1500 5850 0 1 {name=l345 lab=VSS}
C {devices/lab_pin.sym} 1500 5820 0 1 {name=l346 lab=VSS}
T {MSSF: senses the running copy} 1420 5870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 5820 0 0 {name=MSPF W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 5790 0 1 {name=l347 lab=SUGF}
C {devices/lab_pin.sym} 2100 5820 0 0 {name=l348 lab=FAST_B}
C {devices/lab_pin.sym} 2140 5850 0 1 {name=l349 lab=VDD}
C {devices/lab_pin.sym} 2140 5820 0 1 {name=l350 lab=VDD}
T {weak pull-up of SUGF while FAST} 2060 5870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 5820 0 0 {name=MSDF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 5790 0 1 {name=l351 lab=SUGF}
C {devices/lab_pin.sym} 2740 5820 0 0 {name=l352 lab=FAST_B}
C {devices/lab_pin.sym} 2780 5850 0 1 {name=l353 lab=VSS}
C {devices/lab_pin.sym} 2780 5820 0 1 {name=l354 lab=VSS}
T {SUGF to VSS while FAST is low} 2700 5870 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 6080 0 0 {name=CSUF model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 6050 0 1 {name=l355 lab=SUGF}
C {devices/lab_pin.sym} 200 6110 0 1 {name=l356 lab=FAST}
T {130 fF: FAST rising kicks the copy on} 140 6130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 6080 0 0 {name=MNCF W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 6050 0 1 {name=l357 lab=NCF}
C {devices/lab_pin.sym} 820 6080 0 0 {name=l358 lab=FASTC}
C {devices/lab_pin.sym} 860 6110 0 1 {name=l359 lab=NCORE}
C {devices/lab_pin.sym} 860 6080 0 1 {name=l360 lab=VSS}
T {joins the copy's gate line to NCORE while FASTC: nine cores charge NCORE, CNF and the outputs' gates; lvt for a low on-resistance at 0.7 V. FASTC ends at edge 4, once NCORE is up: from there NCORE carries only the core, CNF and the IB outputs and settles on MN1 by itself (about 30 ns a time constant, against 100 ns with the slices' outputs on it), while the copy runs on alone to FAST's end with the slices' outputs on its own line NCF (the copy sits up to 7 mV off the core under mismatch: wake record, ss cold)} 780 6130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 6080 0 0 {name=MNCFD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 6050 0 1 {name=l361 lab=NCORE}
C {devices/lab_pin.sym} 1460 6080 0 0 {name=l362 lab=FASTC_B}
C {devices/lab_pin.sym} 1500 6110 0 1 {name=l363 lab=NCORE}
C {devices/lab_pin.sym} 1500 6080 0 1 {name=l364 lab=VSS}
T {dummy on FASTC_B: takes back MNCF's channel charge} 1420 6130 0 0 0.15 0.15 {}
T {Fast outputs on NCF, the copy's own line: the cells' slice currents from the request to FAST's end.} 0 6440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 6560 0 0 {name=MIBF1 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 6530 0 1 {name=l380 lab=IBF1}
C {devices/lab_pin.sym} 2740 6560 0 0 {name=l381 lab=NCF}
C {devices/lab_pin.sym} 2780 6590 0 1 {name=l382 lab=VSS}
C {devices/lab_pin.sym} 2780 6560 0 1 {name=l383 lab=VSS}
T {MIBF1: IBF1: 8 units of MN1 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST, from the copy's line NCF} 2700 6610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 6820 0 0 {name=MIBF2 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 6790 0 1 {name=l384 lab=IBF2}
C {devices/lab_pin.sym} 180 6820 0 0 {name=l385 lab=NCF}
C {devices/lab_pin.sym} 220 6850 0 1 {name=l386 lab=VSS}
C {devices/lab_pin.sym} 220 6820 0 1 {name=l387 lab=VSS}
T {MIBF2: IBF2: 8 units of MIB2 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 140 6870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 6820 0 0 {name=MIBF3 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 6790 0 1 {name=l388 lab=IBF3}
C {devices/lab_pin.sym} 820 6820 0 0 {name=l389 lab=NCF}
C {devices/lab_pin.sym} 860 6850 0 1 {name=l390 lab=VSS}
C {devices/lab_pin.sym} 860 6820 0 1 {name=l391 lab=VSS}
T {MIBF3: IBF3: 8 units of MIB3 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 780 6870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 6820 0 0 {name=MIBF4 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 6790 0 1 {name=l392 lab=IBF4}
C {devices/lab_pin.sym} 1460 6820 0 0 {name=l393 lab=NCF}
C {devices/lab_pin.sym} 1500 6850 0 1 {name=l394 lab=VSS}
C {devices/lab_pin.sym} 1500 6820 0 1 {name=l395 lab=VSS}
T {MIBF4: IBF4: 8 units of MIB4 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 1420 6870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 6820 0 0 {name=MIBF5 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 6790 0 1 {name=l396 lab=IBF5}
C {devices/lab_pin.sym} 2100 6820 0 0 {name=l397 lab=NCF}
C {devices/lab_pin.sym} 2140 6850 0 1 {name=l398 lab=VSS}
C {devices/lab_pin.sym} 2140 6820 0 1 {name=l399 lab=VSS}
T {MIBF5: IBF5: 8 units of MIB5 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 2060 6870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 6820 0 0 {name=MIBF6 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 6790 0 1 {name=l400 lab=IBF6}
C {devices/lab_pin.sym} 2740 6820 0 0 {name=l401 lab=NCF}
C {devices/lab_pin.sym} 2780 6850 0 1 {name=l402 lab=VSS}
C {devices/lab_pin.sym} 2780 6820 0 1 {name=l403 lab=VSS}
T {MIBF6: IBF6: 8 units of MIB6 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 2700 6870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 7080 0 0 {name=MIBF7 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 7050 0 1 {name=l404 lab=IBF7}
C {devices/lab_pin.sym} 180 7080 0 0 {name=l405 lab=NCF}
C {devices/lab_pin.sym} 220 7110 0 1 {name=l406 lab=VSS}
C {devices/lab_pin.sym} 220 7080 0 1 {name=l407 lab=VSS}
T {MIBF7: IBF7: 8 units of MIB7 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 140 7130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 7080 0 0 {name=MIBF8 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 7050 0 1 {name=l408 lab=IBF8}
C {devices/lab_pin.sym} 820 7080 0 0 {name=l409 lab=NCF}
C {devices/lab_pin.sym} 860 7110 0 1 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 860 7080 0 1 {name=l411 lab=VSS}
T {MIBF8: IBF8: 8 units of MIB8 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 780 7130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 7080 0 0 {name=MIBY1 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 7050 0 1 {name=l412 lab=IBY1}
C {devices/lab_pin.sym} 1460 7080 0 0 {name=l413 lab=NCF}
C {devices/lab_pin.sym} 1500 7110 0 1 {name=l414 lab=VSS}
C {devices/lab_pin.sym} 1500 7080 0 1 {name=l415 lab=VSS}
T {MIBY1: IBY1: 10 units of MN1 into cell 1's NBIAS slices' gate line, about 80 uA while FAST, from the copy's line NCF} 1420 7130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 7080 0 0 {name=MIBY2 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 7050 0 1 {name=l416 lab=IBY2}
C {devices/lab_pin.sym} 2100 7080 0 0 {name=l417 lab=NCF}
C {devices/lab_pin.sym} 2140 7110 0 1 {name=l418 lab=VSS}
C {devices/lab_pin.sym} 2140 7080 0 1 {name=l419 lab=VSS}
T {MIBY2: IBY2: 10 units of MIB2 into cell 2's NBIAS slices' gate line, about 80 uA while FAST} 2060 7130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 7080 0 0 {name=MIBY3 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 7050 0 1 {name=l420 lab=IBY3}
C {devices/lab_pin.sym} 2740 7080 0 0 {name=l421 lab=NCF}
C {devices/lab_pin.sym} 2780 7110 0 1 {name=l422 lab=VSS}
C {devices/lab_pin.sym} 2780 7080 0 1 {name=l423 lab=VSS}
T {MIBY3: IBY3: 10 units of MIB3 into cell 3's NBIAS slices' gate line, about 80 uA while FAST} 2700 7130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 7340 0 0 {name=MIBY4 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 7310 0 1 {name=l424 lab=IBY4}
C {devices/lab_pin.sym} 180 7340 0 0 {name=l425 lab=NCF}
C {devices/lab_pin.sym} 220 7370 0 1 {name=l426 lab=VSS}
C {devices/lab_pin.sym} 220 7340 0 1 {name=l427 lab=VSS}
T {MIBY4: IBY4: 10 units of MIB4 into cell 4's NBIAS slices' gate line, about 80 uA while FAST} 140 7390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 7340 0 0 {name=MIBY5 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 7310 0 1 {name=l428 lab=IBY5}
C {devices/lab_pin.sym} 820 7340 0 0 {name=l429 lab=NCF}
C {devices/lab_pin.sym} 860 7370 0 1 {name=l430 lab=VSS}
C {devices/lab_pin.sym} 860 7340 0 1 {name=l431 lab=VSS}
T {MIBY5: IBY5: 10 units of MIB5 into cell 5's NBIAS slices' gate line, about 80 uA while FAST} 780 7390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 7340 0 0 {name=MIBY6 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 7310 0 1 {name=l432 lab=IBY6}
C {devices/lab_pin.sym} 1460 7340 0 0 {name=l433 lab=NCF}
C {devices/lab_pin.sym} 1500 7370 0 1 {name=l434 lab=VSS}
C {devices/lab_pin.sym} 1500 7340 0 1 {name=l435 lab=VSS}
T {MIBY6: IBY6: 10 units of MIB6 into cell 6's NBIAS slices' gate line, about 80 uA while FAST} 1420 7390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 7340 0 0 {name=MIBY7 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 7310 0 1 {name=l436 lab=IBY7}
C {devices/lab_pin.sym} 2100 7340 0 0 {name=l437 lab=NCF}
C {devices/lab_pin.sym} 2140 7370 0 1 {name=l438 lab=VSS}
C {devices/lab_pin.sym} 2140 7340 0 1 {name=l439 lab=VSS}
T {MIBY7: IBY7: 10 units of MIB7 into cell 7's NBIAS slices' gate line, about 80 uA while FAST} 2060 7390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 7340 0 0 {name=MIBY8 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 7310 0 1 {name=l440 lab=IBY8}
C {devices/lab_pin.sym} 2740 7340 0 0 {name=l441 lab=NCF}
C {devices/lab_pin.sym} 2780 7370 0 1 {name=l442 lab=VSS}
C {devices/lab_pin.sym} 2780 7340 0 1 {name=l443 lab=VSS}
T {MIBY8: IBY8: 10 units of MIB8 into cell 8's NBIAS slices' gate line, about 80 uA while FAST} 2700 7390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 7600 0 0 {name=MP2H W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 7570 0 1 {name=l901 lab=P2D}
C {devices/lab_pin.sym} 180 7600 0 0 {name=l902 lab=SLEEP}
C {devices/lab_pin.sym} 220 7630 0 1 {name=l903 lab=VSS}
C {devices/lab_pin.sym} 220 7600 0 1 {name=l904 lab=VSS}
T {MP2H: P2D to VSS asleep: with MP2 off it floated at a level set by the sleep's length (plan review W7); minimum size, off awake} 140 7650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 7600 0 0 {name=MP2FH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 7570 0 1 {name=l905 lab=P2DF}
C {devices/lab_pin.sym} 820 7600 0 0 {name=l906 lab=FAST_B}
C {devices/lab_pin.sym} 860 7630 0 1 {name=l907 lab=VSS}
C {devices/lab_pin.sym} 860 7600 0 1 {name=l908 lab=VSS}
T {MP2FH: P2DF to VSS while the copy is off (asleep and after FAST): a fixed start for each wake (W7); minimum size} 780 7650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 7900 0 0 {name=MN2H W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 7870 0 1 {name=l909 lab=N2D}
C {devices/lab_pin.sym} 180 7900 0 0 {name=l910 lab=SLEEP}
C {devices/lab_pin.sym} 220 7930 0 1 {name=l911 lab=VSS}
C {devices/lab_pin.sym} 220 7900 0 1 {name=l912 lab=VSS}
T {MN2H: N2D to VSS asleep: with NCORE pulled down MN2C's gate coupled it 178 mV under VSS (junctions bench, ss cold); minimum size, off awake} 140 7950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 7900 0 0 {name=MN2FH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 7870 0 1 {name=l913 lab=N2DF}
C {devices/lab_pin.sym} 820 7900 0 0 {name=l914 lab=FAST_B}
C {devices/lab_pin.sym} 860 7930 0 1 {name=l915 lab=VSS}
C {devices/lab_pin.sym} 860 7900 0 1 {name=l916 lab=VSS}
T {MN2FH: N2DF to VSS while the copy is off, as MN2H (171 mV under VSS 60 ns into a sleep, ss cold); minimum size} 780 7950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 7900 0 0 {name=MSDW W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 7870 0 1 {name=l917 lab=SUG}
C {devices/lab_pin.sym} 1460 7900 0 0 {name=l918 lab=SLEEP}
C {devices/lab_pin.sym} 1500 7930 0 1 {name=l919 lab=VSS}
C {devices/lab_pin.sym} 1500 7900 0 1 {name=l920 lab=VSS}
T {MSDW (W=4 L=0.15): beside MSD: SLEEP rises a gate ahead of SLEEP_B's fall, so it takes CSU's kick as it comes; MSD alone left SUG 505-673 mV under VSS (R120); about 10x MSD's current} 1420 7950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 7900 0 0 {name=MSCF W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 7870 0 1 {name=l921 lab=SUGF}
C {devices/lab_pin.sym} 2100 7900 0 0 {name=l922 lab=NCF}
C {devices/lab_pin.sym} 2140 7930 0 1 {name=l923 lab=VSS}
C {devices/lab_pin.sym} 2140 7900 0 1 {name=l924 lab=VSS}
T {MSCF (W=8 L=0.15, gate NCF): SUGF's clamp at FAST's end: FAST falls a gate ahead of FAST_B, so MSDF comes late, while NCF is still up and this device conducts as CSUF kicks SUGF under VSS (467-567 mV before, R120); with the copy running it only adds to MSSF's pull-down} 2060 7950 0 0 0.15 0.15 {}
