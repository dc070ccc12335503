stailgm model: the Verilog-A model on the 5 x 5 grid of X and Y, into the column diodes
.include @DIR@/header.spice
.include @ROOT@/benches/fixture.spice
.include @DIR@/model_card.spice
Vxd xd 0 0
Vyd yd 0 0
* awake and settled: SLEEP, FAST and CLAMP low
Nmodel xp xn yp yn outp outn 0 0 0 stailgm_card
* the model has no sequencer: READY held low for the fixture's load
Vready ready 0 0
.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vxd -0.2 0.2 0.1 Vyd -0.2 0.2 0.1
let x = v(xd)
let y = v(yd)
let out = i(vmp) - i(vmn)
wrdata model_grid.txt x y out
.endc
.end
