stailgm model block: output mirror with its bias, input current from a kit sink, output into the column diode
* I(OUT) against I(IN), the mirror law; 1 mV gate steps, for enough points in the drains' range (8-11 uA wide).
.include @DIR@/header.spice
.include @ROOT@/model/decks/bias_awake.spice
.include @ROOT@/build/xschem/stailgm_steer.spice
.include @ROOT@/build/xschem/stailgm_mirror.spice
xmir in out g g vcas nbias vdda vdd 0 stailgm_mirror
* nodesets on the follower loop (the mirror's input and its gate line) at the macro's drain current, from the
* supply: in HSPICE mode each sweep point is solved from scratch, and without them the loop falls back to gmin
.nodeset v(in)={vdd-0.75} v(g)={vdd-1.18}
* input: a kit sink as the pair drains are, its gate swept
Vgin gin 0 0.6
Vmin in ins 0
Xsink ins gin 0 0 sky130_fd_pr__nfet_01v8 L=4 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* output: the summing column's diode, as in the benches
Vmout out col 0
Xcol col col 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vgin 0.45 0.9 0.001
let iin = i(vmin)
let iout = i(vmout)
wrdata mirror.txt iin iout
.endc
.end
