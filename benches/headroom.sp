stailgm headroom: saturation margins (VDS - Vdsat) of the signal path at the peak current, X = Y = +200 mV
* Operating point with the sequencer done; printed for the datasheet's headroom table, no row judges them.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include spice/stailgm.spice
.include build/seq/stailgm_wake.spice
Vxd xd 0 0.2
Vyd yd 0 0.2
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
* worst margin of each group of devices, in mV (magnitudes, so the same line serves nfet and pfet)
let lvt = 1000*(abs(@m.xdut.xcore.xeltp.xmb1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xeltp.xmb1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let lvt2 = 1000*(abs(@m.xdut.xcore.xeltp.xmb2m.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xeltp.xmb2m.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let sink = 1000*(abs(@m.xdut.xcore.xsteer.xmsb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xsteer.xmsb1.msky130_fd_pr__nfet_01v8[vdsat]))
let tail = 1000*(abs(@m.xdut.xcore.xsteer.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsteer.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
let mir_in = 1000*(abs(@m.xdut.xcore.xmirp.xmin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmirp.xmin.msky130_fd_pr__pfet_01v8[vdsat]))
let cas_in = 1000*(abs(@m.xdut.xcore.xmirp.xmcin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmirp.xmcin.msky130_fd_pr__pfet_01v8[vdsat]))
let mir_out = 1000*(abs(@m.xdut.xcore.xmirp.xmout.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmirp.xmout.msky130_fd_pr__pfet_01v8[vdsat]))
let cas_out = 1000*(abs(@m.xdut.xcore.xmirp.xmcout.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmirp.xmcout.msky130_fd_pr__pfet_01v8[vdsat]))
let header_drop = 1000*(v(vdd) - v(xdut.xcore.vdda))
let in_p = v(xdut.xcore.dp)
let in_n = v(xdut.xcore.dn)
let qs = v(xdut.xcore.xsteer.qs)
echo "margin_lvt_pair_mv = $&lvt"
echo "margin_lvt_pair_mv = $&lvt2"
echo "margin_tail_sink_mv = $&sink"
echo "margin_quad_tail_mv = $&tail"
echo "margin_mirror_mv = $&mir_in"
echo "margin_mirror_mv = $&mir_out"
echo "margin_cascode_mv = $&cas_in"
echo "margin_cascode_mv = $&cas_out"
echo "header_drop_mv = $&header_drop"
echo "mirror_input_v = $&in_p"
echo "mirror_input_v = $&in_n"
echo "quad_source_v = $&qs"
.endc
.end
