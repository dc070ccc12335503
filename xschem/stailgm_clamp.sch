v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_clamp: transmission gate that shorts OUTP to OUTN until READY (CLAMP high, CLAMP_B low).
MCN MCP (W=10 L=0.15): about 0.3 kOhm on, against 1.2 kOhm of each column diode, so the clamped
difference is about a tenth of the free one; PMOS well at VDD, which stays up while VDDA is off.} -420 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p50 lab=OUTP}
C {devices/iopin.sym} -400 -270 0 0 {name=p51 lab=OUTN}
C {devices/ipin.sym} -400 -240 0 0 {name=p52 lab=CLAMP}
C {devices/ipin.sym} -400 -210 0 0 {name=p53 lab=CLAMP_B}
C {devices/iopin.sym} -400 -180 0 0 {name=p54 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MCN W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l56 lab=OUTP}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l57 lab=CLAMP}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l58 lab=OUTN}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MCP W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l60 lab=OUTP}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l61 lab=CLAMP_B}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l62 lab=OUTN}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l63 lab=VDD}
