stailgm headroom: VDS - Vdsat of every signal-path device over the X sweep at Y = +200 mV, worst printed
* Steering and mirror devices are read from their operating points. The extracted core's devices are renumbered,
* so the pairs are read from a replica of the schematic core at the same terminal voltages (controlled-source
* copies: the replica loads nothing). Margins are magnitudes, so one line serves nfet and pfet. A pair device
* under 10 nA (0.05% of full scale) is off: the steered-off cell at Y = +200 mV, whose tail node rises with no
* current; it has no saturation to keep, and its points are left out of its margin. X is a quasi-static ramp
* (80 us, as in the linearity bench): a transient keeps the sequencer's latches in their done state.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include spice/stailgm.spice
.include build/seq/stailgm_wake.spice
.include build/bench/eltp_replica.spice
Vxd xd 0 pwl(0 -0.2 80u 0.2)
Vyd yd 0 0.2
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
* pair replicas: the schematic core renamed (build/bench/eltp_replica.spice), each terminal a copy of the
* macro's node, so its devices see the extracted pairs' voltages
Erxp rxp 0 xp 0 1
Erxn rxn 0 xn 0 1
Erdp rdp 0 xdut.xcore.dp 0 1
Erdn rdn 0 xdut.xcore.dn 0 1
Erta1 rta1 0 xdut.xcore.ta1 0 1
Erta2 rta2 0 xdut.xcore.ta2 0 1
Ertb1 rtb1 0 xdut.xcore.tb1 0 1
Ertb2 rtb2 0 xdut.xcore.tb2 0 1
xrep rxp rxn rdp rdn rta1 rta2 rtb1 rtb2 0 eltp_replica
.control
set num_threads=1
save @m.xdut.xcore.xsteer.xmsa1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xsteer.xmsa1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsteer.xmsa2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xsteer.xmsa2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsteer.xmsb1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xsteer.xmsb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsteer.xmsb2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xsteer.xmsb2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsteer.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsteer.xmt.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xsteer.xm5a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsteer.xm5a.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xsteer.xm5b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsteer.xm5b.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xsteer.xm6a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsteer.xm6a.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xsteer.xm6b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsteer.xm6b.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmirp.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmirp.xmin.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmirp.xmcin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmirp.xmcin.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmirp.xmout.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmirp.xmout.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmirp.xmcout.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmirp.xmcout.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xmirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xmirp.xmfs.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmirp.xmfs.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmirn.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmirn.xmin.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmirn.xmcin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmirn.xmcin.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmirn.xmout.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmirn.xmout.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmirn.xmcout.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmirn.xmcout.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xmirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xmirn.xmfs.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmirn.xmfs.msky130_fd_pr__nfet_01v8[vdsat] @m.xrep.xma1p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xma1p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xma1m.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xma1m.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xma2p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xma2p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xma2m.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xma2m.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xmb1p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xmb1p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xmb1m.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xmb1m.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xmb2p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xmb2p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xmb2m.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xmb2m.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xma1p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xma1m.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xma2p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xma2m.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xmb1p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xmb1m.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xmb2p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xmb2m.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xmirp.xmin.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmirn.xmin.msky130_fd_pr__pfet_01v8[id] v(ready) v(vlogic) v(xdut.xcore.fast_b) v(xdut.xcore.clamp_b)
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.xcore.fast_b) < 0.95*v(vlogic) | v(xdut.xcore.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
tran 1u 80u 0 0.2u
* a dead or unbiased macro would read well inside every margin: each mirror input carries 24-41 uA at X = 0
if vecmin(abs(@m.xdut.xcore.xmirp.xmin.msky130_fd_pr__pfet_01v8[id])) < 5u
  echo "Error: the P-side mirror input carries under 5 uA: the macro is not biased"
end
if vecmin(abs(@m.xdut.xcore.xmirn.xmin.msky130_fd_pr__pfet_01v8[id])) < 5u
  echo "Error: the N-side mirror input carries under 5 uA: the macro is not biased"
end
* worst over the sweep for each device, then the worst device; its name goes to the log
set worst_name = none
let worst = 1e9
let m_sink_sa1 = 1000 * vecmin(abs(@m.xdut.xcore.xsteer.xmsa1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xsteer.xmsa1.msky130_fd_pr__nfet_01v8[vdsat]))
if m_sink_sa1 < worst
  let worst = m_sink_sa1
  set worst_name = sink_sa1
end
let m_sink_sa2 = 1000 * vecmin(abs(@m.xdut.xcore.xsteer.xmsa2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xsteer.xmsa2.msky130_fd_pr__nfet_01v8[vdsat]))
if m_sink_sa2 < worst
  let worst = m_sink_sa2
  set worst_name = sink_sa2
end
let m_sink_sb1 = 1000 * vecmin(abs(@m.xdut.xcore.xsteer.xmsb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xsteer.xmsb1.msky130_fd_pr__nfet_01v8[vdsat]))
if m_sink_sb1 < worst
  let worst = m_sink_sb1
  set worst_name = sink_sb1
end
let m_sink_sb2 = 1000 * vecmin(abs(@m.xdut.xcore.xsteer.xmsb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xsteer.xmsb2.msky130_fd_pr__nfet_01v8[vdsat]))
if m_sink_sb2 < worst
  let worst = m_sink_sb2
  set worst_name = sink_sb2
end
let m_quad_tail = 1000 * vecmin(abs(@m.xdut.xcore.xsteer.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsteer.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
if m_quad_tail < worst
  let worst = m_quad_tail
  set worst_name = quad_tail
end
let m_quad_5a = 1000 * vecmin(abs(@m.xdut.xcore.xsteer.xm5a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsteer.xm5a.msky130_fd_pr__pfet_01v8[vdsat]))
if m_quad_5a < worst
  let worst = m_quad_5a
  set worst_name = quad_5a
end
let m_quad_5b = 1000 * vecmin(abs(@m.xdut.xcore.xsteer.xm5b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsteer.xm5b.msky130_fd_pr__pfet_01v8[vdsat]))
if m_quad_5b < worst
  let worst = m_quad_5b
  set worst_name = quad_5b
end
let m_quad_6a = 1000 * vecmin(abs(@m.xdut.xcore.xsteer.xm6a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsteer.xm6a.msky130_fd_pr__pfet_01v8[vdsat]))
if m_quad_6a < worst
  let worst = m_quad_6a
  set worst_name = quad_6a
end
let m_quad_6b = 1000 * vecmin(abs(@m.xdut.xcore.xsteer.xm6b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsteer.xm6b.msky130_fd_pr__pfet_01v8[vdsat]))
if m_quad_6b < worst
  let worst = m_quad_6b
  set worst_name = quad_6b
end
let m_mirp_in = 1000 * vecmin(abs(@m.xdut.xcore.xmirp.xmin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmirp.xmin.msky130_fd_pr__pfet_01v8[vdsat]))
if m_mirp_in < worst
  let worst = m_mirp_in
  set worst_name = mirp_in
end
let m_mirp_cin = 1000 * vecmin(abs(@m.xdut.xcore.xmirp.xmcin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmirp.xmcin.msky130_fd_pr__pfet_01v8[vdsat]))
if m_mirp_cin < worst
  let worst = m_mirp_cin
  set worst_name = mirp_cin
end
let m_mirp_out = 1000 * vecmin(abs(@m.xdut.xcore.xmirp.xmout.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmirp.xmout.msky130_fd_pr__pfet_01v8[vdsat]))
if m_mirp_out < worst
  let worst = m_mirp_out
  set worst_name = mirp_out
end
let m_mirp_cout = 1000 * vecmin(abs(@m.xdut.xcore.xmirp.xmcout.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmirp.xmcout.msky130_fd_pr__pfet_01v8[vdsat]))
if m_mirp_cout < worst
  let worst = m_mirp_cout
  set worst_name = mirp_cout
end
let m_mirp_f = 1000 * vecmin(abs(@m.xdut.xcore.xmirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if m_mirp_f < worst
  let worst = m_mirp_f
  set worst_name = mirp_f
end
let m_mirp_fs = 1000 * vecmin(abs(@m.xdut.xcore.xmirp.xmfs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmirp.xmfs.msky130_fd_pr__nfet_01v8[vdsat]))
if m_mirp_fs < worst
  let worst = m_mirp_fs
  set worst_name = mirp_fs
end
let m_mirn_in = 1000 * vecmin(abs(@m.xdut.xcore.xmirn.xmin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmirn.xmin.msky130_fd_pr__pfet_01v8[vdsat]))
if m_mirn_in < worst
  let worst = m_mirn_in
  set worst_name = mirn_in
end
let m_mirn_cin = 1000 * vecmin(abs(@m.xdut.xcore.xmirn.xmcin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmirn.xmcin.msky130_fd_pr__pfet_01v8[vdsat]))
if m_mirn_cin < worst
  let worst = m_mirn_cin
  set worst_name = mirn_cin
end
let m_mirn_out = 1000 * vecmin(abs(@m.xdut.xcore.xmirn.xmout.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmirn.xmout.msky130_fd_pr__pfet_01v8[vdsat]))
if m_mirn_out < worst
  let worst = m_mirn_out
  set worst_name = mirn_out
end
let m_mirn_cout = 1000 * vecmin(abs(@m.xdut.xcore.xmirn.xmcout.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmirn.xmcout.msky130_fd_pr__pfet_01v8[vdsat]))
if m_mirn_cout < worst
  let worst = m_mirn_cout
  set worst_name = mirn_cout
end
let m_mirn_f = 1000 * vecmin(abs(@m.xdut.xcore.xmirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if m_mirn_f < worst
  let worst = m_mirn_f
  set worst_name = mirn_f
end
let m_mirn_fs = 1000 * vecmin(abs(@m.xdut.xcore.xmirn.xmfs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmirn.xmfs.msky130_fd_pr__nfet_01v8[vdsat]))
if m_mirn_fs < worst
  let worst = m_mirn_fs
  set worst_name = mirn_fs
end
let m_pair_a1p = 1000 * vecmin(abs(@m.xrep.xma1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrep.xma1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + 10 * (abs(@m.xrep.xma1p.msky130_fd_pr__nfet_01v8_lvt[id]) lt 10n))
if m_pair_a1p < worst
  let worst = m_pair_a1p
  set worst_name = pair_a1p
end
let m_pair_a1m = 1000 * vecmin(abs(@m.xrep.xma1m.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrep.xma1m.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + 10 * (abs(@m.xrep.xma1m.msky130_fd_pr__nfet_01v8_lvt[id]) lt 10n))
if m_pair_a1m < worst
  let worst = m_pair_a1m
  set worst_name = pair_a1m
end
let m_pair_a2p = 1000 * vecmin(abs(@m.xrep.xma2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrep.xma2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + 10 * (abs(@m.xrep.xma2p.msky130_fd_pr__nfet_01v8_lvt[id]) lt 10n))
if m_pair_a2p < worst
  let worst = m_pair_a2p
  set worst_name = pair_a2p
end
let m_pair_a2m = 1000 * vecmin(abs(@m.xrep.xma2m.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrep.xma2m.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + 10 * (abs(@m.xrep.xma2m.msky130_fd_pr__nfet_01v8_lvt[id]) lt 10n))
if m_pair_a2m < worst
  let worst = m_pair_a2m
  set worst_name = pair_a2m
end
let m_pair_b1p = 1000 * vecmin(abs(@m.xrep.xmb1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrep.xmb1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + 10 * (abs(@m.xrep.xmb1p.msky130_fd_pr__nfet_01v8_lvt[id]) lt 10n))
if m_pair_b1p < worst
  let worst = m_pair_b1p
  set worst_name = pair_b1p
end
let m_pair_b1m = 1000 * vecmin(abs(@m.xrep.xmb1m.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrep.xmb1m.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + 10 * (abs(@m.xrep.xmb1m.msky130_fd_pr__nfet_01v8_lvt[id]) lt 10n))
if m_pair_b1m < worst
  let worst = m_pair_b1m
  set worst_name = pair_b1m
end
let m_pair_b2p = 1000 * vecmin(abs(@m.xrep.xmb2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrep.xmb2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + 10 * (abs(@m.xrep.xmb2p.msky130_fd_pr__nfet_01v8_lvt[id]) lt 10n))
if m_pair_b2p < worst
  let worst = m_pair_b2p
  set worst_name = pair_b2p
end
let m_pair_b2m = 1000 * vecmin(abs(@m.xrep.xmb2m.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrep.xmb2m.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + 10 * (abs(@m.xrep.xmb2m.msky130_fd_pr__nfet_01v8_lvt[id]) lt 10n))
if m_pair_b2m < worst
  let worst = m_pair_b2m
  set worst_name = pair_b2m
end
let margin_sink_mv = m_sink_sa1
if m_sink_sa2 < margin_sink_mv
  let margin_sink_mv = m_sink_sa2
end
if m_sink_sb1 < margin_sink_mv
  let margin_sink_mv = m_sink_sb1
end
if m_sink_sb2 < margin_sink_mv
  let margin_sink_mv = m_sink_sb2
end
echo "margin_sink_mv = $&margin_sink_mv"
let margin_quad_mv = m_quad_tail
if m_quad_5a < margin_quad_mv
  let margin_quad_mv = m_quad_5a
end
if m_quad_5b < margin_quad_mv
  let margin_quad_mv = m_quad_5b
end
if m_quad_6a < margin_quad_mv
  let margin_quad_mv = m_quad_6a
end
if m_quad_6b < margin_quad_mv
  let margin_quad_mv = m_quad_6b
end
echo "margin_quad_mv = $&margin_quad_mv"
let margin_pair_mv = m_pair_a1p
if m_pair_a1m < margin_pair_mv
  let margin_pair_mv = m_pair_a1m
end
if m_pair_a2p < margin_pair_mv
  let margin_pair_mv = m_pair_a2p
end
if m_pair_a2m < margin_pair_mv
  let margin_pair_mv = m_pair_a2m
end
if m_pair_b1p < margin_pair_mv
  let margin_pair_mv = m_pair_b1p
end
if m_pair_b1m < margin_pair_mv
  let margin_pair_mv = m_pair_b1m
end
if m_pair_b2p < margin_pair_mv
  let margin_pair_mv = m_pair_b2p
end
if m_pair_b2m < margin_pair_mv
  let margin_pair_mv = m_pair_b2m
end
echo "margin_pair_mv = $&margin_pair_mv"
let margin_mirror_mv = m_mirp_in
if m_mirp_out < margin_mirror_mv
  let margin_mirror_mv = m_mirp_out
end
if m_mirn_in < margin_mirror_mv
  let margin_mirror_mv = m_mirn_in
end
if m_mirn_out < margin_mirror_mv
  let margin_mirror_mv = m_mirn_out
end
echo "margin_mirror_mv = $&margin_mirror_mv"
let margin_cascode_mv = m_mirp_cin
if m_mirp_cout < margin_cascode_mv
  let margin_cascode_mv = m_mirp_cout
end
if m_mirn_cin < margin_cascode_mv
  let margin_cascode_mv = m_mirn_cin
end
if m_mirn_cout < margin_cascode_mv
  let margin_cascode_mv = m_mirn_cout
end
echo "margin_cascode_mv = $&margin_cascode_mv"
let margin_follower_mv = m_mirp_f
if m_mirp_fs < margin_follower_mv
  let margin_follower_mv = m_mirp_fs
end
if m_mirn_f < margin_follower_mv
  let margin_follower_mv = m_mirn_f
end
if m_mirn_fs < margin_follower_mv
  let margin_follower_mv = m_mirn_fs
end
echo "margin_follower_mv = $&margin_follower_mv"
let margin_worst_mv = worst
echo "worst device: $worst_name"
echo "margin_worst_mv = $&margin_worst_mv"
.endc
.end
