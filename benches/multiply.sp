stailgm multiply: 5 x 5 grid of X and Y, out = I(OUTP) - I(OUTN) into the column diodes
* Quasi-static staircase: each grid point held 10 us (Y outer, X inner, 0.1 us edges), read at the end of its
* hold. The steered-off cell's tail node floats on its sink's output resistance (about 1 us): 4 us holds read
* 0.06% FS more grid error. A transient keeps the sequencer's latches in the done state that the operating point
* starts from; a DC sweep re-solved them at every point, and a flip read as a grid point.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
Vxd xd 0 pwl(0 -0.2 10u -0.2 10.1u -0.1 20u -0.1 20.1u 0 30u 0 30.1u 0.1 40u 0.1 40.1u 0.2 50u 0.2 50.1u -0.2
+ 60u -0.2 60.1u -0.1 70u -0.1 70.1u 0 80u 0 80.1u 0.1 90u 0.1 90.1u 0.2 100u 0.2 100.1u -0.2
+ 110u -0.2 110.1u -0.1 120u -0.1 120.1u 0 130u 0 130.1u 0.1 140u 0.1 140.1u 0.2 150u 0.2
+ 150.1u -0.2 160u -0.2 160.1u -0.1 170u -0.1 170.1u 0 180u 0 180.1u 0.1 190u 0.1 190.1u 0.2
+ 200u 0.2 200.1u -0.2 210u -0.2 210.1u -0.1 220u -0.1 220.1u 0 230u 0 230.1u 0.1 240u 0.1
+ 240.1u 0.2 250u 0.2)
Vyd yd 0 pwl(0 -0.2 50u -0.2 50.1u -0.1 100u -0.1 100.1u 0 150u 0 150.1u 0.1 200u 0.1 200.1u 0.2 250u 0.2)
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xd) v(yd) i(vmp) i(vmn) v(ready) v(vlogic) v(xdut.fast_b) v(xdut.clamp_b)
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
tran 10u 250u 10u 0.5u
if vecmin(v(ready)) < 0.95*vecmax(v(vlogic))
  echo "Error: READY fell during the staircase"
end
* saved from 10 us on, so the samples at 10, 20, .. 250 us are the ends of the 25 holds
linearize v(xd) v(yd) i(vmp) i(vmn)
let x = v(xd)
let y = v(yd)
let out = i(vmp) - i(vmn)
wrdata multiply.txt x y out
.endc
.end
