stailgm power-up in the legal order: VDD and VDD_LOGIC ramp from 0 V in 10 us, EN low, CLK running; EN rises later
* X = Y = +200 mV throughout. Figures: the reference current 2 us after EN over this deck's on-state operating
* point (as startup.sp), the output's error from the on-state full scale once READY is up, VDDA asleep just
* before EN, and the largest p+ over n-well forward bias (as junctions.sp) in the asleep interval after the ramp.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
* reltol 1e-3 here, not the configuration's 1e-4 (kept for the DC rows): these figures are read against 1% bands
* in time; on the macro's wake at ss cold it moved t_wake by 0.02 ns and READY's error by 0.002% FS, a third less run
.option method=gear reltol=1e-3
.param en_on=1 t_en=12u
Vxd xd 0 0.2
Vyd yd 0 0.2
* EN: high in the on-state operating point; in the transient low until t_en, then a 0.5 ns edge, through 1 kOhm
Ven en_s 0 pwl(0 {vdd_logic*en_on} {t_en} {vdd_logic*en_on} {t_en+0.5n} {vdd_logic})
Ren en_s en 1k
* CLK: 50 MHz, 0.5 ns edges, through 1 kOhm, running from the start; its high level follows VDD_LOGIC, as that
* of a driver on the same supply does
Vclk clk_unit 0 pulse(0 1 10n 0.5n 0.5n 9.5n 20n)
Bclk clk_s 0 v = v(clk_unit)*v(vlogic)
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
* times of the transient: supplies up at 10 us, EN at 12 us, the record to 2 us after EN
set t_ramp = 10e-6
set t_en = 12e-6
set t_stop = 14e-6
* on-state operating point: supplies up, EN high, sequencer done
save @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] v(ready) v(vsup) v(vlogic) i(vmp) i(vmn) v(xdut.fast_b) v(xdut.clamp_b)
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the on-state operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the on-state operating point: the sequencer is not in its done state"
end
let iref_on = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let fs_on = i(vmp) - i(vmn)
let vdd_on = v(vsup)
if abs(iref_on) < 1e-6
  echo "Error: the on-state operating point has no reference current"
end
if abs(fs_on) < 1e-6
  echo "Error: the on-state operating point has no output current"
end
* vectors live in their plot: keep the on-state figures as control variables
set iref_on = "$&iref_on"
set fs_on = "$&fs_on"
set vdd_on = "$&vdd_on"

* the ramp from 0 V with EN low and CLK running, the asleep interval, then EN
alterparam en_on = 0
alterparam supply_from = 0
alterparam supply_ramp = $t_ramp
alterparam t_en = $t_en
reset
save @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] v(en) v(ready) v(vsup) v(vlogic) i(vmp) i(vmn)
save v(outp) v(outn) v(xdut.xcell.xc.vdda) v(xdut.xcell.xc.vcas) v(xdut.xcell.xc.dp) v(xdut.xcell.xc.dn)
save v(xdut.xcell.xc.xmirp_a) v(xdut.xcell.xc.xmirp_b) v(xdut.xcell.xc.xmirn_a) v(xdut.xcell.xc.xmirn_b)
save v(xdut.ib) v(xdut.xcell.xc.nbias) v(xdut.ibf) v(xdut.xcell.xc.xsteer_qs) v(xdut.xcell.xc.xcas_cn)
save v(xdut.xcell.xc.ta1) v(xdut.xcell.xc.ta2) v(xdut.xcell.xc.ta3) v(xdut.xcell.xc.tb1) v(xdut.xcell.xc.tb2) v(xdut.xcell.xc.tb3)
save v(xdut.xcell.xc.xsteer_qsr) v(xdut.xcell.xc.xlb_qf) v(xdut.xcell.xc.xlb_nx) v(vdd) v(xdut.iby)
save v(xdut.xcell.gp) v(xdut.xcell.gn) v(xdut.xcell.xc.xcas_fgv) v(xdut.xcell.xc.sleep_cell)
* 2 ns max step: the clock edges are breakpoints, and little else moves before EN
tran 2n $t_stop 0 2n
let n_end = length(time) - 1
let vl_half = 0.5*v(vlogic)[n_end]
let before_en = time lt $t_en
if v(vsup)[0] > 0.01*$vdd_on
  echo "Error: the supply did not start from 0 V"
end
* ngspice's if takes no relational vectors: each test on a let
let vsup_after_ramp = vecmin(v(vsup) + 10*(time lt $t_ramp))
let ready_asleep = vecmax(v(ready)*before_en)
if vsup_after_ramp < 0.999*$vdd_on
  echo "Error: the supply ramp did not reach its level"
end
if ready_asleep > vl_half
  echo "Error: READY rose before EN"
end
* a failed measure keeps its old value: start each from one that voids the run
let t_en_rise = -1
let t_ready = -1
let vdda_asleep_v = -1
meas tran t_en_rise when v(en)=$&vl_half rise=1
meas tran t_ready when v(ready)=$&vl_half rise=1 from=$t_ramp
let t_before_en = $t_en - 1e-9
meas tran vdda_asleep_v find v(xdut.xcell.xc.vdda) at=$&t_before_en
if t_en_rise < $t_en
  echo "Error: EN did not rise"
end
if t_ready < t_en_rise
  echo "Error: READY did not rise after EN"
end
if vdda_asleep_v < 0
  echo "Error: no VDDA level before EN"
end
if v(xdut.xcell.xc.vdda)[n_end] < 0.95*$vdd_on
  echo "Error: VDDA did not come up after EN"
end
let iref = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let iref_ratio = iref[n_end]/$iref_on
* output error: the worst point from READY's rise on, as % of the on-state full scale
let out = i(vmp) - i(vmn)
let after_ready = time ge t_ready
let output_error_pct = 100*vecmax(abs(out - $fs_on)*after_ready)/abs($fs_on)
let t_ready_ns = (t_ready - t_en_rise)*1e9
* junctions: the asleep interval after the ramp, from its end to EN's rise; other points pushed to -10 V
let asleep = (time ge $t_ramp)*before_en
let off = 10*(asleep - 1)
let vdda = v(xdut.xcell.xc.vdda)
let worst = -10
* p+ in VDDA wells: the Y side's MT and MPN drains (QS, QSR), the PBIAS diode's diffusion (IB) and its slices'
* (IBF); the followers' p-wells (GP, GN, their sources) over their deep n-wells at VDDA (as benches/junctions.sp)
foreach node xdut.xcell.xc.xsteer_qsr xdut.xcell.xc.xsteer_qs xdut.ib xdut.ibf xdut.xcell.gp xdut.xcell.gn
  let fwd = (v({$node}) - vdda)*asleep + off
  if vecmax(fwd) > worst
    let worst = vecmax(fwd)
  end
end
* p+ in VDD wells: the output stage (VDDA, A, B, DP, DN), the cascode bias (VCAS, CN, FGV, SLEEP's switch), the
* NBIAS slices (QF, IBY)
let vddm = v(vdd)
foreach node xdut.xcell.xc.vdda xdut.xcell.xc.xmirp_a xdut.xcell.xc.xmirp_b xdut.xcell.xc.xmirn_a xdut.xcell.xc.xmirn_b xdut.xcell.xc.dp xdut.xcell.xc.dn xdut.xcell.xc.vcas xdut.xcell.xc.xcas_cn xdut.xcell.xc.xcas_fgv xdut.xcell.xc.sleep_cell xdut.xcell.xc.xlb_qf xdut.iby
  let fwd = (v({$node}) - vddm)*asleep + off
  if vecmax(fwd) > worst
    let worst = vecmax(fwd)
  end
end
* p+ in the source-tied wells: the quad halves' drains (the tails) in the QS well, the replica halves' drains
* (NBIAS) in the QSR well, the NBIAS slices' MQRF drain in the QSRF well
let fwd = (v(xdut.xcell.xc.ta1) - v(xdut.xcell.xc.xsteer_qs))*asleep + off
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
let fwd = (v(xdut.xcell.xc.ta2) - v(xdut.xcell.xc.xsteer_qs))*asleep + off
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
let fwd = (v(xdut.xcell.xc.ta3) - v(xdut.xcell.xc.xsteer_qs))*asleep + off
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
let fwd = (v(xdut.xcell.xc.tb1) - v(xdut.xcell.xc.xsteer_qs))*asleep + off
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
let fwd = (v(xdut.xcell.xc.tb2) - v(xdut.xcell.xc.xsteer_qs))*asleep + off
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
let fwd = (v(xdut.xcell.xc.tb3) - v(xdut.xcell.xc.xsteer_qs))*asleep + off
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
let fwd = (v(xdut.xcell.xc.nbias) - v(xdut.xcell.xc.xsteer_qsr))*asleep + off
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
let fwd = (v(xdut.xcell.xc.xlb_nx) - v(xdut.xcell.xc.xlb_qf))*asleep + off
if vecmax(fwd) > worst
  let worst = vecmax(fwd)
end
* the outputs' p+ (MCOUT's drain, the clamp's pfet) sit in VDD wells, as benches/junctions.sp has them; VDDA was
* their well before the output stage's revision, and read 0.19 V under the bus here once VDDA went to 0 V asleep
foreach node outp outn
  let fwd = (v({$node}) - vddm)*asleep + off
  if vecmax(fwd) > worst
    let worst = vecmax(fwd)
  end
end
if worst < -9
  echo "Error: no asleep interval after the ramp"
end
let fwd_asleep_mv = worst*1e3
echo "iref_ratio = $&iref_ratio"
echo "output_error_pct = $&output_error_pct"
echo "t_ready_ns = $&t_ready_ns"
echo "fwd_asleep_mv = $&fwd_asleep_mv"
.endc
.end
