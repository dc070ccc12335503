v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_mirror: 1:1 low-voltage cascode PMOS mirror whose input is level-shifted by an NMOS follower.
The follower MF holds the mirror gate G at VIN - VGS, so the input node IN sits near 1 V instead of
VDDA - VSG (0.36 V at sf cold, too low for the lvt pair drains). IN, MF and MIN form a local loop. The follower output GF and the mirror gate G
are separate ports, joined at the top level, so a bench can break the loop at G (Tian probe).} -420 -560 0 0 0.3 0.3 {}
T {MIN MOUT (pfet_01v8 W=16 L=0.5 nf=2): Vdsat 0.18 V at 40 uA; at the peak current (X = Y = +200 mV) they keep
4-10 mV of VSD over Vdsat at ss/sf cold (headroom bench): thin. Short L keeps G's capacitance (the loop's second
pole) small.
MCIN MCOUT (pfet_01v8 W=16 L=0.5 nf=2): cascodes from VCAS, so OUT (the column's diode, about 0.65 V)
and IN (about 1 V) give MIN and MOUT the same VSD.
MF (nfet_01v8_lvt W=40 L=0.5 nf=4): near weak inversion at 12 uA, VGS 0.50-0.55 V, so IN sits at 0.84-0.92 V at
sf cold (lvt pair drains need 0.7 V) and 1.43-1.49 V at ff hot, where the input cascode is still 11 mV into
triode at the peak current; W=10 at 24 uA put IN at 1.55-1.63 V at ff hot and a glitch in the X sweep.
MFS (nfet_01v8 W=15 L=4 nf=3): 12 uA from NBIAS; gm of MF sets the loop's second pole at G (0.7 pF).
CC (cap_mim_m3_1 13 x 13 um, 0.35 pF) from IN to VSS: the loop's dominant pole. Without it the loop
crosses at 515 MHz with 18 deg; with it 120 MHz and 72 deg at tt (0.6 pF: 66 MHz, 80 deg) in the prototype,
68-71 deg over the five corners in the finished macro (stability bench).} -420 -470 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -255 0 0 {name=p2a lab=GF}
C {devices/iopin.sym} -400 -250 0 0 {name=p2b lab=G}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=VCAS}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=NBIAS}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MIN W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=G}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l10 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MCIN W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l11 lab=A}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l12 lab=VCAS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=IN}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l14 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MOUT W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l16 lab=G}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l17 lab=B}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l18 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MCOUT W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l19 lab=B}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l20 lab=VCAS}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l22 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MF W=40 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l24 lab=IN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l25 lab=GF}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MFS W=15 L=4 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l27 lab=GF}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l28 lab=NBIAS}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CC W=13 L=13 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l101 lab=IN}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l102 lab=VSS}
