v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_casbias: cascode gate line VCAS for both output mirrors.
MCB (nfet_01v8 W=10 L=4 nf=2): 8 uA from NBIAS. MCD (pfet_01v8 W=2 L=2): a weak diode, VSG about 1.5 V at
sf cold, so VCAS sits near 0.1 V and the cascodes leave the mirror devices 0.2-0.25 V at the 80 uA peak.} -420 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p31 lab=VCAS}
C {devices/ipin.sym} -400 -270 0 0 {name=p32 lab=NBIAS}
C {devices/iopin.sym} -400 -240 0 0 {name=p33 lab=VDDA}
C {devices/iopin.sym} -400 -210 0 0 {name=p34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MCD W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l36 lab=VCAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l37 lab=VCAS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l38 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MCB W=10 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l39 lab=VCAS}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l40 lab=NBIAS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l42 lab=VSS}
