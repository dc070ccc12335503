v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_sleep: the cell's switched-rail nodes held while asleep (SLEEP high), so a wake starts from one state
whatever the sleep before it. Every hold is an NMOS to VSS on SLEEP: a PMOS hold with its gate at 0 V lets go once
VDDA falls under its threshold (the mirror gates follow VDDA through NMOS and PMOS passes). VDDA goes to 0 V on MVSW;
QS and QSR (the quad's and replica's sources and wells) have their resets inside the drawn Y side (MQSH, MQRH), so
every node of the rail goes to one asleep level whatever the sleep before it: VDDA is at 0.48 V 60 ns into a sleep
at ss cold and 0.03 V after 200 ns, and a wake after 60 ns reads as the first (junctions and rewake benches).} -420 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=SLEEP}
C {devices/ipin.sym} -400 90 0 0 {name=p14 lab=SLEEP_B}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=TA1}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=TA2}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=TA3}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=TB1}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=TB2}
C {devices/iopin.sym} -400 -60 0 0 {name=p9 lab=TB3}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=PBIAS}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=IBF}
C {devices/iopin.sym} -400 30 0 0 {name=p12 lab=GPM}
C {devices/iopin.sym} -400 60 0 0 {name=p13 lab=GNM}
C {devices/ipin.sym} -400 120 0 0 {name=p15 lab=CLAMP_B}
C {devices/iopin.sym} -400 150 0 0 {name=p16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MVSW W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=SLEEP}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {MVSW (W=0.42 L=1): VDDA to VSS asleep. Slow on purpose: with PBIAS at 0 V, MT and MPN carry QS and QSR down with VDDA until it is under a PMOS threshold, and PBIAS and IBF fall on their own holds. At W=3 L=0.15 VDDA fell under QS by 572 mV and under PBIAS by 288 mV at ss cold; here PBIAS leads it by 213 mV at most (ff hot; 106-132 mV at ss and sf cold and ss hot). VDDA is at 0.48 V 60 ns into a sleep at ss cold and 0.03 V after 200 ns (junctions bench, schematic)} -60 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -100 0 0 {name=MRTA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l9 lab=TA1}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l10 lab=SLEEP}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1300 -100 0 1 {name=l12 lab=VSS}
T {MRTA1 (minimum): tail TA1 to VSS; the core and the quad can then not leave charge on it} 1220 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -100 0 0 {name=MRTA2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -130 0 1 {name=l13 lab=TA2}
C {devices/lab_pin.sym} 1900 -100 0 0 {name=l14 lab=SLEEP}
C {devices/lab_pin.sym} 1940 -70 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1940 -100 0 1 {name=l16 lab=VSS}
T {MRTA2 (minimum, as MRTA1)} 1860 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MRTA3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=l17 lab=TA3}
C {devices/lab_pin.sym} -20 420 0 0 {name=l18 lab=SLEEP}
C {devices/lab_pin.sym} 20 450 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 420 0 1 {name=l20 lab=VSS}
T {MRTA3 (minimum, as MRTA1)} -60 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 420 0 0 {name=MRTB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 390 0 1 {name=l21 lab=TB1}
C {devices/lab_pin.sym} 620 420 0 0 {name=l22 lab=SLEEP}
C {devices/lab_pin.sym} 660 450 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 660 420 0 1 {name=l24 lab=VSS}
T {MRTB1 (minimum, as MRTA1)} 580 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 420 0 0 {name=MRTB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 390 0 1 {name=l25 lab=TB2}
C {devices/lab_pin.sym} 1260 420 0 0 {name=l26 lab=SLEEP}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l28 lab=VSS}
T {MRTB2 (minimum, as MRTA1)} 1220 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 420 0 0 {name=MRTB3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 390 0 1 {name=l29 lab=TB3}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l30 lab=SLEEP}
C {devices/lab_pin.sym} 1940 450 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1940 420 0 1 {name=l32 lab=VSS}
T {MRTB3 (minimum, as MRTA1)} 1860 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MPBH W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 1 {name=l33 lab=PBIAS}
C {devices/lab_pin.sym} -20 940 0 0 {name=l34 lab=SLEEP}
C {devices/lab_pin.sym} 20 970 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 940 0 1 {name=l36 lab=VSS}
T {MPBH (W=1 L=0.15): PBIAS to VSS: about 3 pF of MT, MPN and MPD gate; at 0 V it turns MT and MPN on, which hold QS and QSR at VDDA} -60 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 940 0 0 {name=MIBH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 910 0 1 {name=l37 lab=IBF}
C {devices/lab_pin.sym} 620 940 0 0 {name=l38 lab=SLEEP}
C {devices/lab_pin.sym} 660 970 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 660 940 0 1 {name=l40 lab=VSS}
T {MIBH (minimum): IBF, the PBIAS slices' diode, to VSS: else it floats at its awake level while VDDA falls} 580 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 940 0 0 {name=MGPH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l41 lab=GPM}
C {devices/lab_pin.sym} 1260 940 0 0 {name=l42 lab=SLEEP}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 1300 940 0 1 {name=l44 lab=VSS}
T {MGPH (minimum): mirror P's gate line to VDDA (an NMOS pass on SLEEP, so it holds at any VDDA level, and no n+ goes under VSS): the mirror is off at the wake's start; held at VSS instead, the mirrors recharged the tails at a wake from VDDA's asleep level, READY 27-32% FS at ss cold (design notes)} 1220 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 940 0 0 {name=MGNH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 910 0 1 {name=l45 lab=GNM}
C {devices/lab_pin.sym} 1900 940 0 0 {name=l46 lab=SLEEP}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 1940 940 0 1 {name=l48 lab=VSS}
T {MGNH (minimum): mirror N's gate line to VDDA, as MGPH} 1860 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1300 0 0 {name=MGPP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l50 lab=SLEEP_B}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l51 lab=GPM}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l52 lab=VDDA}
T {MGPP (minimum, well at VDDA): PMOS half of MGPH's pass: the NMOS pass alone holds GP only up to SLEEP less its threshold, under VDDA while VDDA is still over 0.9 V early in a sleep} 1220 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1300 0 0 {name=MGNP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1270 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l54 lab=SLEEP_B}
C {devices/lab_pin.sym} 1940 1330 0 1 {name=l55 lab=GNM}
C {devices/lab_pin.sym} 1940 1300 0 1 {name=l56 lab=VDDA}
T {MGNP (minimum): PMOS half of MGNH's pass, as MGPP} 1860 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1660 0 0 {name=MGLSP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 1260 1660 0 0 {name=l58 lab=CLAMP_B}
C {devices/lab_pin.sym} 1300 1690 0 1 {name=l59 lab=GLP}
C {devices/lab_pin.sym} 1300 1660 0 1 {name=l60 lab=VDD}
T {MGLSP (W=2 L=0.15, well at VDD): the limiter's switch, on while the output clamp is shut (CLAMP_B low, from EN to the release) and off awake, so the loop runs on MF alone once the clamp lets go; W=2 drops a few mV at MGLP's 10-30 uA} 1220 1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 2020 0 0 {name=MGLP W=3.5 L=0.75 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 1990 0 1 {name=l61 lab=GLP}
C {devices/lab_pin.sym} 1260 2020 0 0 {name=l62 lab=GPM}
C {devices/lab_pin.sym} 1300 2050 0 1 {name=l63 lab=GPM}
C {devices/lab_pin.sym} 1300 2020 0 1 {name=l64 lab=VDD}
T {MGLP (pfet_01v8_hvt W=3.5 L=0.75, MIN's length, well at VDD as MIN's): a diode from VDDA onto GP while the output clamp is shut. With MF cut off (the input node DP still low as the core's tails come up) MFS's current goes into it instead of taking GP to VSS, so the mirror draws at most a multiple of MFS's current, which comes up with NBIAS as the core's does (a gate line pulled to VSS took MIN to 3.6 times its on-state at ff hot: each cell's turn-on behind the clamp, column_inrush_peak 10.9 mA). hvt, so that the limit is higher where thresholds are high and NBIAS comes late (ss and sf cold, 150-165 ns after EN), where DP's 7 pF must still charge before the release. W=6 left READY 2.77% at sf cold, W=5 1.87%, W=4 0.97% (EN phase 2); an svt W=3 1.71% at ss cold} 1220 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1660 0 0 {name=MGLSN W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 1900 1660 0 0 {name=l66 lab=CLAMP_B}
C {devices/lab_pin.sym} 1940 1690 0 1 {name=l67 lab=GLN}
C {devices/lab_pin.sym} 1940 1660 0 1 {name=l68 lab=VDD}
T {MGLSN (W=2 L=0.15): mirror N's limiter switch, as MGLSP} 1860 1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 2020 0 0 {name=MGLN W=3.5 L=0.75 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 1990 0 1 {name=l69 lab=GLN}
C {devices/lab_pin.sym} 1900 2020 0 0 {name=l70 lab=GNM}
C {devices/lab_pin.sym} 1940 2050 0 1 {name=l71 lab=GNM}
C {devices/lab_pin.sym} 1940 2020 0 1 {name=l72 lab=VDD}
T {MGLN (pfet_01v8_hvt W=3.5 L=0.75): mirror N's gate line limiter, as MGLP} 1860 2070 0 0 0.15 0.15 {}
