stailgm junctions of the switched rail: asleep, a wake and a return to sleep, CLK running, X = Y = +200 mV
* Largest forward bias of any p+ diffusion over its n-well (the VDDA wells, and the source-tied wells of the quad
* and of its replicas in the reference): in the
* asleep operating point (t = 0), which lasts, and over the wake and the return to sleep, which pass. Each
* such junction is also the emitter of a p+/n-well/p-sub PNP that the MOS models leave out.
.include benches/fixture.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
* reltol 1e-3 here, not the configuration's 1e-4 (kept for the DC rows): these figures are read against 1% bands
* in time; on the macro's wake at ss cold it moved t_wake by 0.02 ns and READY's error by 0.002% FS, a third less run
.option method=gear reltol=1e-3
Vxd xd 0 0.2
Vyd yd 0 0.2
* EN: high from 300 ns to 1.0 us, 0.5 ns edges, through 1 kOhm; CLK: 50 MHz, 0.5 ns edges, through 1 kOhm
Ven en_s 0 pwl(0 0 300n 0 300.5n {vdd_logic} 1u {vdd_logic} 1.0005u 0)
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd_logic} 10n 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
* time-step grid: breakpoints every 0.5 ns (steps of about 0.2 ns at most) from EN to READY (300-620 ns) and over
* the return to sleep (1.0-1.2 us), a node of its own
Vgrid_wake grid_wake 0 pulse(0 1 300n 0.5n 0.5n 0.5n 2n 160)
Rgrid_wake grid_wake 0 1meg
Vgrid_sleep grid_sleep 0 pulse(0 1 1u 0.5n 0.5n 0.5n 2n 100)
Rgrid_sleep grid_sleep 0 1meg
.control
set num_threads=1
* 2 ns step cap, with a 0.5 ns breakpoint grid over the wake (EN to READY) and the return to sleep, where the
* junctions swing for a few ns: fine steps where they move, coarse where nothing does
tran 0.2n 3u 0 2n
let vdda = v(xdut.xcell.xc.vdda)
* a run that never woke judges nothing
meas tran vdda_awake find v(xdut.xcell.xc.vdda) at=0.99u
meas tran ready_awake find v(ready) at=0.99u
if vdda_awake < 0.95*v(vsup)[0]
  echo "Error: VDDA did not come up during the wake"
end
if ready_awake < 0.95*v(vlogic)[0]
  echo "Error: READY did not rise during the wake"
end
let worst = -10
let worst0 = -10
* p+ in VDDA wells: cascode-bias diode and its source, mirror drains and sources, the Y side's MPN drain (QSR),
* quad tail, the PBIAS diode's drain (IB) and its slices' (IBF); the NBIAS slices' MPNF are in VDD's wells
foreach node xcell.xc.vcas xcell.xc.xcas.cn xcell.xc.dp xcell.xc.dn xcell.xc.xmirp.a xcell.xc.xmirp.b xcell.xc.xmirn.a xcell.xc.xmirn.b xcell.xc.xsteer.qsr xcell.xc.xsteer.qs ib ibf
  let fwd = v(xdut.{$node}) - vdda
  if vecmax(fwd) > worst
    let worst = vecmax(fwd)
  end
  if fwd[0] > worst0
    let worst0 = fwd[0]
  end
end
* p+ in the source-tied wells: the quad halves' drains (the tails) in the QS well, the replica halves' drains
* (NBIAS) in the QSR well, the NBIAS slices' MQRF drain in the QSRF well
let fwd = v(xdut.xcell.xc.ta1) - v(xdut.xcell.xc.xsteer.qs)
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
let fwd = v(xdut.xcell.xc.ta2) - v(xdut.xcell.xc.xsteer.qs)
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
let fwd = v(xdut.xcell.xc.ta3) - v(xdut.xcell.xc.xsteer.qs)
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
let fwd = v(xdut.xcell.xc.tb1) - v(xdut.xcell.xc.xsteer.qs)
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
let fwd = v(xdut.xcell.xc.tb2) - v(xdut.xcell.xc.xsteer.qs)
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
let fwd = v(xdut.xcell.xc.tb3) - v(xdut.xcell.xc.xsteer.qs)
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
let fwd = v(xdut.xcell.xc.nbias) - v(xdut.xcell.xc.xsteer.qsr)
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
let fwd = v(xdut.xcell.xc.xlb.nx) - v(xdut.xcell.xc.xlb.qf)
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
foreach node outp outn
  let fwd = v({$node}) - vdda
  if vecmax(fwd) > worst
    let worst = vecmax(fwd)
  end
  if fwd[0] > worst0
    let worst0 = fwd[0]
  end
end
let fwd_asleep_mv = worst0*1e3
let fwd_switching_mv = worst*1e3
echo "fwd_asleep_mv = $&fwd_asleep_mv"
echo "fwd_switching_mv = $&fwd_switching_mv"
.endc
.end
