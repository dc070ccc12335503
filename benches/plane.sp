stailgm plane: X ramped -200..+200 mV at 17 Y levels -200..+200 mV (25 mV apart), out = I(OUTP) - I(OUTN)
* Quasi-static staircase: each Y step (0.1 us edge) is followed by a settle of X held at its ramp's start, then a
* ramp of 25 mV/us read every 5 mV; X goes up at one level and down at the next, so it never jumps. A transient
* keeps the sequencer's latches in the done state that the operating point starts from. Each level's 81 samples
* go to their own file plane_K.txt (K = 0..16 from Y = -200 mV) for python3 -m stailgm_meas.post plane.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
* settle: the tails and drains after each Y step (2 us; a 2x slower ramp read 0.01% FS more on the earlier design)
.param settle=2u ramp=16u edge=0.1u period={settle+ramp}
.csparam settle={settle} ramp={ramp}
Vxd xd 0 pwl(0 -0.2 {0*period+settle} -0.2 {1*period} 0.2 {1*period+settle} 0.2 {2*period} -0.2
+ {2*period+settle} -0.2 {3*period} 0.2 {3*period+settle} 0.2 {4*period} -0.2 {4*period+settle} -0.2
+ {5*period} 0.2 {5*period+settle} 0.2 {6*period} -0.2 {6*period+settle} -0.2 {7*period} 0.2
+ {7*period+settle} 0.2 {8*period} -0.2 {8*period+settle} -0.2 {9*period} 0.2 {9*period+settle} 0.2
+ {10*period} -0.2 {10*period+settle} -0.2 {11*period} 0.2 {11*period+settle} 0.2 {12*period} -0.2
+ {12*period+settle} -0.2 {13*period} 0.2 {13*period+settle} 0.2 {14*period} -0.2 {14*period+settle} -0.2
+ {15*period} 0.2 {15*period+settle} 0.2 {16*period} -0.2 {16*period+settle} -0.2 {17*period} 0.2)
Vyd yd 0 pwl(0 -0.2 {period} -0.2 {1*period+edge} -0.175 {2*period} -0.175 {2*period+edge} -0.15
+ {3*period} -0.15 {3*period+edge} -0.125 {4*period} -0.125 {4*period+edge} -0.1 {5*period} -0.1
+ {5*period+edge} -0.075 {6*period} -0.075 {6*period+edge} -0.05 {7*period} -0.05 {7*period+edge} -0.025
+ {8*period} -0.025 {8*period+edge} 0 {9*period} 0 {9*period+edge} 0.025 {10*period} 0.025
+ {10*period+edge} 0.05 {11*period} 0.05 {11*period+edge} 0.075 {12*period} 0.075 {12*period+edge} 0.1
+ {13*period} 0.1 {13*period+edge} 0.125 {14*period} 0.125 {14*period+edge} 0.15 {15*period} 0.15
+ {15*period+edge} 0.175 {16*period} 0.175 {16*period+edge} 0.2 {17*period} 0.2)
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
* one sample every 5 mV of the ramp; the settle is a whole number of samples
let tstep = ramp/80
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
* the vectors made before the transient stay in its plot; settle and ramp (.csparam) are seen from every plot
let nsettle = floor(settle/(ramp/80) + 0.5)
let samples = nsettle + 80
let k = 0
while k < 17
  let first = k*samples + nsettle
  let last = first + 80
  let t = time[first,last]
  let x = v(xd)[first,last]
  let y = v(yd)[first,last]
  let out = i(vmp)[first,last] - i(vmn)[first,last]
  setscale t
  wrdata plane_{$&k}.txt x y out
  let k = k + 1
end
.endc
.end
