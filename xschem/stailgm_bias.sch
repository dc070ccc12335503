v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_bias: the shared bias block of stailgm, one a column. A PMOS-degenerated beta multiplier (K = 4) on VDD
with start-up, its NMOS gate line NCORE filtered by a MIM capacitor, and eight matched current outputs IB1-8 (one
NMOS each, off asleep), one a cell: each cell makes its own PBIAS and NBIAS from its IB. The fast path while FAST: an
eight-unit copy of the core joined to NCORE, and the fast outputs on FGN (NCORE's copy while FAST): IBF1-8 (8 units
of IB) into each cell's PBIAS slices and IBY1-8 (10 units) into its NBIAS slices' gate line; they fade after FAST.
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
T {Core, on VDD: PMOS-degenerated beta multiplier, K = 4. Its current does not see the cells' header drops.} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MP1 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l1 lab=PCORE}
C {devices/lab_pin.sym} 180 220 0 0 {name=l2 lab=PCORE}
C {devices/lab_pin.sym} 220 250 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 220 0 1 {name=l4 lab=VDD}
T {MP1: core diode; 10 um finger, L = 1; 8 uA at tt} 140 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MP2 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 1 {name=l5 lab=NCORE}
C {devices/lab_pin.sym} 820 220 0 0 {name=l6 lab=PCORE}
C {devices/lab_pin.sym} 860 250 0 1 {name=l7 lab=PSRC}
C {devices/lab_pin.sym} 860 220 0 1 {name=l8 lab=PSRC}
T {MP2: K = 4 x MP1; well at its source, so K is pure W} 780 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1480 220 0 0 {name=RDEG W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l10 lab=PSRCM}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l11 lab=VSS}
T {RDEG: 3.2 kOhm poly (+4.6% 0..85 C), a quarter of the degeneration} 1420 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 2120 220 0 0 {name=RDEGN W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l12 lab=PSRCM}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l13 lab=PSRC}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l14 lab=VSS}
T {RDEGN: 9.5 kOhm n+ diffusion (+12.8% 0..85 C): series R rises ~11%, I ~ 1/(mu_p R^2) rises ~17% not 25%} 2060 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 220 0 0 {name=MN1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 190 0 1 {name=l15 lab=NCORE}
C {devices/lab_pin.sym} 2740 220 0 0 {name=l16 lab=NCORE}
C {devices/lab_pin.sym} 2780 250 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 2780 220 0 1 {name=l18 lab=VSS}
T {MN1: plain NMOS mirror, 2 uA/um, Vdsat 0.12 V; the unit of every output} 2700 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MN2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l19 lab=PCORE}
C {devices/lab_pin.sym} 180 480 0 0 {name=l20 lab=NCORE}
C {devices/lab_pin.sym} 220 510 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 220 480 0 1 {name=l22 lab=VSS}
T {MN2: mirror of MN1; drain at PCORE, near the outputs' drain level (PBIAS)} 140 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 480 0 0 {name=CNF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 450 0 1 {name=l23 lab=NCORE}
C {devices/lab_pin.sym} 840 510 0 1 {name=l24 lab=VSS}
T {CNF: 1 pF on NCORE: filters the core's noise for every output; charged by the fast copy while FAST} 780 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 480 0 0 {name=MNCS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l25 lab=NCORE}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l26 lab=SLEEP}
C {devices/lab_pin.sym} 1500 510 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1500 480 0 1 {name=l28 lab=VSS}
T {MNCS: core and every output off asleep} 1420 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 480 0 0 {name=MPCS W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 450 0 1 {name=l29 lab=PCORE}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l30 lab=SLEEP_B}
C {devices/lab_pin.sym} 2140 510 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l32 lab=VDD}
T {MPCS: core off asleep; L = 0.35: 2 pA/um off at ff 85 C (L = 0.15 leaks 10 nA/um)} 2060 530 0 0 0.15 0.15 {}
T {Start-up: MSU is the one injector.} 0 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MSU W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l33 lab=PCORE}
C {devices/lab_pin.sym} 180 960 0 0 {name=l34 lab=SUG}
C {devices/lab_pin.sym} 220 990 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 960 0 1 {name=l36 lab=VSS}
T {MSU: start-up injector: pulls PCORE down while SUG is high; < 1e-11 A once started} 140 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=MSS W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 930 0 1 {name=l37 lab=SUG}
C {devices/lab_pin.sym} 820 960 0 0 {name=l38 lab=NCORE}
C {devices/lab_pin.sym} 860 990 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 860 960 0 1 {name=l40 lab=VSS}
T {MSS: senses NCORE: a running core holds SUG at ~8 mV} 780 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 960 0 0 {name=MSP W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l41 lab=SUG}
C {devices/lab_pin.sym} 1460 960 0 0 {name=l42 lab=SLEEP}
C {devices/lab_pin.sym} 1500 990 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1500 960 0 1 {name=l44 lab=VDD}
T {MSP: weak pull-up of SUG, 0.3..0.85 uA; off asleep} 1420 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 960 0 0 {name=MSD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 930 0 1 {name=l45 lab=SUG}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l46 lab=SLEEP}
C {devices/lab_pin.sym} 2140 990 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2140 960 0 1 {name=l48 lab=VSS}
T {MSD: SUG to VSS asleep} 2060 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 960 0 0 {name=CSU model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 930 0 1 {name=l49 lab=SUG}
C {devices/lab_pin.sym} 2760 990 0 1 {name=l50 lab=SLEEP_B}
T {CSU: 130 fF: SLEEP_B rising at a wake kicks SUG up, core running in 30..60 ns} 2700 1010 0 0 0.15 0.15 {}
T {Outputs: one unit of MN1 a cell on NCORE (sigma about 2.6% an output, the reviewed target 3%); each a separate device.} 0 1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1440 0 0 {name=MIB1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1410 0 1 {name=l51 lab=IB1}
C {devices/lab_pin.sym} 180 1440 0 0 {name=l52 lab=NCORE}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 220 1440 0 1 {name=l54 lab=VSS}
T {MIB1: IB1: MN1's copy into cell 1's PBIAS diode, about 8 uA; drain at PBIAS level like MN2's} 140 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1440 0 0 {name=MIB2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1410 0 1 {name=l55 lab=IB2}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l56 lab=NCORE}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l58 lab=VSS}
T {MIB2: IB2: MN1's copy into cell 2's PBIAS diode, about 8 uA; drain at PBIAS level like MN2's} 780 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1440 0 0 {name=MIB3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1410 0 1 {name=l59 lab=IB3}
C {devices/lab_pin.sym} 1460 1440 0 0 {name=l60 lab=NCORE}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1500 1440 0 1 {name=l62 lab=VSS}
T {MIB3: IB3: MN1's copy into cell 3's PBIAS diode, about 8 uA; drain at PBIAS level like MN2's} 1420 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1440 0 0 {name=MIB4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1410 0 1 {name=l63 lab=IB4}
C {devices/lab_pin.sym} 2100 1440 0 0 {name=l64 lab=NCORE}
C {devices/lab_pin.sym} 2140 1470 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2140 1440 0 1 {name=l66 lab=VSS}
T {MIB4: IB4: MN1's copy into cell 4's PBIAS diode, about 8 uA; drain at PBIAS level like MN2's} 2060 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1440 0 0 {name=MIB5 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1410 0 1 {name=l67 lab=IB5}
C {devices/lab_pin.sym} 2740 1440 0 0 {name=l68 lab=NCORE}
C {devices/lab_pin.sym} 2780 1470 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2780 1440 0 1 {name=l70 lab=VSS}
T {MIB5: IB5: MN1's copy into cell 5's PBIAS diode, about 8 uA; drain at PBIAS level like MN2's} 2700 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=MIB6 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l71 lab=IB6}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l72 lab=NCORE}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l74 lab=VSS}
T {MIB6: IB6: MN1's copy into cell 6's PBIAS diode, about 8 uA; drain at PBIAS level like MN2's} 140 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1700 0 0 {name=MIB7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1670 0 1 {name=l75 lab=IB7}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l76 lab=NCORE}
C {devices/lab_pin.sym} 860 1730 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 860 1700 0 1 {name=l78 lab=VSS}
T {MIB7: IB7: MN1's copy into cell 7's PBIAS diode, about 8 uA; drain at PBIAS level like MN2's} 780 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1700 0 0 {name=MIB8 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1670 0 1 {name=l79 lab=IB8}
C {devices/lab_pin.sym} 1460 1700 0 0 {name=l80 lab=NCORE}
C {devices/lab_pin.sym} 1500 1730 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1500 1700 0 1 {name=l82 lab=VSS}
T {MIB8: IB8: MN1's copy into cell 8's PBIAS diode, about 8 uA; drain at PBIAS level like MN2's} 1420 1750 0 0 0.15 0.15 {}
T {Fast copy of the core, on VDD, on only while FAST and joined to NCORE: 8 units, each instance as the core device.} 0 2060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2180 0 0 {name=MP1F1 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2150 0 1 {name=l83 lab=PCF}
C {devices/lab_pin.sym} 180 2180 0 0 {name=l84 lab=PCF}
C {devices/lab_pin.sym} 220 2210 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 220 2180 0 1 {name=l86 lab=VDD}
T {MP1F1: copy unit of MP1} 140 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2180 0 0 {name=MP2F1 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l87 lab=NCF}
C {devices/lab_pin.sym} 820 2180 0 0 {name=l88 lab=PCF}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l89 lab=PSF}
C {devices/lab_pin.sym} 860 2180 0 1 {name=l90 lab=PSF}
T {MP2F1: copy unit of MP2} 780 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1480 2180 0 0 {name=RDEGF1 W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 2150 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1480 2210 0 1 {name=l92 lab=PSFM}
C {devices/lab_pin.sym} 1460 2180 0 0 {name=l93 lab=VSS}
T {RDEGF1: copy unit of RDEG} 1420 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 2120 2180 0 0 {name=RDEGNF1 W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 2150 0 1 {name=l94 lab=PSFM}
C {devices/lab_pin.sym} 2120 2210 0 1 {name=l95 lab=PSF}
C {devices/lab_pin.sym} 2100 2180 0 0 {name=l96 lab=VSS}
T {RDEGNF1: copy unit of RDEGN} 2060 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2180 0 0 {name=MN1F1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2150 0 1 {name=l97 lab=NCF}
C {devices/lab_pin.sym} 2740 2180 0 0 {name=l98 lab=NCF}
C {devices/lab_pin.sym} 2780 2210 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2780 2180 0 1 {name=l100 lab=VSS}
T {MN1F1: copy unit of MN1} 2700 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2440 0 0 {name=MN2F1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2410 0 1 {name=l101 lab=PCF}
C {devices/lab_pin.sym} 180 2440 0 0 {name=l102 lab=NCF}
C {devices/lab_pin.sym} 220 2470 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 220 2440 0 1 {name=l104 lab=VSS}
T {MN2F1: copy unit of MN2} 140 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2440 0 0 {name=MP1F2 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2410 0 1 {name=l105 lab=PCF}
C {devices/lab_pin.sym} 820 2440 0 0 {name=l106 lab=PCF}
C {devices/lab_pin.sym} 860 2470 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 860 2440 0 1 {name=l108 lab=VDD}
T {MP1F2: copy unit of MP1} 780 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2440 0 0 {name=MP2F2 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2410 0 1 {name=l109 lab=NCF}
C {devices/lab_pin.sym} 1460 2440 0 0 {name=l110 lab=PCF}
C {devices/lab_pin.sym} 1500 2470 0 1 {name=l111 lab=PSF}
C {devices/lab_pin.sym} 1500 2440 0 1 {name=l112 lab=PSF}
T {MP2F2: copy unit of MP2} 1420 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2120 2440 0 0 {name=RDEGF2 W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 2410 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 2120 2470 0 1 {name=l114 lab=PSFM}
C {devices/lab_pin.sym} 2100 2440 0 0 {name=l115 lab=VSS}
T {RDEGF2: copy unit of RDEG} 2060 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 2760 2440 0 0 {name=RDEGNF2 W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 2410 0 1 {name=l116 lab=PSFM}
C {devices/lab_pin.sym} 2760 2470 0 1 {name=l117 lab=PSF}
C {devices/lab_pin.sym} 2740 2440 0 0 {name=l118 lab=VSS}
T {RDEGNF2: copy unit of RDEGN} 2700 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2700 0 0 {name=MN1F2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l119 lab=NCF}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l120 lab=NCF}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l122 lab=VSS}
T {MN1F2: copy unit of MN1} 140 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2700 0 0 {name=MN2F2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2670 0 1 {name=l123 lab=PCF}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l124 lab=NCF}
C {devices/lab_pin.sym} 860 2730 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 860 2700 0 1 {name=l126 lab=VSS}
T {MN2F2: copy unit of MN2} 780 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2700 0 0 {name=MP1F3 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2670 0 1 {name=l127 lab=PCF}
C {devices/lab_pin.sym} 1460 2700 0 0 {name=l128 lab=PCF}
C {devices/lab_pin.sym} 1500 2730 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1500 2700 0 1 {name=l130 lab=VDD}
T {MP1F3: copy unit of MP1} 1420 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2700 0 0 {name=MP2F3 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2670 0 1 {name=l131 lab=NCF}
C {devices/lab_pin.sym} 2100 2700 0 0 {name=l132 lab=PCF}
C {devices/lab_pin.sym} 2140 2730 0 1 {name=l133 lab=PSF}
C {devices/lab_pin.sym} 2140 2700 0 1 {name=l134 lab=PSF}
T {MP2F3: copy unit of MP2} 2060 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2760 2700 0 0 {name=RDEGF3 W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 2670 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 2760 2730 0 1 {name=l136 lab=PSFM}
C {devices/lab_pin.sym} 2740 2700 0 0 {name=l137 lab=VSS}
T {RDEGF3: copy unit of RDEG} 2700 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 200 2960 0 0 {name=RDEGNF3 W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2930 0 1 {name=l138 lab=PSFM}
C {devices/lab_pin.sym} 200 2990 0 1 {name=l139 lab=PSF}
C {devices/lab_pin.sym} 180 2960 0 0 {name=l140 lab=VSS}
T {RDEGNF3: copy unit of RDEGN} 140 3010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2960 0 0 {name=MN1F3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2930 0 1 {name=l141 lab=NCF}
C {devices/lab_pin.sym} 820 2960 0 0 {name=l142 lab=NCF}
C {devices/lab_pin.sym} 860 2990 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 860 2960 0 1 {name=l144 lab=VSS}
T {MN1F3: copy unit of MN1} 780 3010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2960 0 0 {name=MN2F3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2930 0 1 {name=l145 lab=PCF}
C {devices/lab_pin.sym} 1460 2960 0 0 {name=l146 lab=NCF}
C {devices/lab_pin.sym} 1500 2990 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1500 2960 0 1 {name=l148 lab=VSS}
T {MN2F3: copy unit of MN2} 1420 3010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2960 0 0 {name=MP1F4 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2930 0 1 {name=l149 lab=PCF}
C {devices/lab_pin.sym} 2100 2960 0 0 {name=l150 lab=PCF}
C {devices/lab_pin.sym} 2140 2990 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 2140 2960 0 1 {name=l152 lab=VDD}
T {MP1F4: copy unit of MP1} 2060 3010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 2960 0 0 {name=MP2F4 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2930 0 1 {name=l153 lab=NCF}
C {devices/lab_pin.sym} 2740 2960 0 0 {name=l154 lab=PCF}
C {devices/lab_pin.sym} 2780 2990 0 1 {name=l155 lab=PSF}
C {devices/lab_pin.sym} 2780 2960 0 1 {name=l156 lab=PSF}
T {MP2F4: copy unit of MP2} 2700 3010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 3220 0 0 {name=RDEGF4 W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 3190 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 200 3250 0 1 {name=l158 lab=PSFM}
C {devices/lab_pin.sym} 180 3220 0 0 {name=l159 lab=VSS}
T {RDEGF4: copy unit of RDEG} 140 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 840 3220 0 0 {name=RDEGNF4 W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 3190 0 1 {name=l160 lab=PSFM}
C {devices/lab_pin.sym} 840 3250 0 1 {name=l161 lab=PSF}
C {devices/lab_pin.sym} 820 3220 0 0 {name=l162 lab=VSS}
T {RDEGNF4: copy unit of RDEGN} 780 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 3220 0 0 {name=MN1F4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3190 0 1 {name=l163 lab=NCF}
C {devices/lab_pin.sym} 1460 3220 0 0 {name=l164 lab=NCF}
C {devices/lab_pin.sym} 1500 3250 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 1500 3220 0 1 {name=l166 lab=VSS}
T {MN1F4: copy unit of MN1} 1420 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 3220 0 0 {name=MN2F4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 3190 0 1 {name=l167 lab=PCF}
C {devices/lab_pin.sym} 2100 3220 0 0 {name=l168 lab=NCF}
C {devices/lab_pin.sym} 2140 3250 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 2140 3220 0 1 {name=l170 lab=VSS}
T {MN2F4: copy unit of MN2} 2060 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 3220 0 0 {name=MP1F5 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 3190 0 1 {name=l171 lab=PCF}
C {devices/lab_pin.sym} 2740 3220 0 0 {name=l172 lab=PCF}
C {devices/lab_pin.sym} 2780 3250 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 2780 3220 0 1 {name=l174 lab=VDD}
T {MP1F5: copy unit of MP1} 2700 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3480 0 0 {name=MP2F5 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3450 0 1 {name=l175 lab=NCF}
C {devices/lab_pin.sym} 180 3480 0 0 {name=l176 lab=PCF}
C {devices/lab_pin.sym} 220 3510 0 1 {name=l177 lab=PSF}
C {devices/lab_pin.sym} 220 3480 0 1 {name=l178 lab=PSF}
T {MP2F5: copy unit of MP2} 140 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 840 3480 0 0 {name=RDEGF5 W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 3450 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 840 3510 0 1 {name=l180 lab=PSFM}
C {devices/lab_pin.sym} 820 3480 0 0 {name=l181 lab=VSS}
T {RDEGF5: copy unit of RDEG} 780 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 1480 3480 0 0 {name=RDEGNF5 W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 3450 0 1 {name=l182 lab=PSFM}
C {devices/lab_pin.sym} 1480 3510 0 1 {name=l183 lab=PSF}
C {devices/lab_pin.sym} 1460 3480 0 0 {name=l184 lab=VSS}
T {RDEGNF5: copy unit of RDEGN} 1420 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 3480 0 0 {name=MN1F5 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 3450 0 1 {name=l185 lab=NCF}
C {devices/lab_pin.sym} 2100 3480 0 0 {name=l186 lab=NCF}
C {devices/lab_pin.sym} 2140 3510 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2140 3480 0 1 {name=l188 lab=VSS}
T {MN1F5: copy unit of MN1} 2060 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 3480 0 0 {name=MN2F5 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 3450 0 1 {name=l189 lab=PCF}
C {devices/lab_pin.sym} 2740 3480 0 0 {name=l190 lab=NCF}
C {devices/lab_pin.sym} 2780 3510 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2780 3480 0 1 {name=l192 lab=VSS}
T {MN2F5: copy unit of MN2} 2700 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3740 0 0 {name=MP1F6 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3710 0 1 {name=l193 lab=PCF}
C {devices/lab_pin.sym} 180 3740 0 0 {name=l194 lab=PCF}
C {devices/lab_pin.sym} 220 3770 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 220 3740 0 1 {name=l196 lab=VDD}
T {MP1F6: copy unit of MP1} 140 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3740 0 0 {name=MP2F6 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3710 0 1 {name=l197 lab=NCF}
C {devices/lab_pin.sym} 820 3740 0 0 {name=l198 lab=PCF}
C {devices/lab_pin.sym} 860 3770 0 1 {name=l199 lab=PSF}
C {devices/lab_pin.sym} 860 3740 0 1 {name=l200 lab=PSF}
T {MP2F6: copy unit of MP2} 780 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1480 3740 0 0 {name=RDEGF6 W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 3710 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1480 3770 0 1 {name=l202 lab=PSFM}
C {devices/lab_pin.sym} 1460 3740 0 0 {name=l203 lab=VSS}
T {RDEGF6: copy unit of RDEG} 1420 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 2120 3740 0 0 {name=RDEGNF6 W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 3710 0 1 {name=l204 lab=PSFM}
C {devices/lab_pin.sym} 2120 3770 0 1 {name=l205 lab=PSF}
C {devices/lab_pin.sym} 2100 3740 0 0 {name=l206 lab=VSS}
T {RDEGNF6: copy unit of RDEGN} 2060 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 3740 0 0 {name=MN1F6 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 3710 0 1 {name=l207 lab=NCF}
C {devices/lab_pin.sym} 2740 3740 0 0 {name=l208 lab=NCF}
C {devices/lab_pin.sym} 2780 3770 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 2780 3740 0 1 {name=l210 lab=VSS}
T {MN1F6: copy unit of MN1} 2700 3790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4000 0 0 {name=MN2F6 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3970 0 1 {name=l211 lab=PCF}
C {devices/lab_pin.sym} 180 4000 0 0 {name=l212 lab=NCF}
C {devices/lab_pin.sym} 220 4030 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 220 4000 0 1 {name=l214 lab=VSS}
T {MN2F6: copy unit of MN2} 140 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 4000 0 0 {name=MP1F7 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3970 0 1 {name=l215 lab=PCF}
C {devices/lab_pin.sym} 820 4000 0 0 {name=l216 lab=PCF}
C {devices/lab_pin.sym} 860 4030 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 860 4000 0 1 {name=l218 lab=VDD}
T {MP1F7: copy unit of MP1} 780 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 4000 0 0 {name=MP2F7 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3970 0 1 {name=l219 lab=NCF}
C {devices/lab_pin.sym} 1460 4000 0 0 {name=l220 lab=PCF}
C {devices/lab_pin.sym} 1500 4030 0 1 {name=l221 lab=PSF}
C {devices/lab_pin.sym} 1500 4000 0 1 {name=l222 lab=PSF}
T {MP2F7: copy unit of MP2} 1420 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2120 4000 0 0 {name=RDEGF7 W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 3970 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 2120 4030 0 1 {name=l224 lab=PSFM}
C {devices/lab_pin.sym} 2100 4000 0 0 {name=l225 lab=VSS}
T {RDEGF7: copy unit of RDEG} 2060 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 2760 4000 0 0 {name=RDEGNF7 W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 3970 0 1 {name=l226 lab=PSFM}
C {devices/lab_pin.sym} 2760 4030 0 1 {name=l227 lab=PSF}
C {devices/lab_pin.sym} 2740 4000 0 0 {name=l228 lab=VSS}
T {RDEGNF7: copy unit of RDEGN} 2700 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4260 0 0 {name=MN1F7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4230 0 1 {name=l229 lab=NCF}
C {devices/lab_pin.sym} 180 4260 0 0 {name=l230 lab=NCF}
C {devices/lab_pin.sym} 220 4290 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 220 4260 0 1 {name=l232 lab=VSS}
T {MN1F7: copy unit of MN1} 140 4310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4260 0 0 {name=MN2F7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 4230 0 1 {name=l233 lab=PCF}
C {devices/lab_pin.sym} 820 4260 0 0 {name=l234 lab=NCF}
C {devices/lab_pin.sym} 860 4290 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 860 4260 0 1 {name=l236 lab=VSS}
T {MN2F7: copy unit of MN2} 780 4310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 4260 0 0 {name=MP1F8 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 4230 0 1 {name=l237 lab=PCF}
C {devices/lab_pin.sym} 1460 4260 0 0 {name=l238 lab=PCF}
C {devices/lab_pin.sym} 1500 4290 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 1500 4260 0 1 {name=l240 lab=VDD}
T {MP1F8: copy unit of MP1} 1420 4310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 4260 0 0 {name=MP2F8 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 4230 0 1 {name=l241 lab=NCF}
C {devices/lab_pin.sym} 2100 4260 0 0 {name=l242 lab=PCF}
C {devices/lab_pin.sym} 2140 4290 0 1 {name=l243 lab=PSF}
C {devices/lab_pin.sym} 2140 4260 0 1 {name=l244 lab=PSF}
T {MP2F8: copy unit of MP2} 2060 4310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2760 4260 0 0 {name=RDEGF8 W=1.41 L=13.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 4230 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 2760 4290 0 1 {name=l246 lab=PSFM}
C {devices/lab_pin.sym} 2740 4260 0 0 {name=l247 lab=VSS}
T {RDEGF8: copy unit of RDEG} 2700 4310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_nd.sym} 200 4520 0 0 {name=RDEGNF8 W=1 L=78.9 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 4490 0 1 {name=l248 lab=PSFM}
C {devices/lab_pin.sym} 200 4550 0 1 {name=l249 lab=PSF}
C {devices/lab_pin.sym} 180 4520 0 0 {name=l250 lab=VSS}
T {RDEGNF8: copy unit of RDEGN} 140 4570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4520 0 0 {name=MN1F8 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 4490 0 1 {name=l251 lab=NCF}
C {devices/lab_pin.sym} 820 4520 0 0 {name=l252 lab=NCF}
C {devices/lab_pin.sym} 860 4550 0 1 {name=l253 lab=VSS}
C {devices/lab_pin.sym} 860 4520 0 1 {name=l254 lab=VSS}
T {MN1F8: copy unit of MN1} 780 4570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 4520 0 0 {name=MN2F8 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 4490 0 1 {name=l255 lab=PCF}
C {devices/lab_pin.sym} 1460 4520 0 0 {name=l256 lab=NCF}
C {devices/lab_pin.sym} 1500 4550 0 1 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 1500 4520 0 1 {name=l258 lab=VSS}
T {MN2F8: copy unit of MN2} 1420 4570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 4520 0 0 {name=MPCO W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 4490 0 1 {name=l259 lab=PCF}
C {devices/lab_pin.sym} 2100 4520 0 0 {name=l260 lab=FAST}
C {devices/lab_pin.sym} 2140 4550 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 2140 4520 0 1 {name=l262 lab=VDD}
T {MPCO: copy off while FAST is low} 2060 4570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 4520 0 0 {name=MNCO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 4490 0 1 {name=l263 lab=NCF}
C {devices/lab_pin.sym} 2740 4520 0 0 {name=l264 lab=FAST_B}
C {devices/lab_pin.sym} 2780 4550 0 1 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 2780 4520 0 1 {name=l266 lab=VSS}
T {MNCO: copy off while FAST is low} 2700 4570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4780 0 0 {name=MSUF W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4750 0 1 {name=l267 lab=PCF}
C {devices/lab_pin.sym} 180 4780 0 0 {name=l268 lab=SUGF}
C {devices/lab_pin.sym} 220 4810 0 1 {name=l269 lab=VSS}
C {devices/lab_pin.sym} 220 4780 0 1 {name=l270 lab=VSS}
T {MSUF: copy start-up injector} 140 4830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4780 0 0 {name=MSSF W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 4750 0 1 {name=l271 lab=SUGF}
C {devices/lab_pin.sym} 820 4780 0 0 {name=l272 lab=NCF}
C {devices/lab_pin.sym} 860 4810 0 1 {name=l273 lab=VSS}
C {devices/lab_pin.sym} 860 4780 0 1 {name=l274 lab=VSS}
T {MSSF: senses the running copy} 780 4830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 4780 0 0 {name=MSPF W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 4750 0 1 {name=l275 lab=SUGF}
C {devices/lab_pin.sym} 1460 4780 0 0 {name=l276 lab=FAST_B}
C {devices/lab_pin.sym} 1500 4810 0 1 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 1500 4780 0 1 {name=l278 lab=VDD}
T {MSPF: weak pull-up of SUGF while FAST} 1420 4830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 4780 0 0 {name=MSDF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 4750 0 1 {name=l279 lab=SUGF}
C {devices/lab_pin.sym} 2100 4780 0 0 {name=l280 lab=FAST_B}
C {devices/lab_pin.sym} 2140 4810 0 1 {name=l281 lab=VSS}
C {devices/lab_pin.sym} 2140 4780 0 1 {name=l282 lab=VSS}
T {MSDF: SUGF to VSS while FAST is low} 2060 4830 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 4780 0 0 {name=CSUF model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 4750 0 1 {name=l283 lab=SUGF}
C {devices/lab_pin.sym} 2760 4810 0 1 {name=l284 lab=FAST}
T {CSUF: 130 fF: FAST rising kicks the copy on} 2700 4830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 5040 0 0 {name=MNCF W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 5010 0 1 {name=l285 lab=NCF}
C {devices/lab_pin.sym} 180 5040 0 0 {name=l286 lab=FAST}
C {devices/lab_pin.sym} 220 5070 0 1 {name=l287 lab=NCORE}
C {devices/lab_pin.sym} 220 5040 0 1 {name=l288 lab=VSS}
T {MNCF: joins the copy's gate line to NCORE while FAST: nine cores charge NCORE, CNF and the outputs' gates; lvt for a low on-resistance at 0.7 V} 140 5090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 5040 0 0 {name=MNCFD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 5010 0 1 {name=l289 lab=NCORE}
C {devices/lab_pin.sym} 820 5040 0 0 {name=l290 lab=FAST_B}
C {devices/lab_pin.sym} 860 5070 0 1 {name=l291 lab=NCORE}
C {devices/lab_pin.sym} 860 5040 0 1 {name=l292 lab=VSS}
T {MNCFD: dummy on FAST_B: takes back MNCF's channel charge} 780 5090 0 0 0.15 0.15 {}
T {Fast outputs on FGN, NCORE's copy while FAST: the cells' slice currents, fading after FAST so their VDDA steps gently.} 0 5400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5520 0 0 {name=MPGS W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 5490 0 1 {name=l293 lab=NCORE}
C {devices/lab_pin.sym} 180 5520 0 0 {name=l294 lab=FAST}
C {devices/lab_pin.sym} 220 5550 0 1 {name=l295 lab=FGN}
C {devices/lab_pin.sym} 220 5520 0 1 {name=l296 lab=VSS}
T {MPGS: FGN follows NCORE while FAST (W=4: eight cells' fast-output gates, about 580 um2, charged in tens of ns)} 140 5570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5520 0 0 {name=MPGO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 5490 0 1 {name=l297 lab=FGN}
C {devices/lab_pin.sym} 820 5520 0 0 {name=l298 lab=FAST_B}
C {devices/lab_pin.sym} 860 5550 0 1 {name=l299 lab=FGQ}
C {devices/lab_pin.sym} 860 5520 0 1 {name=l300 lab=VSS}
T {MPGO: after FAST, RGO drains FGN} 780 5570 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1480 5520 0 0 {name=RGO W=0.35 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 5490 0 1 {name=l301 lab=VSS}
C {devices/lab_pin.sym} 1480 5550 0 1 {name=l302 lab=FGQ}
C {devices/lab_pin.sym} 1460 5520 0 0 {name=l303 lab=VSS}
T {RGO: 500 kOhm with the fast outputs' gates: their current fades over ~100 ns after FAST} 1420 5570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 5520 0 0 {name=MPGD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 5490 0 1 {name=l304 lab=FGN}
C {devices/lab_pin.sym} 2100 5520 0 0 {name=l305 lab=SLEEP}
C {devices/lab_pin.sym} 2140 5550 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 2140 5520 0 1 {name=l307 lab=VSS}
T {MPGD: FGN to VSS asleep} 2060 5570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 5520 0 0 {name=MIBF1 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 5490 0 1 {name=l308 lab=IBF1}
C {devices/lab_pin.sym} 2740 5520 0 0 {name=l309 lab=FGN}
C {devices/lab_pin.sym} 2780 5550 0 1 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 2780 5520 0 1 {name=l311 lab=VSS}
T {MIBF1: IBF1: 8 units of MIB1 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 2700 5570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5780 0 0 {name=MIBF2 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 5750 0 1 {name=l312 lab=IBF2}
C {devices/lab_pin.sym} 180 5780 0 0 {name=l313 lab=FGN}
C {devices/lab_pin.sym} 220 5810 0 1 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 220 5780 0 1 {name=l315 lab=VSS}
T {MIBF2: IBF2: 8 units of MIB2 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 140 5830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5780 0 0 {name=MIBF3 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 5750 0 1 {name=l316 lab=IBF3}
C {devices/lab_pin.sym} 820 5780 0 0 {name=l317 lab=FGN}
C {devices/lab_pin.sym} 860 5810 0 1 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 860 5780 0 1 {name=l319 lab=VSS}
T {MIBF3: IBF3: 8 units of MIB3 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 780 5830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 5780 0 0 {name=MIBF4 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 5750 0 1 {name=l320 lab=IBF4}
C {devices/lab_pin.sym} 1460 5780 0 0 {name=l321 lab=FGN}
C {devices/lab_pin.sym} 1500 5810 0 1 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 1500 5780 0 1 {name=l323 lab=VSS}
T {MIBF4: IBF4: 8 units of MIB4 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 1420 5830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 5780 0 0 {name=MIBF5 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 5750 0 1 {name=l324 lab=IBF5}
C {devices/lab_pin.sym} 2100 5780 0 0 {name=l325 lab=FGN}
C {devices/lab_pin.sym} 2140 5810 0 1 {name=l326 lab=VSS}
C {devices/lab_pin.sym} 2140 5780 0 1 {name=l327 lab=VSS}
T {MIBF5: IBF5: 8 units of MIB5 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 2060 5830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 5780 0 0 {name=MIBF6 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 5750 0 1 {name=l328 lab=IBF6}
C {devices/lab_pin.sym} 2740 5780 0 0 {name=l329 lab=FGN}
C {devices/lab_pin.sym} 2780 5810 0 1 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 2780 5780 0 1 {name=l331 lab=VSS}
T {MIBF6: IBF6: 8 units of MIB6 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 2700 5830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 6040 0 0 {name=MIBF7 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 6010 0 1 {name=l332 lab=IBF7}
C {devices/lab_pin.sym} 180 6040 0 0 {name=l333 lab=FGN}
C {devices/lab_pin.sym} 220 6070 0 1 {name=l334 lab=VSS}
C {devices/lab_pin.sym} 220 6040 0 1 {name=l335 lab=VSS}
T {MIBF7: IBF7: 8 units of MIB7 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 140 6090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 6040 0 0 {name=MIBF8 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 6010 0 1 {name=l336 lab=IBF8}
C {devices/lab_pin.sym} 820 6040 0 0 {name=l337 lab=FGN}
C {devices/lab_pin.sym} 860 6070 0 1 {name=l338 lab=VSS}
C {devices/lab_pin.sym} 860 6040 0 1 {name=l339 lab=VSS}
T {MIBF8: IBF8: 8 units of MIB8 (mult=8, one draw: a fast current, not a matched one), about 64 uA while FAST} 780 6090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 6040 0 0 {name=MIBY1 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 6010 0 1 {name=l340 lab=IBY1}
C {devices/lab_pin.sym} 1460 6040 0 0 {name=l341 lab=FGN}
C {devices/lab_pin.sym} 1500 6070 0 1 {name=l342 lab=VSS}
C {devices/lab_pin.sym} 1500 6040 0 1 {name=l343 lab=VSS}
T {MIBY1: IBY1: 10 units of MIB1 into cell 1's NBIAS slices' gate line, about 80 uA while FAST} 1420 6090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 6040 0 0 {name=MIBY2 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 6010 0 1 {name=l344 lab=IBY2}
C {devices/lab_pin.sym} 2100 6040 0 0 {name=l345 lab=FGN}
C {devices/lab_pin.sym} 2140 6070 0 1 {name=l346 lab=VSS}
C {devices/lab_pin.sym} 2140 6040 0 1 {name=l347 lab=VSS}
T {MIBY2: IBY2: 10 units of MIB2 into cell 2's NBIAS slices' gate line, about 80 uA while FAST} 2060 6090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 6040 0 0 {name=MIBY3 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 6010 0 1 {name=l348 lab=IBY3}
C {devices/lab_pin.sym} 2740 6040 0 0 {name=l349 lab=FGN}
C {devices/lab_pin.sym} 2780 6070 0 1 {name=l350 lab=VSS}
C {devices/lab_pin.sym} 2780 6040 0 1 {name=l351 lab=VSS}
T {MIBY3: IBY3: 10 units of MIB3 into cell 3's NBIAS slices' gate line, about 80 uA while FAST} 2700 6090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 6300 0 0 {name=MIBY4 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 6270 0 1 {name=l352 lab=IBY4}
C {devices/lab_pin.sym} 180 6300 0 0 {name=l353 lab=FGN}
C {devices/lab_pin.sym} 220 6330 0 1 {name=l354 lab=VSS}
C {devices/lab_pin.sym} 220 6300 0 1 {name=l355 lab=VSS}
T {MIBY4: IBY4: 10 units of MIB4 into cell 4's NBIAS slices' gate line, about 80 uA while FAST} 140 6350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 6300 0 0 {name=MIBY5 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 6270 0 1 {name=l356 lab=IBY5}
C {devices/lab_pin.sym} 820 6300 0 0 {name=l357 lab=FGN}
C {devices/lab_pin.sym} 860 6330 0 1 {name=l358 lab=VSS}
C {devices/lab_pin.sym} 860 6300 0 1 {name=l359 lab=VSS}
T {MIBY5: IBY5: 10 units of MIB5 into cell 5's NBIAS slices' gate line, about 80 uA while FAST} 780 6350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 6300 0 0 {name=MIBY6 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 6270 0 1 {name=l360 lab=IBY6}
C {devices/lab_pin.sym} 1460 6300 0 0 {name=l361 lab=FGN}
C {devices/lab_pin.sym} 1500 6330 0 1 {name=l362 lab=VSS}
C {devices/lab_pin.sym} 1500 6300 0 1 {name=l363 lab=VSS}
T {MIBY6: IBY6: 10 units of MIB6 into cell 6's NBIAS slices' gate line, about 80 uA while FAST} 1420 6350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 6300 0 0 {name=MIBY7 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 6270 0 1 {name=l364 lab=IBY7}
C {devices/lab_pin.sym} 2100 6300 0 0 {name=l365 lab=FGN}
C {devices/lab_pin.sym} 2140 6330 0 1 {name=l366 lab=VSS}
C {devices/lab_pin.sym} 2140 6300 0 1 {name=l367 lab=VSS}
T {MIBY7: IBY7: 10 units of MIB7 into cell 7's NBIAS slices' gate line, about 80 uA while FAST} 2060 6350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 6300 0 0 {name=MIBY8 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 6270 0 1 {name=l368 lab=IBY8}
C {devices/lab_pin.sym} 2740 6300 0 0 {name=l369 lab=FGN}
C {devices/lab_pin.sym} 2780 6330 0 1 {name=l370 lab=VSS}
C {devices/lab_pin.sym} 2780 6300 0 1 {name=l371 lab=VSS}
T {MIBY8: IBY8: 10 units of MIB8 into cell 8's NBIAS slices' gate line, about 80 uA while FAST} 2700 6350 0 0 0.15 0.15 {}
