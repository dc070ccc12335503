stailgm column linearity: all eight X swept -200..+200 mV together at Y = +200 mV, every tap and the buses
* Quasi-static: from the operating point at X = 0 (at X = -200 mV it fell back to gmin stepping at sf cold), X
* goes to -200 mV in 2 us, holds 1 us, then ramps to +200 mV in 40 us, 10 mV/us, read every 5 mV (on the macro a
* 40 us ramp read 0.013% FS over a DC sweep at sf cold). A DC sweep re-solves the whole column at every point:
* about 35 s a point at tt from the nodesets, and its first point fell back to gmin stepping.
.include benches/column_fixture.spice
.include build/seq/seq_done.spice
.include benches/column_mirror_nodeset.spice
.include spice/stailgm_cell.spice
.include spice/stailgm_column.spice
.include build/seq/stailgm_wake.spice
.include build/bench/mirror_replica.spice
.include build/bench/casbias_replica.spice
.option method=gear
Vxd xd 0 pwl(0 0 2u -0.2 3u -0.2 43u 0.2)
Vx1d x1d xd 0
Vx2d x2d xd 0
Vx3d x3d xd 0
Vx4d x4d xd 0
Vx5d x5d xd 0
Vx6d x6d xd 0
Vx7d x7d xd 0
Vx8d x8d xd 0
Vy1d y1d 0 0.2
Vy2d y2d 0 0.2
Vy3d y3d 0 0.2
Vy4d y4d 0 0.2
Vy5d y5d 0 0.2
Vy6d y6d 0 0.2
Vy7d y7d 0 0.2
Vy8d y8d 0 0.2
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
* headroom replicas of cells 1 and 8's mirrors and cascode bias (build/bench/*_replica.spice): the drawn cell comes
* extracted flat, its devices renumbered, so each device is read from its block's schematic on copies of the
* drawn block's port voltages (the replicas load nothing and make their own cascode sources A and B)
Ec1dp c1dp 0 xdut.xcell1.xc.dp 0 1
Ec1op c1op 0 outp1 0 1
Ec1gp c1gp 0 xdut.xcell1.gp 0 1
Ec1dn c1dn 0 xdut.xcell1.xc.dn 0 1
Ec1on c1on 0 outn1 0 1
Ec1gn c1gn 0 xdut.xcell1.gn 0 1
Ec1vcas c1vcas 0 xdut.xcell1.xc.vcas 0 1
Ec1nb c1nb 0 xdut.xcell1.xc.nbias 0 1
Ec1vdda c1vdda 0 xdut.xcell1.xc.vdda 0 1
Ec1sl c1sl 0 xdut.xcell1.xc.sleep_cell 0 1
Ec1slb c1slb 0 xdut.xcell1.xc.sleep_b_cell 0 1
xc1mirp c1dp c1op c1gp c1gp c1vcas c1nb c1vdda vdd 0 mirror_replica
xc1mirn c1dn c1on c1gn c1gn c1vcas c1nb c1vdda vdd 0 mirror_replica
xc1cas c1vcas c1nb c1sl c1slb c1vdda vdd 0 casbias_replica
Ec8dp c8dp 0 xdut.xcell8.xc.dp 0 1
Ec8op c8op 0 outp8 0 1
Ec8gp c8gp 0 xdut.xcell8.gp 0 1
Ec8dn c8dn 0 xdut.xcell8.xc.dn 0 1
Ec8on c8on 0 outn8 0 1
Ec8gn c8gn 0 xdut.xcell8.gn 0 1
Ec8vcas c8vcas 0 xdut.xcell8.xc.vcas 0 1
Ec8nb c8nb 0 xdut.xcell8.xc.nbias 0 1
Ec8vdda c8vdda 0 xdut.xcell8.xc.vdda 0 1
Ec8sl c8sl 0 xdut.xcell8.xc.sleep_cell 0 1
Ec8slb c8slb 0 xdut.xcell8.xc.sleep_b_cell 0 1
xc8mirp c8dp c8op c8gp c8gp c8vcas c8nb c8vdda vdd 0 mirror_replica
xc8mirn c8dn c8on c8gn c8gn c8vcas c8nb c8vdda vdd 0 mirror_replica
xc8cas c8vcas c8nb c8sl c8slb c8vdda vdd 0 casbias_replica
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xd) v(ready) v(vlogic) v(xdut.fast_b) v(xdut.clamp_b) i(vmp) i(vmn)
+ i(vtp1) i(vtn1) i(vtp2) i(vtn2) i(vtp3) i(vtn3) i(vtp4) i(vtn4)
+ i(vtp5) i(vtn5) i(vtp6) i(vtn6) i(vtp7) i(vtn7) i(vtp8) i(vtn8)
+ v(xdut.xcell1.xc.xmirp_a) v(xc1mirp.a) v(xdut.xcell1.xc.xmirp_b) v(xc1mirp.b)
+ v(xdut.xcell1.xc.xmirn_a) v(xc1mirn.a) v(xdut.xcell1.xc.xmirn_b) v(xc1mirn.b)
+ v(xdut.xcell8.xc.xmirp_a) v(xc8mirp.a) v(xdut.xcell8.xc.xmirp_b) v(xc8mirp.b)
+ v(xdut.xcell8.xc.xmirn_a) v(xc8mirn.a) v(xdut.xcell8.xc.xmirn_b) v(xc8mirn.b)
* headroom (design review C17): the output-side devices of cells 1 and 8, nearest and farthest from the diodes
save @m.xc1mirp.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xc1mirp.xmin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc1mirp.xmout.msky130_fd_pr__pfet_01v8[vds] @m.xc1mirp.xmout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc1mirn.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xc1mirn.xmin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc1mirn.xmout.msky130_fd_pr__pfet_01v8[vds] @m.xc1mirn.xmout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc1mirp.xmcin.msky130_fd_pr__pfet_01v8[vds] @m.xc1mirp.xmcin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc1mirp.xmcout.msky130_fd_pr__pfet_01v8[vds] @m.xc1mirp.xmcout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc1mirn.xmcin.msky130_fd_pr__pfet_01v8[vds] @m.xc1mirn.xmcin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc1mirn.xmcout.msky130_fd_pr__pfet_01v8[vds] @m.xc1mirn.xmcout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc1cas.xmcb.msky130_fd_pr__nfet_01v8[vds] @m.xc1cas.xmcb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xc1mirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc1mirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xc1mirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc1mirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xc1mirp.xmfs.msky130_fd_pr__nfet_01v8[vds] @m.xc1mirp.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xc1mirn.xmfs.msky130_fd_pr__nfet_01v8[vds] @m.xc1mirn.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xc1mirp.xmin.msky130_fd_pr__pfet_01v8[id] @m.xc1mirn.xmin.msky130_fd_pr__pfet_01v8[id]
save @m.xc8mirp.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xc8mirp.xmin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc8mirp.xmout.msky130_fd_pr__pfet_01v8[vds] @m.xc8mirp.xmout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc8mirn.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xc8mirn.xmin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc8mirn.xmout.msky130_fd_pr__pfet_01v8[vds] @m.xc8mirn.xmout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc8mirp.xmcin.msky130_fd_pr__pfet_01v8[vds] @m.xc8mirp.xmcin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc8mirp.xmcout.msky130_fd_pr__pfet_01v8[vds] @m.xc8mirp.xmcout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc8mirn.xmcin.msky130_fd_pr__pfet_01v8[vds] @m.xc8mirn.xmcin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc8mirn.xmcout.msky130_fd_pr__pfet_01v8[vds] @m.xc8mirn.xmcout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xc8cas.xmcb.msky130_fd_pr__nfet_01v8[vds] @m.xc8cas.xmcb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xc8mirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc8mirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xc8mirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc8mirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xc8mirp.xmfs.msky130_fd_pr__nfet_01v8[vds] @m.xc8mirp.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xc8mirn.xmfs.msky130_fd_pr__nfet_01v8[vds] @m.xc8mirn.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xc8mirp.xmin.msky130_fd_pr__pfet_01v8[id] @m.xc8mirn.xmin.msky130_fd_pr__pfet_01v8[id]
* saved from 3 us on, so linearize reads the ramp every 0.5 us from its start
tran 0.5u 43u 3u 0.4u
if vecmin(v(ready)) < 0.95*vecmax(v(vlogic))
  echo "Error: READY is low in the record: the sequencer is not in its done state"
end
if vecmin(v(xdut.fast_b)) < 0.95*vecmax(v(vlogic)) | vecmin(v(xdut.clamp_b)) < 0.95*vecmax(v(vlogic))
  echo "Error: FAST or the output clamp is on in the record: the sequencer is not in its done state"
end
* each mirror replica where the drawn mirror is: its cascode sources A and B against the extracted nets
if vecmax(abs(v(xdut.xcell1.xc.xmirp_a) - v(xc1mirp.a))) > 5m | vecmax(abs(v(xdut.xcell1.xc.xmirp_b) - v(xc1mirp.b))) > 5m
  echo "Error: cell 1's p mirror replica is over 5 mV from the drawn mirror's A or B"
end
if vecmax(abs(v(xdut.xcell1.xc.xmirn_a) - v(xc1mirn.a))) > 5m | vecmax(abs(v(xdut.xcell1.xc.xmirn_b) - v(xc1mirn.b))) > 5m
  echo "Error: cell 1's n mirror replica is over 5 mV from the drawn mirror's A or B"
end
if vecmax(abs(v(xdut.xcell8.xc.xmirp_a) - v(xc8mirp.a))) > 5m | vecmax(abs(v(xdut.xcell8.xc.xmirp_b) - v(xc8mirp.b))) > 5m
  echo "Error: cell 8's p mirror replica is over 5 mV from the drawn mirror's A or B"
end
if vecmax(abs(v(xdut.xcell8.xc.xmirn_a) - v(xc8mirn.a))) > 5m | vecmax(abs(v(xdut.xcell8.xc.xmirn_b) - v(xc8mirn.b))) > 5m
  echo "Error: cell 8's n mirror replica is over 5 mV from the drawn mirror's A or B"
end
* Headroom at the buses' level: worst VDS - Vdsat over the ramp of cells 1 and 8's mirrors, cascodes and followers;
* the core and the Y side sit below the folded mirrors, apart from the output level, and are read by the
* macro's headroom row. A dead cell would read well inside every margin: each mirror input carries 15-30 uA.
set worst_name = none
let worst = 1e9
if vecmin(abs(@m.xc1mirp.xmin.msky130_fd_pr__pfet_01v8[id])) < 5u | vecmin(abs(@m.xc1mirn.xmin.msky130_fd_pr__pfet_01v8[id])) < 5u
  echo "Error: a mirror input of cell 1 carries under 5 uA: the cell is not biased"
end
if vecmin(abs(@m.xc8mirp.xmin.msky130_fd_pr__pfet_01v8[id])) < 5u | vecmin(abs(@m.xc8mirn.xmin.msky130_fd_pr__pfet_01v8[id])) < 5u
  echo "Error: a mirror input of cell 8 carries under 5 uA: the cell is not biased"
end
foreach dev mirp.xmin mirp.xmout mirn.xmin mirn.xmout mirp.xmcin mirp.xmcout mirn.xmcin mirn.xmcout
  let m = 1000 * vecmin(abs(@m.xc1{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc1{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if m < worst
    let worst = m
    set worst_name = "cell 1 {$dev}"
  end
end
foreach dev cas.xmcb mirp.xmfs mirn.xmfs
  let m = 1000 * vecmin(abs(@m.xc1{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc1{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if m < worst
    let worst = m
    set worst_name = "cell 1 {$dev}"
  end
end
foreach dev mirp.xmf mirn.xmf
  let m = 1000 * vecmin(abs(@m.xc1{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc1{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  if m < worst
    let worst = m
    set worst_name = "cell 1 {$dev}"
  end
end
foreach dev mirp.xmin mirp.xmout mirn.xmin mirn.xmout mirp.xmcin mirp.xmcout mirn.xmcin mirn.xmcout
  let m = 1000 * vecmin(abs(@m.xc8{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc8{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if m < worst
    let worst = m
    set worst_name = "cell 8 {$dev}"
  end
end
foreach dev cas.xmcb mirp.xmfs mirn.xmfs
  let m = 1000 * vecmin(abs(@m.xc8{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc8{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if m < worst
    let worst = m
    set worst_name = "cell 8 {$dev}"
  end
end
foreach dev mirp.xmf mirn.xmf
  let m = 1000 * vecmin(abs(@m.xc8{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc8{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  if m < worst
    let worst = m
    set worst_name = "cell 8 {$dev}"
  end
end
echo "headroom worst device: $worst_name"
* the devices whose drains are the outputs, printed apart: C17's concern
let output_worst = 1e9
foreach dev mirp.xmout mirn.xmout mirp.xmcout mirn.xmcout
  let m = 1000 * vecmin(abs(@m.xc1{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc1{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if m < output_worst
    let output_worst = m
  end
end
foreach dev mirp.xmout mirn.xmout mirp.xmcout mirn.xmcout
  let m = 1000 * vecmin(abs(@m.xc8{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc8{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if m < output_worst
    let output_worst = m
  end
end
let headroom_output_mv = output_worst
echo "headroom_output_mv = $&headroom_output_mv"
let headroom_worst_mv = worst
echo "headroom_worst_mv = $&headroom_worst_mv"
linearize v(xd) i(vmp) i(vmn) i(vtp1) i(vtn1) i(vtp2) i(vtn2) i(vtp3) i(vtn3) i(vtp4) i(vtn4) i(vtp5) i(vtn5) i(vtp6) i(vtn6) i(vtp7) i(vtn7) i(vtp8) i(vtn8)
let x = v(xd)
let bus = i(vmp) - i(vmn)
let tap1 = i(vtp1) - i(vtn1)
let tap2 = i(vtp2) - i(vtn2)
let tap3 = i(vtp3) - i(vtn3)
let tap4 = i(vtp4) - i(vtn4)
let tap5 = i(vtp5) - i(vtn5)
let tap6 = i(vtp6) - i(vtn6)
let tap7 = i(vtp7) - i(vtn7)
let tap8 = i(vtp8) - i(vtn8)
wrdata column_linearity.txt x bus tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
.endc
.end
