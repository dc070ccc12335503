v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_steer: the Y side for the three-stage core. A PMOS control pair, split into three matched halves a
side (M5A-C gate YP into cell B's tails TB1-3, M6A-C gate YN into cell A's tails TA1-3), from one PMOS tail
MT (IP), folded into six NMOS sinks (IT each). Cell B's pair k carries IT - I5k, cell A's IT - I6k, and
I5k + I6k = IP/3: with IP = 3 IT each cell's tail is the other side's quad current, so sqrt(IB) - sqrt(IA)
follows YP - YN by the square law (Ismail et al., sec. 4, eqs. 34-40) and the product is linear in Y while both
sides conduct.} -420 -700 0 0 0.3 0.3 {}
T {IP/IT is held by construction: the reference's NBIAS diode leg (stailgm_ref MPN, MQR, MND) is a scaled
replica of MT, two quad halves and one sink: MPN is made of MT's fingers on the same gate line, and MQR holds
its drain 0.12 V under MT's QS (tt and ss cold, wake records), so the two track in and near saturation.
MT is 24 fingers and MPN 8 of the same: MND carries IP/3, the current of two quad halves at Y = 0; the
sinks are W=70 against MND's W=72.4 (both L=4), so IP/(3 IT) = 72.4/70 = 1.034, a 3.4% excess (design notes).} -420 -560 0 0 0.3 0.3 {}
T {MSA1-MSB3 (nfet_01v8 W=70 L=4 nf=14): 5 um fingers; 24 uA at tt (the two-stage core's 38 uA split three
ways at about the same cell current). WL 280 um2 each for A/B tail matching (feedthrough); L=4 as MND, so the
ratio holds over temperature.
MT (pfet_01v8 W=194 L=0.5 nf=24, 8.08 um fingers, about 78 uA at tt): W/L 388 for a small Vdsat, since QS
sits about 1.3 V over Y and leaves MT 0.12-0.25 V at 1.62 V cold (scratch runs); L=0.5 as its replica MPN and the PBIAS diode,
so its 97 um2 of gate slews within the wake (W=388 L=1 took the wake to 491 ns at ss cold).
M5A-M6C (pfet_01v8 W=15 L=2 nf=3, wells at QS): strong inversion at balance, so the square-law identity
holds; the weak cell still carries 1.1-5.1 uA a tail at Y = +-200 mV (core bench, five corners), so the
full-steer voltage is over 200 mV; W=19 steered too far at 0 C, W=12 left MT without headroom (design notes). 30 um2 a
half, 90 um2 a side, for the Y offset (feedthrough). Wells at their source: no body effect, 28-80 mV more
for MT than wells at VDDA (attempts 3 and 4, design notes).} -420 -440 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -160 0 0 {name=p1 lab=YP}
C {devices/ipin.sym} -400 -130 0 0 {name=p2 lab=YN}
C {devices/iopin.sym} -400 -100 0 0 {name=p3 lab=TA1}
C {devices/iopin.sym} -400 -70 0 0 {name=p4 lab=TA2}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=TA3}
C {devices/iopin.sym} -400 -10 0 0 {name=p6 lab=TB1}
C {devices/iopin.sym} -400 20 0 0 {name=p7 lab=TB2}
C {devices/iopin.sym} -400 50 0 0 {name=p8 lab=TB3}
C {devices/ipin.sym} -400 80 0 0 {name=p9 lab=NBIAS}
C {devices/ipin.sym} -400 110 0 0 {name=p10 lab=PBIAS}
C {devices/iopin.sym} -400 140 0 0 {name=p11 lab=VDDA}
C {devices/iopin.sym} -400 170 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSA1 W=70 L=4 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 lab=TA1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=NBIAS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 0 {name=MSA2 W=70 L=4 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 270 0 1 {name=l5 lab=TA2}
C {devices/lab_pin.sym} 140 300 0 0 {name=l6 lab=NBIAS}
C {devices/lab_pin.sym} 180 330 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 180 300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MSA3 W=70 L=4 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 1 {name=l9 lab=TA3}
C {devices/lab_pin.sym} 300 300 0 0 {name=l10 lab=NBIAS}
C {devices/lab_pin.sym} 340 330 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 340 300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MSB1 W=70 L=4 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l13 lab=TB1}
C {devices/lab_pin.sym} 460 300 0 0 {name=l14 lab=NBIAS}
C {devices/lab_pin.sym} 500 330 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 500 300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=MSB2 W=70 L=4 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 270 0 1 {name=l17 lab=TB2}
C {devices/lab_pin.sym} 620 300 0 0 {name=l18 lab=NBIAS}
C {devices/lab_pin.sym} 660 330 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 660 300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MSB3 W=70 L=4 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l21 lab=TB3}
C {devices/lab_pin.sym} 780 300 0 0 {name=l22 lab=NBIAS}
C {devices/lab_pin.sym} 820 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MT W=194 L=0.5 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l26 lab=PBIAS}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l27 lab=QS}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M5A W=15 L=2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l29 lab=QS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l30 lab=YP}
C {devices/lab_pin.sym} 20 130 0 1 {name=l31 lab=TB1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l32 lab=QS}
C {sky130_fd_pr/pfet_01v8.sym} 160 100 0 0 {name=M5B W=15 L=2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 70 0 1 {name=l33 lab=QS}
C {devices/lab_pin.sym} 140 100 0 0 {name=l34 lab=YP}
C {devices/lab_pin.sym} 180 130 0 1 {name=l35 lab=TB2}
C {devices/lab_pin.sym} 180 100 0 1 {name=l36 lab=QS}
C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 0 {name=M5C W=15 L=2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 70 0 1 {name=l37 lab=QS}
C {devices/lab_pin.sym} 300 100 0 0 {name=l38 lab=YP}
C {devices/lab_pin.sym} 340 130 0 1 {name=l39 lab=TB3}
C {devices/lab_pin.sym} 340 100 0 1 {name=l40 lab=QS}
C {sky130_fd_pr/pfet_01v8.sym} 480 100 0 0 {name=M6A W=15 L=2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=l41 lab=QS}
C {devices/lab_pin.sym} 460 100 0 0 {name=l42 lab=YN}
C {devices/lab_pin.sym} 500 130 0 1 {name=l43 lab=TA1}
C {devices/lab_pin.sym} 500 100 0 1 {name=l44 lab=QS}
C {sky130_fd_pr/pfet_01v8.sym} 640 100 0 0 {name=M6B W=15 L=2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 1 {name=l45 lab=QS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l46 lab=YN}
C {devices/lab_pin.sym} 660 130 0 1 {name=l47 lab=TA2}
C {devices/lab_pin.sym} 660 100 0 1 {name=l48 lab=QS}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M6C W=15 L=2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l49 lab=QS}
C {devices/lab_pin.sym} 780 100 0 0 {name=l50 lab=YN}
C {devices/lab_pin.sym} 820 130 0 1 {name=l51 lab=TA3}
C {devices/lab_pin.sym} 820 100 0 1 {name=l52 lab=QS}
