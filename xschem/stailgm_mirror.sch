v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_mirror: 1:1 low-voltage cascode PMOS mirror whose input is level-shifted by an NMOS follower.
The follower MF holds the mirror gate G at VIN - VGS, so the input node IN sits near 1 V instead of
VDDA - VSG (0.36 V at sf cold, too low for the lvt pair drains). IN, MF and MIN form a local loop. The follower output GF and the mirror gate G
are separate ports, joined at the top level, so a bench can break the loop at G (Tian probe).
MIN, MOUT, MCIN, MCOUT have their n-wells on VDD, not VDDA: OUT at the bus's level never forward-biases MCOUT's
drain whatever VDDA is (asleep, or in an off cell); awake the body effect is the header's drop, 20-40 mV.} -420 -560 0 0 0.3 0.3 {}
T {MIN MOUT (pfet_01v8 W=24 L=0.75 nf=4, 18 um2; 4 fingers as drawn, as 3 a device have no common centroid): the two
mirrors' MIN-MOUT VT mismatch gives each a gain error that moves with its current, and carried most of the macro's
linearity spread under mismatch: at W=16 L=0.5 one tt
sample read 0.64% FS with it, 0.46% with these devices matched, 0.44% nominal. At W=16 L=0.5 (8 um2) the 30-seed record read up
to 1.12% at sf cold; at 18 um2 0.97% (make linearity-mismatch). W=32 L=1 (32 um2) put 4 times the gate on G,
the loop's second pole, and left 46 deg with CC 16 x 16 um. MIN keeps 74-167 mV over Vdsat over the nine macro corners (headroom bench). Their VSD is IB*RB of the cascode bias (stailgm_casbias).
MCIN MCOUT (pfet_01v8 W=48 L=0.5 nf=6): cascodes from VCAS. At W=16 their Vdsat (0.22 V at 1.98 V hot) and MIN's
did not fit in VDDA - IN = VSG(MIN) - VGS(MF), 0.50 V at ff hot; W=48 cuts it to 0.15 V. OUT (the column's diode,
about 0.65 V) and IN then give MIN and MOUT the same VSD.
MF (nfet_01v8_lvt W=80 L=0.5 nf=10, body at its source GF): in an isolated p-well (deep n-well), so VGS carries no
body effect (0.08 V at GF = 0.9 V) and is 0.47-0.52 V; with the body at VSS the sum above was 80 mV short at 1.98 V
hot. IN sits lower by as much, which the lvt pair drains can spare (headroom bench, pairs). W=10 at 24 uA had put
IN at 1.55-1.63 V at ff hot and a glitch in the X sweep.
MFS (nfet_01v8 W=30 L=4 nf=6): 12 uA from NBIAS; gm of MF sets the loop's second pole at G.
CC (cap_mim_m3_1 25 x 25 um, 1.21 pF) from IN to VSS: the loop's dominant pole. Without it the loop crossed at
515 MHz with 18 deg (prototype). With MIN at W=24 L=0.75, 16 x 16 um left 55 deg at ff hot, 19 x 19 um 62 deg, and
21 x 21 um 66.1 deg at ff 1.62 V 0 C res low; 25 x 25 um reads 72.1-75.0 deg at the nine macro corners and the X
bandwidth 35.7 MHz at ss hot (CI run).} -420 -470 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -255 0 0 {name=p2a lab=GF}
C {devices/iopin.sym} -400 -250 0 0 {name=p2b lab=G}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=VCAS}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=NBIAS}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 -165 0 0 {name=p5a lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MIN W=24 L=0.75 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=G}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MCIN W=48 L=0.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l11 lab=A}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l12 lab=VCAS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=IN}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MOUT W=24 L=0.75 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l16 lab=G}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l17 lab=B}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MCOUT W=48 L=0.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l19 lab=B}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l20 lab=VCAS}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MF W=80 L=0.5 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l24 lab=IN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l25 lab=GF}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l26 lab=GF}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MFS W=30 L=4 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l27 lab=GF}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l28 lab=NBIAS}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CC W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l101 lab=IN}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l102 lab=VSS}
