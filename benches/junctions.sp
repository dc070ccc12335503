stailgm junctions of the switched rail: asleep, a wake and a return to sleep, CLK running, X = Y = +200 mV
* Largest forward bias of any p+ diffusion over its n-well (the VDDA wells, the output stage's VDD wells, the
* source-tied wells of the quad, its replica and the NBIAS slices, the followers' p-wells over their deep n-wells
* at VDDA) or of any n+ diffusion under VSS: asleep (t = 0, and 60 ns and 5 us into the sleep after a wake), which
* lasts, and over the whole record, whose wake and return to sleep pass. Each p+ junction is also the emitter of
* a p+/n-well/p-sub PNP that the MOS models leave out.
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
* the return to sleep (1.0-1.2 us), a node of its own; the 5 us asleep after it on the 5 ns cap
Vgrid_wake grid_wake 0 pulse(0 1 300n 0.5n 0.5n 0.5n 2n 160)
Rgrid_wake grid_wake 0 1meg
Vgrid_sleep grid_sleep 0 pulse(0 1 1u 0.5n 0.5n 0.5n 2n 100)
Rgrid_sleep grid_sleep 0 1meg
.control
set num_threads=1
* 5 ns step cap, with a 0.5 ns breakpoint grid over the wake (EN to READY) and the return to sleep, where the
* junctions swing for a few ns: fine steps where they move, coarse where nothing does
tran 0.2n 6.01u 0 5n
let vdda = v(xdut.xcell.xc.vdda)
let vddm = v(vdd)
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
* fwd at t = 0, 60 ns and 5 us into the sleep from 1.0 us
let t_short = 1.06u
let t_long = 6.0u
* p+ in VDDA wells: the Y side's MT and MPN drains (QS, QSR), the PBIAS diode's diffusion (IB) and its slices'
* (IBF); the followers' p-wells (at GP, GN, their sources) over their deep n-wells at VDDA. PBIAS has no p+ left:
* its pull-ups MPU and MPUH (p+ in VDD's well, design review R119) are gone, and MPD's diffusions are IB and VDDA.
foreach node xdut.xcell.xc.xsteer_qsr xdut.xcell.xc.xsteer_qs xdut.ib xdut.ibf xdut.xcell.gp xdut.xcell.gn
  let fwd = v({$node}) - vdda
  meas tran f1 find fwd at=$&t_short
  meas tran f2 find fwd at=$&t_long
  if vecmax(fwd) > worst
    let worst = vecmax(fwd)
  end
  if fwd[0] > worst0
    let worst0 = fwd[0]
  end
  if f1 > worst0
    let worst0 = f1
  end
  if f2 > worst0
    let worst0 = f2
  end
  let node_max = vecmax(fwd)
  let node_op = fwd[0]
  echo "junction $node: largest $&node_max, t=0 $&node_op, 60 ns $&f1, 5 us $&f2"
end
* p+ in VDD wells: the output stage (MIN, MOUT, MCIN, MCOUT of both mirrors: VDDA, A, B, the drains DP, DN and the
* outputs), the cascode bias diode MCD (VCAS, CN) and VCAS's hold MVSH, FGV's switch MFGU (FGV, SLEEP), the
* NBIAS slices (QF, IBY)
foreach node xdut.xcell.xc.vdda xdut.xcell.xc.xmirp_a xdut.xcell.xc.xmirp_b xdut.xcell.xc.xmirn_a xdut.xcell.xc.xmirn_b xdut.xcell.xc.dp xdut.xcell.xc.dn xdut.xcell.xc.vcas xdut.xcell.xc.xcas_cn xdut.xcell.xc.xcas_fgv xdut.xcell.xc.sleep_cell xdut.xcell.xc.xlb_qf xdut.iby
  let fwd = v({$node}) - vddm
  meas tran f1 find fwd at=$&t_short
  meas tran f2 find fwd at=$&t_long
  if vecmax(fwd) > worst
    let worst = vecmax(fwd)
  end
  if fwd[0] > worst0
    let worst0 = fwd[0]
  end
  if f1 > worst0
    let worst0 = f1
  end
  if f2 > worst0
    let worst0 = f2
  end
  let node_max = vecmax(fwd)
  let node_op = fwd[0]
  echo "junction $node: largest $&node_max, t=0 $&node_op, 60 ns $&f1, 5 us $&f2"
end
foreach node outp outn
  let fwd = v({$node}) - vddm
  meas tran f1 find fwd at=$&t_short
  meas tran f2 find fwd at=$&t_long
  if vecmax(fwd) > worst
    let worst = vecmax(fwd)
  end
  if fwd[0] > worst0
    let worst0 = fwd[0]
  end
  if f1 > worst0
    let worst0 = f1
  end
  if f2 > worst0
    let worst0 = f2
  end
  let node_max = vecmax(fwd)
  let node_op = fwd[0]
  echo "junction $node: largest $&node_max, t=0 $&node_op, 60 ns $&f1, 5 us $&f2"
end
* p+ in the source-tied wells: the quad halves' drains (the tails) in the QS well, the replica halves' drains
* (NBIAS) in the QSR well, the NBIAS slices' MQRF drain (NX) in the QF well
let fwd = v(xdut.xcell.xc.ta1) - v(xdut.xcell.xc.xsteer_qs)
meas tran f1 find fwd at=$&t_short
meas tran f2 find fwd at=$&t_long
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
if f1 > worst0
  let worst0 = f1
end
if f2 > worst0
  let worst0 = f2
end
let fwd = v(xdut.xcell.xc.ta2) - v(xdut.xcell.xc.xsteer_qs)
meas tran f1 find fwd at=$&t_short
meas tran f2 find fwd at=$&t_long
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
if f1 > worst0
  let worst0 = f1
end
if f2 > worst0
  let worst0 = f2
end
let fwd = v(xdut.xcell.xc.ta3) - v(xdut.xcell.xc.xsteer_qs)
meas tran f1 find fwd at=$&t_short
meas tran f2 find fwd at=$&t_long
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
if f1 > worst0
  let worst0 = f1
end
if f2 > worst0
  let worst0 = f2
end
let fwd = v(xdut.xcell.xc.tb1) - v(xdut.xcell.xc.xsteer_qs)
meas tran f1 find fwd at=$&t_short
meas tran f2 find fwd at=$&t_long
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
if f1 > worst0
  let worst0 = f1
end
if f2 > worst0
  let worst0 = f2
end
let fwd = v(xdut.xcell.xc.tb2) - v(xdut.xcell.xc.xsteer_qs)
meas tran f1 find fwd at=$&t_short
meas tran f2 find fwd at=$&t_long
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
if f1 > worst0
  let worst0 = f1
end
if f2 > worst0
  let worst0 = f2
end
let fwd = v(xdut.xcell.xc.tb3) - v(xdut.xcell.xc.xsteer_qs)
meas tran f1 find fwd at=$&t_short
meas tran f2 find fwd at=$&t_long
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
if f1 > worst0
  let worst0 = f1
end
if f2 > worst0
  let worst0 = f2
end
let fwd = v(xdut.xcell.xc.nbias) - v(xdut.xcell.xc.xsteer_qsr)
meas tran f1 find fwd at=$&t_short
meas tran f2 find fwd at=$&t_long
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
if f1 > worst0
  let worst0 = f1
end
if f2 > worst0
  let worst0 = f2
end
let fwd = v(xdut.xcell.xc.xlb_nx) - v(xdut.xcell.xc.xlb_qf)
meas tran f1 find fwd at=$&t_short
meas tran f2 find fwd at=$&t_long
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
if fwd[0] > worst0
  let worst0 = fwd[0]
end
if f1 > worst0
  let worst0 = f1
end
if f2 > worst0
  let worst0 = f2
end
* n+ under VSS (design review R120): the bias block's start-up gates SUG, SUGF and its diodes' drains N2D, N2DF; the
* held nodes (VDDA's switch, the tails, PBIAS, IB, IBF, the mirror gates, NBIAS, VCAS, MVFD's source); the NBIAS
* slices' NX
foreach node xdut.xbias.sug xdut.xbias.sugf xdut.xbias.n2d xdut.xbias.n2df xdut.xcell.xc.vdda xdut.xcell.xc.ta1 xdut.xcell.xc.ta2 xdut.xcell.xc.ta3 xdut.xcell.xc.tb1 xdut.xcell.xc.tb2 xdut.xcell.xc.tb3 xdut.xcell.xc.pbias xdut.ib xdut.ibf xdut.xcell.gp xdut.xcell.gn xdut.xcell.xc.nbias xdut.xcell.xc.vcas xdut.xcell.xc.xcas_fds xdut.xcell.xc.xlb_nx
  let fwd = -v({$node})
  meas tran f1 find fwd at=$&t_short
  meas tran f2 find fwd at=$&t_long
  if vecmax(fwd) > worst
    let worst = vecmax(fwd)
  end
  if fwd[0] > worst0
    let worst0 = fwd[0]
  end
  if f1 > worst0
    let worst0 = f1
  end
  if f2 > worst0
    let worst0 = f2
  end
  let node_max = vecmax(fwd)
  let node_op = fwd[0]
  echo "junction $node: largest $&node_max, t=0 $&node_op, 60 ns $&f1, 5 us $&f2"
end
let fwd_asleep_mv = worst0*1e3
let fwd_switching_mv = worst*1e3
echo "fwd_asleep_mv = $&fwd_asleep_mv"
echo "fwd_switching_mv = $&fwd_switching_mv"
.endc
.end
