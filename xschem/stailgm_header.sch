v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_header: PMOS headers from VDD to the switched analog rail VDDA. Gates from VDD-level kit gates in the cell
(stailgm_header_drive): TG low from EN, MG low from the sequencer's PWR edge.
MT (trickle, pfet_01v8_hvt, two fingers W=7 L=0.15, mult=2; the header's MT, not the Y side's tail MT): a current
limit into VDDA at 0 V that charges VDDA's 1 pF within about 20 ns of EN, before MH turns on at edge 4. Two fingers
(from one) because it alone carries the cell while a supply ramp leaves the sequencer before edge 4 with FAST on:
with one a tail fell to 0.951 of its on-state current at sf cold on the drawn cell (column_startup, limit 0.95;
VDDA sagged 130 mV there in the seventh round's record before the drawn cell); with two, 0.984 (design notes). Its gate falls over about 7 ns through the drive's RC, so the eight
headers of the column charge VDDA without a step (column_inrush_peak 8.90 mA at ff hot with two fingers, 9.03 with
one: the peak is MH's, after edge 4).
MH (main, pfet_01v8_hvt W=100 L=0.15 nf=10): 18 mV drop at 360 uA at ss/sf 1.62 V 0 C (budget 40 mV);
hvt for off-state leakage at ff 1.98 V 85 C (budget 100 nA).} -420 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p43 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p44 lab=VDDA}
C {devices/ipin.sym} -400 -240 0 0 {name=p45 lab=TG}
C {devices/ipin.sym} -400 -210 0 0 {name=p46 lab=MG}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=MH W=100 L=0.15 nf=10 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l47 lab=MG}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l48 lab=VDDA}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -200 0 0 {name=MT W=7 L=0.15 nf=1 mult=2 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l51 lab=TG}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l52 lab=VDDA}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l53 lab=VDD}
