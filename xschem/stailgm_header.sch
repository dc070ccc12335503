v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_header: PMOS header from VDD to the switched analog rail VDDA; gate SLEEP from the sequencer.
MH (pfet_01v8_hvt W=100 L=0.15 nf=10): 18 mV drop at 360 uA at ss/sf 1.62 V 0 C (budget 40 mV);
hvt for off-state leakage at ff 1.98 V 85 C (budget 100 nA).} -420 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p43 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p44 lab=VDDA}
C {devices/ipin.sym} -400 -240 0 0 {name=p45 lab=SLEEP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=MH W=100 L=0.15 nf=10 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l47 lab=SLEEP}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l48 lab=VDDA}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l49 lab=VDD}
