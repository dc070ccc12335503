stailgm X feedthrough at Y = 0, before trim: (out(X=+200 mV) - out(X=-200 mV))/2 as % of full scale
* full scale from the same sample: out at X = Y = +200 mV.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include spice/stailgm.spice
.include build/seq/stailgm_wake.spice
Vxd xd 0 0
Vyd yd 0 0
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
dc Vxd -0.2 0.2 0.4 Vyd 0 0.2 0.2
let out = i(vmp) - i(vmn)
* points: (X,Y) = (-0.2,0) (0.2,0) (-0.2,0.2) (0.2,0.2)
let fs = out[3]
if abs(fs) < 1e-6
  echo "Error: no full-scale output (under 1 uA): the macro is dead"
end
let ft_pct_fs = 100*(out[1] - out[0])/2/fs
let fs_ua = fs*1e6
echo "ft_pct_fs = $&ft_pct_fs"
echo "fs_ua = $&fs_ua"
.endc
.end
