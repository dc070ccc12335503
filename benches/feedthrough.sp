stailgm X feedthrough at Y = 0, before trim: (out(X=+200 mV) - out(X=-200 mV))/2 as % of full scale
* full scale from the same sample: the product at X = Y = +200 mV from the four points, (out(+,+) - out(-,+)
* - out(+,0) + out(-,0))/2, which holds neither the offset nor the feedthrough. Four points held 10 us each in a transient, read at
* the end of each hold: a transient keeps the sequencer's latches in the done state (a DC sweep re-solved them).
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
Vxd xd 0 pwl(0 -0.2 10u -0.2 10.1u 0.2 20u 0.2 20.1u -0.2 30u -0.2 30.1u 0.2 40u 0.2)
Vyd yd 0 pwl(0 0 20u 0 20.1u 0.2 40u 0.2)
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
save v(xd) v(yd) i(vmp) i(vmn) v(ready) v(vlogic) v(xdut.fast_b) v(xdut.clamp_b)
tran 10u 40u 10u 0.5u
if vecmin(v(ready)) < 0.95*vecmax(v(vlogic))
  echo "Error: READY fell during the run"
end
linearize v(xd) v(yd) i(vmp) i(vmn)
let out = i(vmp) - i(vmn)
* points at 10, 20, 30, 40 us: (X,Y) = (-0.2,0) (0.2,0) (-0.2,0.2) (0.2,0.2)
if abs(v(xd)[0] + 0.2) > 1e-6
  echo "Error: the first sample is not at X = -200 mV"
end
if abs(v(yd)[3] - 0.2) > 1e-6
  echo "Error: the last sample is not at Y = +200 mV"
end
let fs = (out[3] - out[2] - out[1] + out[0])/2
if abs(fs) < 1e-6
  echo "Error: no full-scale output (under 1 uA): the macro is dead"
end
let ft_pct_fs = 100*(out[1] - out[0])/2/fs
let fs_ua = fs*1e6
echo "ft_pct_fs = $&ft_pct_fs"
echo "fs_ua = $&fs_ua"
.endc
.end
