stailgm headroom: VDS - Vdsat of every signal-path device, X swept at Y = -200, 0 and +200 mV, worst printed
* The drawn cell comes extracted flat, its devices renumbered, so every device is read from a replica of its block's
* schematic at the same terminal voltages (controlled-source copies: the replicas load nothing; the Y side's replica
* makes its own QS and QSR, each mirror's its own cascode sources A and B, from the same port voltages). Margins are magnitudes, so one line serves nfet and pfet. A pair or quad device
* under 10 nA (0.1% of full scale) is off: its margin is left out. X is a quasi-static ramp at each Y (80 us,
* as the linearity bench, each after a 2 us settle): a transient keeps the sequencer's latches done.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
.include build/bench/eltp_replica.spice
.include build/bench/steer_replica.spice
.include build/bench/mirror_replica.spice
.include build/bench/casbias_replica.spice
Vxd xd 0 pwl(0 -0.2 2u -0.2 82u 0.2 84u 0.2 164u -0.2 166u -0.2 246u 0.2)
Vyd yd 0 pwl(0 0.2 82u 0.2 82.1u 0 164u 0 164.1u -0.2 246u -0.2)
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
* pair replicas: the schematic core renamed (build/bench/eltp_replica.spice), each terminal a copy of the
* macro's node, so its devices see the extracted pairs' voltages
Erxp rxp 0 xp 0 1
Erxn rxn 0 xn 0 1
Erdp rdp 0 xdut.xcell.xc.dp 0 1
Erdn rdn 0 xdut.xcell.xc.dn 0 1
Erta1 rta1 0 xdut.xcell.xc.ta1 0 1
Erta2 rta2 0 xdut.xcell.xc.ta2 0 1
Erta3 rta3 0 xdut.xcell.xc.ta3 0 1
Ertb1 rtb1 0 xdut.xcell.xc.tb1 0 1
Ertb2 rtb2 0 xdut.xcell.xc.tb2 0 1
Ertb3 rtb3 0 xdut.xcell.xc.tb3 0 1
xrep rxp rxn rdp rdn rta1 rta2 rta3 rtb1 rtb2 rtb3 0 eltp_replica
* Y-side replica (build/bench/steer_replica.spice) on copies of its ports: the tails above, Y, both bias lines and
* the switched rail
Esyp syp 0 yp 0 1
Esyn syn 0 yn 0 1
Esnb snb 0 xdut.xcell.xc.nbias 0 1
Espb spb 0 xdut.xcell.xc.pbias 0 1
Esvdda svdda 0 xdut.xcell.xc.vdda 0 1
xsrep syp syn rta1 rta2 rta3 rtb1 rtb2 rtb3 snb spb svdda 0 0 steer_replica
* mirror replicas (build/bench/mirror_replica.spice) on copies of each mirror's ports: input (the core's drain),
* output, the joined gate line, the cascode bias, NBIAS, VDDA and VDD; the cascode bias's replica on its own ports
Emdp mdp 0 xdut.xcell.xc.dp 0 1
Emop mop 0 outp 0 1
Emgp mgp 0 xdut.xcell.gp 0 1
Emdn mdn 0 xdut.xcell.xc.dn 0 1
Emon mon 0 outn 0 1
Emgn mgn 0 xdut.xcell.gn 0 1
Emvcas mvcas 0 xdut.xcell.xc.vcas 0 1
Emvdd mvdd 0 vdd 0 1
xmirp mdp mop mgp mgp mvcas snb svdda mvdd 0 mirror_replica
xmirn mdn mon mgn mgn mvcas snb svdda mvdd 0 mirror_replica
Emsl msl 0 xdut.xcell.xc.sleep_cell 0 1
Emslb mslb 0 xdut.xcell.xc.sleep_b_cell 0 1
xcas mvcas snb msl mslb svdda mvdd 0 casbias_replica
.control
set num_threads=1
save @m.xsrep.xmsa1.msky130_fd_pr__nfet_01v8[vds] @m.xsrep.xmsa1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsrep.xmsa2.msky130_fd_pr__nfet_01v8[vds] @m.xsrep.xmsa2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsrep.xmsa3.msky130_fd_pr__nfet_01v8[vds] @m.xsrep.xmsa3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsrep.xmsb1.msky130_fd_pr__nfet_01v8[vds] @m.xsrep.xmsb1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsrep.xmsb2.msky130_fd_pr__nfet_01v8[vds] @m.xsrep.xmsb2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsrep.xmsb3.msky130_fd_pr__nfet_01v8[vds] @m.xsrep.xmsb3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsrep.xmnd.msky130_fd_pr__nfet_01v8[vds] @m.xsrep.xmnd.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsrep.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xsrep.xmt.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsrep.xmpn.msky130_fd_pr__pfet_01v8[vds] @m.xsrep.xmpn.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsrep.xm5a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsrep.xm5a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsrep.xm5a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsrep.xm5b.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xsrep.xm5b.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xsrep.xm5b.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xsrep.xm5c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsrep.xm5c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsrep.xm5c.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsrep.xm6a.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xsrep.xm6a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xsrep.xm6a.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xsrep.xm6b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsrep.xm6b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsrep.xm6b.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsrep.xm6c.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xsrep.xm6c.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xsrep.xm6c.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xsrep.xmra.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsrep.xmra.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsrep.xmra.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsrep.xmrb.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xsrep.xmrb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xsrep.xmrb.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xrep.xma1p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xma1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrep.xma1p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xma1m.msky130_fd_pr__nfet_01v8_lvt[vds]
save @m.xrep.xma1m.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xma1m.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xrep.xma2p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xma2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrep.xma2p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xma2m.msky130_fd_pr__nfet_01v8_lvt[vds]
save @m.xrep.xma2m.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xma2m.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xrep.xma3p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xma3p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrep.xma3p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xma3m.msky130_fd_pr__nfet_01v8_lvt[vds]
save @m.xrep.xma3m.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xma3m.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xrep.xmb1p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xmb1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrep.xmb1p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xmb1m.msky130_fd_pr__nfet_01v8_lvt[vds]
save @m.xrep.xmb1m.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xmb1m.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xrep.xmb2p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xmb2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrep.xmb2p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xmb2m.msky130_fd_pr__nfet_01v8_lvt[vds]
save @m.xrep.xmb2m.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xmb2m.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xrep.xmb3p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xmb3p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrep.xmb3p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrep.xmb3m.msky130_fd_pr__nfet_01v8_lvt[vds]
save @m.xrep.xmb3m.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep.xmb3m.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xmirp.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xmirp.xmin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xmirp.xmout.msky130_fd_pr__pfet_01v8[vds] @m.xmirp.xmout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xmirn.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xmirn.xmin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xmirn.xmout.msky130_fd_pr__pfet_01v8[vds] @m.xmirn.xmout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xmirp.xmcin.msky130_fd_pr__pfet_01v8[vds] @m.xmirp.xmcin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xmirp.xmcout.msky130_fd_pr__pfet_01v8[vds]
save @m.xmirp.xmcout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xmirn.xmcin.msky130_fd_pr__pfet_01v8[vds] @m.xmirn.xmcin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xmirn.xmcout.msky130_fd_pr__pfet_01v8[vds]
save @m.xmirn.xmcout.msky130_fd_pr__pfet_01v8[vdsat] @m.xcas.xmcb.msky130_fd_pr__nfet_01v8[vds]
save @m.xcas.xmcb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vds]
save @m.xmirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vds]
save @m.xmirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmirp.xmfs.msky130_fd_pr__nfet_01v8[vds] @m.xmirp.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmirn.xmfs.msky130_fd_pr__nfet_01v8[vds] @m.xmirn.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmirp.xmin.msky130_fd_pr__pfet_01v8[id] @m.xmirn.xmin.msky130_fd_pr__pfet_01v8[id]
save v(ready) v(vlogic) v(xdut.fast_b) v(xdut.clamp_b)
save v(xdut.xcell.xc.xsteer_qs) v(xsrep.qs) v(xdut.xcell.xc.xsteer_qsr) v(xsrep.qsr)
save v(xdut.xcell.xc.xmirp_a) v(xmirp.a) v(xdut.xcell.xc.xmirp_b) v(xmirp.b)
save v(xdut.xcell.xc.xmirn_a) v(xmirn.a) v(xdut.xcell.xc.xmirn_b) v(xmirn.b)
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
tran 1u 246u 0 0.2u
* the Y side's replica must sit where the drawn block does: its QS and QSR against the block's labelled nodes
if vecmax(abs(v(xdut.xcell.xc.xsteer_qs) - v(xsrep.qs))) > 5m | vecmax(abs(v(xdut.xcell.xc.xsteer_qsr) - v(xsrep.qsr))) > 5m
  echo "Error: the Y side replica's QS or QSR is over 5 mV from the drawn block's"
end
* and each mirror's replica where the drawn mirror is: its cascode sources A and B against the extracted nets
if vecmax(abs(v(xdut.xcell.xc.xmirp_a) - v(xmirp.a))) > 5m | vecmax(abs(v(xdut.xcell.xc.xmirp_b) - v(xmirp.b))) > 5m
  echo "Error: the P mirror replica's A or B is over 5 mV from the drawn mirror's"
end
if vecmax(abs(v(xdut.xcell.xc.xmirn_a) - v(xmirn.a))) > 5m | vecmax(abs(v(xdut.xcell.xc.xmirn_b) - v(xmirn.b))) > 5m
  echo "Error: the N mirror replica's A or B is over 5 mV from the drawn mirror's"
end
* a dead or unbiased macro would read well inside every margin: each mirror input carries 15-30 uA at X = 0
if vecmin(abs(@m.xmirp.xmin.msky130_fd_pr__pfet_01v8[id])) < 5u
  echo "Error: the P-side mirror input carries under 5 uA: the macro is not biased"
end
if vecmin(abs(@m.xmirn.xmin.msky130_fd_pr__pfet_01v8[id])) < 5u
  echo "Error: the N-side mirror input carries under 5 uA: the macro is not biased"
end
* worst over the three sweeps for each device, then the worst of each group and of all; the worst device's name
* goes to the log
set worst_name = none
let worst = 1e9
let margin_sink_mv = 1e9
foreach dev msa1 msa2 msa3 msb1 msb2 msb3 mnd
  let m = 1000 * vecmin(abs(@m.xsrep.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsrep.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if m < margin_sink_mv
    let margin_sink_mv = m
  end
  if m < worst
    let worst = m
    set worst_name = {$dev}
  end
end
let margin_quad_mv = 1e9
foreach dev mt mpn
  let m = 1000 * vecmin(abs(@m.xsrep.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsrep.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if m < margin_quad_mv
    let margin_quad_mv = m
  end
  if m < worst
    let worst = m
    set worst_name = {$dev}
  end
end
foreach dev m5a m5b m5c m6a m6b m6c
  let m = 1000 * vecmin(abs(@m.xsrep.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsrep.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]) + 10 * (abs(@m.xsrep.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]) lt 10n))
  if m < margin_quad_mv
    let margin_quad_mv = m
  end
  if m < worst
    let worst = m
    set worst_name = {$dev}
  end
end
let margin_pair_mv = 1e9
foreach dev ma1p ma1m ma2p ma2m ma3p ma3m mb1p mb1m mb2p mb2m mb3p mb3m
  let m = 1000 * vecmin(abs(@m.xrep.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrep.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + 10 * (abs(@m.xrep.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]) lt 10n))
  if m < margin_pair_mv
    let margin_pair_mv = m
  end
  if m < worst
    let worst = m
    set worst_name = {$dev}
  end
end
let margin_mirror_mv = 1e9
foreach dev mirp.xmin mirp.xmout mirn.xmin mirn.xmout
  let m = 1000 * vecmin(abs(@m.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if m < margin_mirror_mv
    let margin_mirror_mv = m
  end
  if m < worst
    let worst = m
    set worst_name = {$dev}
  end
end
let margin_cascode_mv = 1e9
foreach dev mirp.xmcin mirp.xmcout mirn.xmcin mirn.xmcout
  let m = 1000 * vecmin(abs(@m.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if m < margin_cascode_mv
    let margin_cascode_mv = m
  end
  if m < worst
    let worst = m
    set worst_name = {$dev}
  end
end
foreach dev cas.xmcb
  let m = 1000 * vecmin(abs(@m.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if m < margin_cascode_mv
    let margin_cascode_mv = m
  end
  if m < worst
    let worst = m
    set worst_name = {$dev}
  end
end
let margin_follower_mv = 1e9
foreach dev mirp.xmf mirn.xmf
  let m = 1000 * vecmin(abs(@m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  if m < margin_follower_mv
    let margin_follower_mv = m
  end
  if m < worst
    let worst = m
    set worst_name = {$dev}
  end
end
foreach dev mirp.xmfs mirn.xmfs
  let m = 1000 * vecmin(abs(@m.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if m < margin_follower_mv
    let margin_follower_mv = m
  end
  if m < worst
    let worst = m
    set worst_name = {$dev}
  end
end
echo "margin_sink_mv = $&margin_sink_mv"
echo "margin_quad_mv = $&margin_quad_mv"
echo "margin_pair_mv = $&margin_pair_mv"
echo "margin_mirror_mv = $&margin_mirror_mv"
echo "margin_cascode_mv = $&margin_cascode_mv"
echo "margin_follower_mv = $&margin_follower_mv"
* the replica halves (MRA, MRB) set QSR to QS for MPN; at ff hot their drains (NBIAS) sit near QSR and they
* leave saturation while QSR stays near QS (34 mV at ff hot with Y at 0.15 V, a scratch operating point), so
* their margin is printed apart, not in the worst
let margin_replica_mv = 1e9
foreach dev mra mrb
  let m = 1000 * vecmin(abs(@m.xsrep.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsrep.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  if m < margin_replica_mv
    let margin_replica_mv = m
  end
end
echo "margin_replica_mv = $&margin_replica_mv"
let margin_worst_mv = worst
echo "worst device: $worst_name"
echo "margin_worst_mv = $&margin_worst_mv"
.endc
.end
