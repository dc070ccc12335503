stailgm Y feedthrough at X = 0, before trim: peak |out(Y) - out(Y = 0)| over Y -200..+200 mV, % of full scale
* Y ramped at X = 0 (80 us, 5 mV/us, read every 5 mV, as the Y-law bench), then four points held 10 us each for the
* full scale, the product at X = Y = +200 mV: (out(+,+) - out(-,+) - out(+,0) + out(-,0))/2. Quasi-static: a
* transient keeps the sequencer's latches in the done state that the operating point starts from.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
Vxd xd 0 pwl(0 0 80u 0 80.1u -0.2 90u -0.2 90.1u 0.2 100u 0.2 100.1u -0.2 110u -0.2 110.1u 0.2 120u 0.2)
Vyd yd 0 pwl(0 -0.2 80u 0.2 80.1u 0 100u 0 100.1u 0.2 120u 0.2)
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
save v(xd) v(yd) i(vmp) i(vmn) v(ready) v(vlogic) v(xdut.fast_b) v(xdut.clamp_b)
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
tran 1u 120u 0 0.5u
if vecmin(v(ready)) < 0.95*vecmax(v(vlogic))
  echo "Error: READY fell during the run"
end
linearize v(xd) v(yd) i(vmp) i(vmn)
let out = i(vmp) - i(vmn)
* samples every 1 us: 0..80 the Y ramp, 90, 100, 110, 120 the four points
if abs(v(yd)[0] + 0.2) > 1e-6 | abs(v(yd)[80] - 0.2) > 1e-6 | abs(v(xd)[40]) > 1e-6
  echo "Error: the Y ramp is not from -200 to +200 mV at X = 0"
end
if abs(v(xd)[90] + 0.2) > 1e-6 | abs(v(yd)[90]) > 1e-6 | abs(v(xd)[120] - 0.2) > 1e-6 | abs(v(yd)[120] - 0.2) > 1e-6
  echo "Error: the full-scale points are not at (-200, 0) .. (+200, +200) mV"
end
let fs = (out[120] - out[110] - out[100] + out[90])/2
if fs < 1e-6
  echo "Error: no positive full-scale product (under 1 uA): the macro is dead or inverted"
end
let ramp = out[0,80] - out[40]
let yft_pct_fs = 100*vecmax(abs(ramp))/fs
let yft_top_pct_fs = 100*ramp[80]/fs
let fs_ua = fs*1e6
echo "yft_pct_fs = $&yft_pct_fs"
echo "yft_top_pct_fs = $&yft_top_pct_fs"
echo "fs_ua = $&fs_ua"
.endc
.end
