stailgm model block: the ELTP core alone, one cell's three tails from kit sinks at gate level vg, X swept
* Differential drain current against the pin-level X at several tail currents; the other cell's sinks are off.
* The drains go into the output mirrors, each mirror's input topped up by the macro's drain current at
* X = Y = +200 mV (icm, from the steering block) less this cell's own common part, so each drain sits at the
* level the macro's does and moves with the differential current as in the macro.
.include @DIR@/header.spice
.include @DIR@/cells.spice
.include @ROOT@/model/decks/bias_awake.spice
.include @ROOT@/build/xschem/stailgm_steer.spice
.include @ROOT@/model/decks/drains.spice
.include @ROOT@/model/decks/drains_nodeset.spice
.param vg=0.6 cell_a=1
Btopp dpm 0 I = @ICM@ - (i(vmta1) + i(vmta2) + i(vmta3) + i(vmtb1) + i(vmtb2) + i(vmtb3)) / 2
Btopn dnm 0 I = @ICM@ - (i(vmta1) + i(vmta2) + i(vmta3) + i(vmtb1) + i(vmtb2) + i(vmtb3)) / 2
* X: 1 kOhm a side about 1.03 V, as in the benches
Vxd xd 0 0
Vxcm xcm 0 1.03
Exp xps xcm xd 0 0.5
Exn xns xcm xd 0 -0.5
Rxp xps xp 1k
Rxn xns xn 1k
Vga ga 0 {vg*cell_a}
Vgb gb 0 {vg*(1-cell_a)}
* tail meters, and a kit sink on each tail: one cell's three at vg, the other cell's off. Sinks W=50 L=4:
* the macro's 5 um fingers and length, 0.4-54 uA a pair over the levels and corners
Vmta1 ta1 sa1 0
Vmta2 ta2 sa2 0
Vmta3 ta3 sa3 0
Vmtb1 tb1 sb1 0
Vmtb2 tb2 sb2 0
Vmtb3 tb3 sb3 0
XSA1 sa1 ga 0 0 sky130_fd_pr__nfet_01v8 L=4 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XSA2 sa2 ga 0 0 sky130_fd_pr__nfet_01v8 L=4 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XSA3 sa3 ga 0 0 sky130_fd_pr__nfet_01v8 L=4 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XSB1 sb1 gb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XSB2 sb2 gb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XSB3 sb3 gb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcore xp xn dp dn ta1 ta2 ta3 tb1 tb2 tb3 0 stailgm_eltp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach cell 1 0
  alterparam cell_a = $cell
  foreach level @VG_LEVELS@
    alterparam vg = $level
    reset
    dc Vxd -0.2 0.2 0.025
    let x = v(xp) - v(xn)
    let ixp = (v(xps) - v(xp)) / 1k
    let idp = i(vmdp)
    let idn = i(vmdn)
    let ita1 = i(vmta1)
    let ita2 = i(vmta2)
    let ita3 = i(vmta3)
    let itb1 = i(vmtb1)
    let itb2 = i(vmtb2)
    let itb3 = i(vmtb3)
    wrdata eltp_{$cell}_{$level}.txt x ixp idp idn ita1 ita2 ita3 itb1 itb2 itb3
  end
end
.endc
.end
