v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_steer: the Y side for the three-stage core, with its own bias replica. A PMOS control pair, split into
three matched halves a side (M5A-C gate YP into cell B's tails TB1-3, M6A-C gate YN into cell A's tails TA1-3),
from one PMOS tail MT (IP), folded into six NMOS sinks (IT each). Cell B's pair k carries IT - I5k, cell A's
IT - I6k, and I5k + I6k = IP/3: with IP = 3 IT each cell's tail is the other side's quad current, so
sqrt(IB) - sqrt(IA) follows YP - YN by the square law (Ismail et al., sec. 4, eqs. 34-40).} -420 -760 0 0 0.3 0.3 {}
T {NBIAS is made here, by a two-thirds scale copy of the whole Y side: MPN (8 fingers interdigitated with MT's 12, same gate line)
feeds two replica halves MRA (gate YP) and MRB (gate YN) in a well of their own at QSR, into the NBIAS diode MND.
The replica is the quad at two thirds of its size at the same Y, so QSR = QS and MPN sits at MT's VSD at every Y and
corner, and I(MND) = 2 IP/3. Each sink has 28 fingers for MND's 29 per IP/3: IP/(3 IT) = 29/28 = 1.036, a designed excess that
keeps the weak cell's pairs conducting near full steer. The ratio is a count of fingers drawn together. The leg is twice
the one-third copy it was so that NBIAS's 14 pF settle on twice the gm once the wake's slices let go.} -420 -600 0 0 0.3 0.3 {}
T {Finger form (R102): every device is written as its layout (layout/stailgm_steer.tcl) and the extraction draw it,
W per finger, nf=1, m = fingers, so the symbols give each finger its own junctions (W x 0.29 um a side). Plain ngspice
bins the kit's models by each instance's W (W=70 nf=28 read 7.7 mV less VGS than the drawn fingers); signoff's HSPICE
mode reads both alike. m copies share one mismatch draw in ngspice, its sigma scaled by l*w*mult as for the mean of m
fingers: each device keeps its drawn area and its own draw; the spread among one device's fingers is not modelled (the
extracted netlist, which signs off, draws each finger).} -420 -440 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -160 0 0 {name=p1 lab=YP}
C {devices/ipin.sym} -400 -130 0 0 {name=p2 lab=YN}
C {devices/iopin.sym} -400 -100 0 0 {name=p3 lab=TA1}
C {devices/iopin.sym} -400 -70 0 0 {name=p4 lab=TA2}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=TA3}
C {devices/iopin.sym} -400 -10 0 0 {name=p6 lab=TB1}
C {devices/iopin.sym} -400 20 0 0 {name=p7 lab=TB2}
C {devices/iopin.sym} -400 50 0 0 {name=p8 lab=TB3}
C {devices/iopin.sym} -400 80 0 0 {name=p9 lab=NBIAS}
C {devices/ipin.sym} -400 110 0 0 {name=p10 lab=PBIAS}
C {devices/iopin.sym} -400 140 0 0 {name=p11 lab=VDDA}
C {devices/iopin.sym} -400 170 0 0 {name=p12 lab=VSS}
C {devices/ipin.sym} -400 200 0 0 {name=p13 lab=SLEEP}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSA1 W=2.5 L=4 nf=1 mult=28 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 lab=TA1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=NBIAS}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {MSA1: nfet_01v8 W=2.5 L=4 m=28 (70 um), 28 fingers of 2.5 um as MND's, so the ratio is a finger count; finger form as drawn, for the fingers' model bin; 23.2 uA at tt, X = Y = 0 (op); 280 um2 for A/B tail matching (feedthrough); L=4: 68 mV over Vdsat at worst (ss 1.62 V 0 C res low, X = 1.0 V common mode, headroom bench)} -60 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MSA2 W=2.5 L=4 nf=1 mult=28 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l5 lab=TA2}
C {devices/lab_pin.sym} 300 400 0 0 {name=l6 lab=NBIAS}
C {devices/lab_pin.sym} 340 430 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 400 0 1 {name=l8 lab=VSS}
T {MSA2: nfet_01v8 W=2.5 L=4 m=28 (70 um), 28 fingers of 2.5 um as MND's, so the ratio is a finger count; finger form as drawn, for the fingers' model bin; 23.2 uA at tt, X = Y = 0 (op); 280 um2 for A/B tail matching (feedthrough); L=4: 68 mV over Vdsat at worst (ss 1.62 V 0 C res low, X = 1.0 V common mode, headroom bench)} 260 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MSA3 W=2.5 L=4 nf=1 mult=28 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l9 lab=TA3}
C {devices/lab_pin.sym} 620 400 0 0 {name=l10 lab=NBIAS}
C {devices/lab_pin.sym} 660 430 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 660 400 0 1 {name=l12 lab=VSS}
T {MSA3: nfet_01v8 W=2.5 L=4 m=28 (70 um), 28 fingers of 2.5 um as MND's, so the ratio is a finger count; finger form as drawn, for the fingers' model bin; 23.2 uA at tt, X = Y = 0 (op); 280 um2 for A/B tail matching (feedthrough); L=4: 68 mV over Vdsat at worst (ss 1.62 V 0 C res low, X = 1.0 V common mode, headroom bench)} 580 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MSB1 W=2.5 L=4 nf=1 mult=28 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l13 lab=TB1}
C {devices/lab_pin.sym} 940 400 0 0 {name=l14 lab=NBIAS}
C {devices/lab_pin.sym} 980 430 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 980 400 0 1 {name=l16 lab=VSS}
T {MSB1: nfet_01v8 W=2.5 L=4 m=28 (70 um), 28 fingers of 2.5 um as MND's, so the ratio is a finger count; finger form as drawn, for the fingers' model bin; 23.2 uA at tt, X = Y = 0 (op); 280 um2 for A/B tail matching (feedthrough); L=4: 68 mV over Vdsat at worst (ss 1.62 V 0 C res low, X = 1.0 V common mode, headroom bench)} 900 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MSB2 W=2.5 L=4 nf=1 mult=28 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l17 lab=TB2}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l18 lab=NBIAS}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l20 lab=VSS}
T {MSB2: nfet_01v8 W=2.5 L=4 m=28 (70 um), 28 fingers of 2.5 um as MND's, so the ratio is a finger count; finger form as drawn, for the fingers' model bin; 23.2 uA at tt, X = Y = 0 (op); 280 um2 for A/B tail matching (feedthrough); L=4: 68 mV over Vdsat at worst (ss 1.62 V 0 C res low, X = 1.0 V common mode, headroom bench)} 1220 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MSB3 W=2.5 L=4 nf=1 mult=28 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l21 lab=TB3}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l22 lab=NBIAS}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l24 lab=VSS}
T {MSB3: nfet_01v8 W=2.5 L=4 m=28 (70 um), 28 fingers of 2.5 um as MND's, so the ratio is a finger count; finger form as drawn, for the fingers' model bin; 23.2 uA at tt, X = Y = 0 (op); 280 um2 for A/B tail matching (feedthrough); L=4: 68 mV over Vdsat at worst (ss 1.62 V 0 C res low, X = 1.0 V common mode, headroom bench)} 1540 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=MND W=2.5 L=4 nf=1 mult=58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l25 lab=NBIAS}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l26 lab=NBIAS}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l28 lab=VSS}
T {MND: NBIAS diode, nfet_01v8 W=2.5 L=4 m=58, 58 fingers of the sinks' 2.5 um (finger form as drawn, for the fingers' model bin), at the doubled replica leg's 2 IP/3: IT = (IP/3) x 28/29 as before; IP/(3 IT) reads 1.058 at tt, 1.056 sf cold (ratio bench): the finger count's 1.036 and the sinks' lower VDS (tails 0.3-0.4 V against NBIAS 0.63 V)} 1860 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=M5A W=3.75 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l29 lab=TB1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l30 lab=YP}
C {devices/lab_pin.sym} 20 130 0 1 {name=l31 lab=QS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l32 lab=QS}
T {M5A: pfet_01v8_lvt W=3.75 L=4 m=4 (15 um; finger form as drawn, for the fingers' model bin; well at QS): low VT and W/L 3.75, so QS sits about 40 mV lower than at W/L 3 and MT, at L=2, keeps its VSD over Vdsat at sf 1.62 V 0 C res low (headroom bench); at Y = +200 mV the quad's share of a tail stays clear of its sink's current in every part, so no tail starves at X = Y = full scale and the wake settles per part} -60 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 100 0 0 {name=M5B W=3.75 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 70 0 1 {name=l33 lab=TB2}
C {devices/lab_pin.sym} 300 100 0 0 {name=l34 lab=YP}
C {devices/lab_pin.sym} 340 130 0 1 {name=l35 lab=QS}
C {devices/lab_pin.sym} 340 100 0 1 {name=l36 lab=QS}
T {M5B: pfet_01v8_lvt W=3.75 L=4 m=4 (15 um; finger form as drawn, for the fingers' model bin; well at QS): low VT and W/L 3.75, so QS sits about 40 mV lower than at W/L 3 and MT, at L=2, keeps its VSD over Vdsat at sf 1.62 V 0 C res low (headroom bench); at Y = +200 mV the quad's share of a tail stays clear of its sink's current in every part, so no tail starves at X = Y = full scale and the wake settles per part} 260 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 100 0 0 {name=M5C W=3.75 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 1 {name=l37 lab=TB3}
C {devices/lab_pin.sym} 620 100 0 0 {name=l38 lab=YP}
C {devices/lab_pin.sym} 660 130 0 1 {name=l39 lab=QS}
C {devices/lab_pin.sym} 660 100 0 1 {name=l40 lab=QS}
T {M5C: pfet_01v8_lvt W=3.75 L=4 m=4 (15 um; finger form as drawn, for the fingers' model bin; well at QS): low VT and W/L 3.75, so QS sits about 40 mV lower than at W/L 3 and MT, at L=2, keeps its VSD over Vdsat at sf 1.62 V 0 C res low (headroom bench); at Y = +200 mV the quad's share of a tail stays clear of its sink's current in every part, so no tail starves at X = Y = full scale and the wake settles per part} 580 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 100 0 0 {name=M6A W=3.75 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 70 0 1 {name=l41 lab=TA1}
C {devices/lab_pin.sym} 940 100 0 0 {name=l42 lab=YN}
C {devices/lab_pin.sym} 980 130 0 1 {name=l43 lab=QS}
C {devices/lab_pin.sym} 980 100 0 1 {name=l44 lab=QS}
T {M6A: pfet_01v8_lvt W=3.75 L=4 m=4 (15 um; finger form as drawn, for the fingers' model bin; well at QS): low VT and W/L 3.75, so QS sits about 40 mV lower than at W/L 3 and MT, at L=2, keeps its VSD over Vdsat at sf 1.62 V 0 C res low (headroom bench); at Y = +200 mV the quad's share of a tail stays clear of its sink's current in every part, so no tail starves at X = Y = full scale and the wake settles per part} 900 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 100 0 0 {name=M6B W=3.75 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l45 lab=TA2}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l46 lab=YN}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l47 lab=QS}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l48 lab=QS}
T {M6B: pfet_01v8_lvt W=3.75 L=4 m=4 (15 um; finger form as drawn, for the fingers' model bin; well at QS): low VT and W/L 3.75, so QS sits about 40 mV lower than at W/L 3 and MT, at L=2, keeps its VSD over Vdsat at sf 1.62 V 0 C res low (headroom bench); at Y = +200 mV the quad's share of a tail stays clear of its sink's current in every part, so no tail starves at X = Y = full scale and the wake settles per part} 1220 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=M6C W=3.75 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l49 lab=TA3}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l50 lab=YN}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l51 lab=QS}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l52 lab=QS}
T {M6C: pfet_01v8_lvt W=3.75 L=4 m=4 (15 um; finger form as drawn, for the fingers' model bin; well at QS): low VT and W/L 3.75, so QS sits about 40 mV lower than at W/L 3 and MT, at L=2, keeps its VSD over Vdsat at sf 1.62 V 0 C res low (headroom bench); at Y = +200 mV the quad's share of a tail stays clear of its sink's current in every part, so no tail starves at X = Y = full scale and the wake settles per part} 1540 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 100 0 0 {name=MRA W=3.75 L=4 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 70 0 1 {name=l53 lab=NBIAS}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l54 lab=YP}
C {devices/lab_pin.sym} 1940 130 0 1 {name=l55 lab=QSR}
C {devices/lab_pin.sym} 1940 100 0 1 {name=l56 lab=QSR}
T {MRA: replica half, twice a quad half (W=3.75 L=4 m=8, finger form as drawn), gate YP, well at QSR: the replica leg (MPN, MRA, MRB, MND) is drawn twice over, so NBIAS settles on twice MND's gm after the wake's slices let go, at the drawn leg's own density (no static shift, unlike a leg beside the Y side: design notes, sixth round); QSR follows QS at every Y; at ff hot it leaves saturation (drain at NBIAS), QSR then within 40 mV of QS, the ratio unmoved (op)} 1860 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 100 0 0 {name=MRB W=3.75 L=4 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 70 0 1 {name=l57 lab=NBIAS}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l58 lab=YN}
C {devices/lab_pin.sym} 2260 130 0 1 {name=l59 lab=QSR}
C {devices/lab_pin.sym} 2260 100 0 1 {name=l60 lab=QSR}
T {MRB: replica half, twice a quad half (W=3.75 L=4 m=8, finger form as drawn), gate YN, well at QSR} 2180 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MT W=7 L=2 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l61 lab=QS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l62 lab=PBIAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l64 lab=VDDA}
T {MT: quad tail, pfet_01v8 W=7 L=2 m=12, 12 fingers of 7 um (finger form as drawn, for the fingers' model bin), L as the PBIAS diode: at L=3 its Vdsat (0.24 V) left 2.4 mV of headroom at sf cold res low; L=2 gives a denser family (Vdsat about as sqrt(L/W)) without the wider gates that slow PBIAS; L=1.5 left IP/(3 IT) on its bound and L=1.25 broke it (ratio bench, design notes, seventh round); interdigitated with MPN} -60 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 0 {name=MPN W=7 L=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l65 lab=QSR}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l66 lab=PBIAS}
C {devices/lab_pin.sym} 340 -170 0 1 {name=l67 lab=VDDA}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l68 lab=VDDA}
T {MPN: MT's replica, W=7 L=2 m=8, 8 of its fingers on its gate line (finger form as drawn, MT's bin): 2 IP/3 into the replica halves, the leg drawn twice for NBIAS's settling (about 25 uA more at tt)} 260 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MDS W=2.5 L=4 nf=1 mult=14 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} -20 700 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 20 730 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=l84 lab=VSS}
T {dummy: 14 sink fingers (W=2.5 L=4 m=14, as drawn), one at each end of the array's 7 rows, gate, source, drain and body on VSS} -60 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 700 0 0 {name=MDQ W=3.75 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 670 0 1 {name=l85 lab=QS}
C {devices/lab_pin.sym} 300 700 0 0 {name=l86 lab=QS}
C {devices/lab_pin.sym} 340 730 0 1 {name=l87 lab=QS}
C {devices/lab_pin.sym} 340 700 0 1 {name=l88 lab=QS}
T {dummy: 4 quad fingers (W=3.75 L=5 m=4, as drawn), one at each end of the quad's 2 rows, all on QS} 260 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 700 0 0 {name=MDR W=3.75 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 670 0 1 {name=l89 lab=QSR}
C {devices/lab_pin.sym} 620 700 0 0 {name=l90 lab=QSR}
C {devices/lab_pin.sym} 660 730 0 1 {name=l91 lab=QSR}
C {devices/lab_pin.sym} 660 700 0 1 {name=l92 lab=QSR}
T {dummy: 4 replica fingers (W=3.75 L=5 m=4, as drawn), one at each end of the replica's 2 rows, all on QSR} 580 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 700 0 0 {name=MDT W=7 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 670 0 1 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 940 700 0 0 {name=l94 lab=VDDA}
C {devices/lab_pin.sym} 980 730 0 1 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 980 700 0 1 {name=l96 lab=VDDA}
T {dummy: 2 tail fingers (W=7 L=3 m=2, as drawn), one at each end of the MT/MPN row, all on VDDA} 900 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 700 0 0 {name=MQSH W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l97 lab=QS}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l98 lab=SLEEP}
C {devices/lab_pin.sym} 1300 730 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1300 700 0 1 {name=l100 lab=VSS}
T {MQSH (nfet_01v8 W=1 L=0.5): QS to VSS asleep. The quad stops conducting once QS is a threshold over Y, so QS held 0.88 V 60 ns into a sleep at ss cold, and the next READY read 1.04% FS; with VDDA on its switch to VSS it reads 0.49%, like the wake from a long sleep (rewake bench). No stronger: QS must not fall under the tails faster than their holds take them down (junctions bench)} 1220 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MQRH W=0.84 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l101 lab=QSR}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l102 lab=SLEEP}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l104 lab=VSS}
T {MQRH (nfet_01v8 W=0.84 L=4): QSR to VSS asleep, weak: NBIAS (the replica halves' drains, p+ in QSR's well) falls on MNSL with the sinks' 14 pF of gate, and a reset as MQSH's took QSR 447 mV under it at ss cold; W=0.84, twice the one-third leg's, since the leg drawn twice puts twice the well and drains on QSR: at W=0.42 QSR fell behind VDDA (105 mV at sf cold, junctions bench), at 0.84 it follows (23 mV)} 1540 750 0 0 0.15 0.15 {}
