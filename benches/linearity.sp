stailgm linearity: X ramped -200..+200 mV at Y = +200 mV, out = I(OUTP) - I(OUTN) into the column diodes
* Quasi-static: a transient ramp of 80 us, 5 mV/us, read every 5 mV. Against a DC sweep it reads 0.006% FS more
* at sf cold (a 40 us ramp: 0.013%), the lag of the slow bias nodes. A transient keeps the sequencer's latches
* in the done state that the operating point starts from; a DC sweep re-solved them at every point, and a flip
* (FAST and CLAMP on) read as a point of the curve.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
Vxd xd 0 pwl(0 -0.2 80u 0.2)
Vyd yd 0 0.2
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xd) i(vmp) i(vmn) v(ready) v(vlogic) v(xdut.fast_b) v(xdut.clamp_b)
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
tran 1u 80u 0 0.2u
if vecmin(v(ready)) < 0.95*vecmax(v(vlogic))
  echo "Error: READY fell during the ramp"
end
linearize v(xd) i(vmp) i(vmn)
let x = v(xd)
let out = i(vmp) - i(vmn)
wrdata linearity.txt x out
.endc
.end
