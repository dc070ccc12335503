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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xd) v(ready) v(vlogic) v(xdut.fast_b) v(xdut.clamp_b) i(vmp) i(vmn)
+ i(vtp1) i(vtn1) i(vtp2) i(vtn2) i(vtp3) i(vtn3) i(vtp4) i(vtn4)
+ i(vtp5) i(vtn5) i(vtp6) i(vtn6) i(vtp7) i(vtn7) i(vtp8) i(vtn8)
* headroom (design review C17): the output-side devices of cells 1 and 8, nearest and farthest from the diodes
save @m.xdut.xcell1.xc.xmirp.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell1.xc.xmirp.xmin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell1.xc.xmirp.xmout.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell1.xc.xmirp.xmout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell1.xc.xmirn.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell1.xc.xmirn.xmin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell1.xc.xmirn.xmout.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell1.xc.xmirn.xmout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell1.xc.xmirp.xmcin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell1.xc.xmirp.xmcin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell1.xc.xmirp.xmcout.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell1.xc.xmirp.xmcout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell1.xc.xmirn.xmcin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell1.xc.xmirn.xmcin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell1.xc.xmirn.xmcout.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell1.xc.xmirn.xmcout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell1.xc.xcas.xmcb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell1.xc.xcas.xmcb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell1.xc.xmirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcell1.xc.xmirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcell1.xc.xmirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcell1.xc.xmirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcell1.xc.xmirp.xmfs.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell1.xc.xmirp.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell1.xc.xmirn.xmfs.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell1.xc.xmirn.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell1.xc.xmirp.xmin.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcell1.xc.xmirn.xmin.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcell8.xc.xmirp.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell8.xc.xmirp.xmin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell8.xc.xmirp.xmout.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell8.xc.xmirp.xmout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell8.xc.xmirn.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell8.xc.xmirn.xmin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell8.xc.xmirn.xmout.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell8.xc.xmirn.xmout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell8.xc.xmirp.xmcin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell8.xc.xmirp.xmcin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell8.xc.xmirp.xmcout.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell8.xc.xmirp.xmcout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell8.xc.xmirn.xmcin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell8.xc.xmirn.xmcin.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell8.xc.xmirn.xmcout.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell8.xc.xmirn.xmcout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcell8.xc.xcas.xmcb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell8.xc.xcas.xmcb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell8.xc.xmirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcell8.xc.xmirp.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcell8.xc.xmirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcell8.xc.xmirn.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcell8.xc.xmirp.xmfs.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell8.xc.xmirp.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell8.xc.xmirn.xmfs.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell8.xc.xmirn.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell8.xc.xmirp.xmin.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcell8.xc.xmirn.xmin.msky130_fd_pr__pfet_01v8[id]
* saved from 3 us on, so linearize reads the ramp every 0.5 us from its start
tran 0.5u 43u 3u 0.4u
if vecmin(v(ready)) < 0.95*vecmax(v(vlogic))
  echo "Error: READY is low in the record: the sequencer is not in its done state"
end
if vecmin(v(xdut.fast_b)) < 0.95*vecmax(v(vlogic)) | vecmin(v(xdut.clamp_b)) < 0.95*vecmax(v(vlogic))
  echo "Error: FAST or the output clamp is on in the record: the sequencer is not in its done state"
end
* Headroom at the buses' level: worst VDS - Vdsat over the ramp of cells 1 and 8's mirrors, cascodes and followers;
* the core and the Y side sit below the folded mirrors, apart from the output level, and are read by the
* macro's headroom row. A dead cell would read well inside every margin: each mirror input carries 15-30 uA.
set worst_name = none
let worst = 1e9
if vecmin(abs(@m.xdut.xcell1.xc.xmirp.xmin.msky130_fd_pr__pfet_01v8[id])) < 5u | vecmin(abs(@m.xdut.xcell1.xc.xmirn.xmin.msky130_fd_pr__pfet_01v8[id])) < 5u
  echo "Error: a mirror input of cell 1 carries under 5 uA: the cell is not biased"
end
if vecmin(abs(@m.xdut.xcell8.xc.xmirp.xmin.msky130_fd_pr__pfet_01v8[id])) < 5u | vecmin(abs(@m.xdut.xcell8.xc.xmirn.xmin.msky130_fd_pr__pfet_01v8[id])) < 5u
  echo "Error: a mirror input of cell 8 carries under 5 uA: the cell is not biased"
end
foreach dev mirp.xmin mirp.xmout mirn.xmin mirn.xmout mirp.xmcin mirp.xmcout mirn.xmcin mirn.xmcout
  let m = 1000 * vecmin(abs(@m.xdut.xcell1.xc.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell1.xc.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if m < worst
    let worst = m
    set worst_name = "cell 1 {$dev}"
  end
end
foreach dev cas.xmcb mirp.xmfs mirn.xmfs
  let m = 1000 * vecmin(abs(@m.xdut.xcell1.xc.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcell1.xc.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if m < worst
    let worst = m
    set worst_name = "cell 1 {$dev}"
  end
end
foreach dev mirp.xmf mirn.xmf
  let m = 1000 * vecmin(abs(@m.xdut.xcell1.xc.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcell1.xc.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  if m < worst
    let worst = m
    set worst_name = "cell 1 {$dev}"
  end
end
foreach dev mirp.xmin mirp.xmout mirn.xmin mirn.xmout mirp.xmcin mirp.xmcout mirn.xmcin mirn.xmcout
  let m = 1000 * vecmin(abs(@m.xdut.xcell8.xc.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell8.xc.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if m < worst
    let worst = m
    set worst_name = "cell 8 {$dev}"
  end
end
foreach dev cas.xmcb mirp.xmfs mirn.xmfs
  let m = 1000 * vecmin(abs(@m.xdut.xcell8.xc.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcell8.xc.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if m < worst
    let worst = m
    set worst_name = "cell 8 {$dev}"
  end
end
foreach dev mirp.xmf mirn.xmf
  let m = 1000 * vecmin(abs(@m.xdut.xcell8.xc.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcell8.xc.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  if m < worst
    let worst = m
    set worst_name = "cell 8 {$dev}"
  end
end
echo "headroom worst device: $worst_name"
* the devices whose drains are the outputs, printed apart: C17's concern
let output_worst = 1e9
foreach dev mirp.xmout mirn.xmout mirp.xmcout mirn.xmcout
  let m = 1000 * vecmin(abs(@m.xdut.xcell1.xc.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell1.xc.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if m < output_worst
    let output_worst = m
  end
end
foreach dev mirp.xmout mirn.xmout mirp.xmcout mirn.xmcout
  let m = 1000 * vecmin(abs(@m.xdut.xcell8.xc.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell8.xc.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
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
