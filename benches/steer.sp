stailgm steer: the Y law, X ramped -50..+50 mV at 17 Y levels -200..+200 mV (25 mV apart), out = I(OUTP) - I(OUTN)
* The small-X slope of the product at each Y level is what the Y side sets: the tails' square roots against Y.
* Quasi-static staircase as the plane bench: each Y step (0.1 us edge), a settle of X held at its ramp's start, then
* a ramp of 25 mV/us read every 5 mV, X going up at one level and down at the next. Files steer_K.txt, K = 0..16.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset_cell.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
* the macro's blocks as schematics: where a configuration lists a block, the sign-off puts its own netlist in place
.include build/xschem/stailgm_header.spice
.include build/xschem/stailgm_bias.spice
.include build/xschem/stailgm_localbias.spice
.include benches/bias_leaf.spice
.include build/xschem/stailgm_casbias.spice
.include build/xschem/stailgm_mirror.spice
.include build/xschem/stailgm_clamp.spice
.include build/xschem/stailgm_sleep.spice
.include build/xschem/stailgm_monitor.spice
.include build/seq/stailgm_wake.spice
.param settle=2u ramp=4u edge=0.1u period={settle+ramp}
.csparam settle={settle} ramp={ramp}
Vxd xd 0 pwl({0*period} -0.05 {0*period+settle} -0.05 {1*period} 0.05 {1*period+settle} 0.05
+ {2*period} -0.05 {2*period+settle} -0.05 {3*period} 0.05
+ {3*period+settle} 0.05 {4*period} -0.05 {4*period+settle} -0.05 {5*period} 0.05
+ {5*period+settle} 0.05 {6*period} -0.05 {6*period+settle} -0.05
+ {7*period} 0.05 {7*period+settle} 0.05 {8*period} -0.05
+ {8*period+settle} -0.05 {9*period} 0.05 {9*period+settle} 0.05 {10*period} -0.05
+ {10*period+settle} -0.05 {11*period} 0.05 {11*period+settle} 0.05
+ {12*period} -0.05 {12*period+settle} -0.05 {13*period} 0.05
+ {13*period+settle} 0.05 {14*period} -0.05 {14*period+settle} -0.05 {15*period} 0.05
+ {15*period+settle} 0.05 {16*period} -0.05 {16*period+settle} -0.05
+ {17*period} 0.05)
Vyd yd 0 pwl(0 -0.2 {1*period} -0.2 {1*period+edge} -0.175 {2*period} -0.175 {2*period+edge} -0.15 {3*period} -0.15
+ {3*period+edge} -0.125 {4*period} -0.125 {4*period+edge} -0.1 {5*period} -0.1 {5*period+edge} -0.075
+ {6*period} -0.075 {6*period+edge} -0.05 {7*period} -0.05 {7*period+edge} -0.025 {8*period} -0.025
+ {8*period+edge} 0 {9*period} 0 {9*period+edge} 0.025 {10*period} 0.025 {10*period+edge} 0.05
+ {11*period} 0.05 {11*period+edge} 0.075 {12*period} 0.075 {12*period+edge} 0.1 {13*period} 0.1
+ {13*period+edge} 0.125 {14*period} 0.125 {14*period+edge} 0.15 {15*period} 0.15 {15*period+edge} 0.175
+ {16*period} 0.175 {16*period+edge} 0.2 {17*period} 0.2)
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
* one sample every 5 mV of the ramp (20 steps over 100 mV); the settle is a whole number of samples
let tstep = ramp/20
let nsettle = floor(settle/tstep + 0.5)
if abs(nsettle*tstep - settle) > 1e-3*tstep
  echo "Error: the settle time is not a whole number of 5 mV samples"
end
let tstop = 17*(settle + ramp)
tran $&tstep $&tstop 0 $&tstep
if vecmin(v(ready)) < 0.95*vecmax(v(vlogic))
  echo "Error: READY fell during the staircase"
end
linearize v(xd) v(yd) i(vmp) i(vmn)
let nsettle = floor(settle/(ramp/20) + 0.5)
let samples = nsettle + 20
let k = 0
while k < 17
  let first = k*samples + nsettle
  let last = first + 20
  let t = time[first,last]
  let x = v(xd)[first,last]
  let y = v(yd)[first,last]
  let out = i(vmp)[first,last] - i(vmn)[first,last]
  setscale t
  wrdata steer_{$&k}.txt x y out
  let k = k + 1
end
.endc
.end
