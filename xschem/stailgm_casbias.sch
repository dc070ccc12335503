v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stailgm_casbias: cascode gate line VCAS for both output mirrors, from a replica of the mirror's cascode leg.
RB drops IB*RB below VDDA: the VSD that the mirror devices MIN/MOUT get. MCD is a diode copy of the cascodes
at their current density, with its source at CN and its well at VDD as theirs, so its VSG carries the cascodes' body
effect and VCAS = VDDA - IB*RB - VSG(cascode). IB*RB follows Vdsat: both scale with the reference current.} -420 -460 0 0 0.3 0.3 {}
T {MCB (nfet_01v8 W=20 L=4 nf=4): IB from NBIAS (L=4 like the NBIAS diode), about 1/4 of a mirror's input current.
MCD (pfet_01v8 W=12 L=0.5 nf=2): 1/4 of MCIN/MCOUT (W=48), so its current density is the cascodes'.
RB (res_high_po_0p35 L=38.8): MCB and the mirror devices share one budget at sf 1.62 V 0 C res low. L=50 left MCB
2 mV, L=37 the mirror devices 51 mV; with the drawn cell extracted L=40.5 left MCB 49.5 and MIN/MOUT 63.3 mV, and
each um of RB moves about 4.5 mV from one to the other; at L=39.5 MCB 55.9 and MIN/MOUT 57.9 mV (headroom bench at sf cold res low; design notes, the drawn cell in the macro). With the seventh round and the PBIAS diode at four units L=39.5 left MCB 52.4 and MIN/MOUT 60.6 mV, L=38.5 59.0 and 55.1 mV: L=38.8 balances them, 56.9 and 56.7 mV (headroom bench at sf cold res low, signoff sim).} -420 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p31 lab=VCAS}
C {devices/ipin.sym} -400 -170 0 0 {name=p32 lab=NBIAS}
C {devices/ipin.sym} -400 -155 0 0 {name=p35 lab=SLEEP}
C {devices/ipin.sym} -400 -140 0 0 {name=p36 lab=SLEEP_B}
C {devices/iopin.sym} -400 -125 0 0 {name=p33 lab=VDDA}
C {devices/iopin.sym} -400 -110 0 0 {name=p37 lab=VDD}
C {devices/iopin.sym} -400 -95 0 0 {name=p34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -300 0 0 {name=RB W=0.35 L=38.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l44 lab=CN}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MCD W=12 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l35 lab=CN}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l36 lab=VCAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l37 lab=VCAS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MCB W=20 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l39 lab=VCAS}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l40 lab=NBIAS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MVSH W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l47 lab=SLEEP_B}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l48 lab=VCAS}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l49 lab=VDD}
T {MVSH (pfet_01v8 W=1 L=0.15, well at VDD): VCAS to VDD asleep (it replaces MVSL, VCAS to VSS): the output
cascodes MCIN, MCOUT, wells on VDD, are then off with their gate a volt over their source, so an asleep or off cell
takes only junction and sub-threshold leakage from the buses. It only has to hold VCAS against leakage, and to
charge the cascodes' gate (about 1 pF) to VDD within the 60 ns of the shortest sleep.
Without MVFD, MCD lifts VCAS near VDDA at the wake before NBIAS gives MCB its current, and IB then takes about 100 ns at ss cold
to bring it down through the cascodes' gates. Held at VSS through the whole count instead, the cascodes'
release added a 2-3% step that settled over 100 ns after the clamp opened (design notes).} -420 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MVFD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l50 lab=VCAS}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l51 lab=FGV}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l52 lab=FDS}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MVFE W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 110 0 1 {name=l59 lab=FDS}
C {devices/lab_pin.sym} 380 140 0 0 {name=l60 lab=SLEEP_B}
C {devices/lab_pin.sym} 420 170 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 420 140 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MFGU W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l63 lab=SLEEP}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l64 lab=SLEEP_B}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l65 lab=FGV}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l66 lab=VDD}
T {MVFE (nfet_01v8 W=2 L=0.15): MVFD's source switch, on SLEEP_B: asleep FGV is high and VCAS at VDD, so MVFD alone
would draw MVSH's current; W=2, twice MVFD, so its drop stays small against MVFD's during the fade.
MFGU (pfet_01v8 W=2 L=0.15, well at VDD): FGV to SLEEP while asleep, so FGV is at its asleep level within a few ns
of SLEEP's rise whatever the sleep before (RFD alone charges CFD with a 160 ns time constant); off at the wake,
when the fade through RFD starts from the same level every time.} 300 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RFD W=0.35 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l54 lab=SLEEP}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l55 lab=FGV}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CFD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l57 lab=FGV}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l58 lab=VSS}
T {MVFD (nfet_01v8 W=1 L=0.15, as MVSL: it only has to out-pull MCD's few uA near VSS), RFD (res_high_po_0p35
L=270, about 300 kOhm) and CFD (MIM 16 x 16, about 0.5 pF): a pull-down whose gate FGV follows SLEEP's fall with
a 147-174 ns time constant (FGV at 0.5 V 157-205 ns and at 0.3 V 215-294 ns after SLEEP falls, ff 1.98 V 85 C
res low to ss 1.62 V 0 C res high; scratch deck of this cell alone), so VCAS stays near VSS while NBIAS comes up
and is let go gradually, not in a step: MCD no longer lifts it to VDDA first, and the mirrors settle before the
release. At ss cold MVFD is still in weak inversion at the release (edge 14, 270 ns): a small pull that fades. READY error (wakeup bench, four EN phases) 1.33 -> 0.53% FS
at ss cold and 1.24 -> 0.28% at sf cold with it; a 40 ns time constant left 0.59% on one phase (design notes).} 300 80 0 0 0.3 0.3 {}
