stailgm start-up injector: current left in MSU at the on-state operating point, as % of the reference current
* The short check of the start-up leg (the startup bench reads it after its ramps and a wake); EN high, CLK
* held low, sequencer done, X = Y = +200 mV. The reference current is that of the beta multiplier's diode MP1.
.include benches/fixture.spice
.include build/seq/seq_done.spice
* the follower loops' and the gate limiters' nodesets of benches/mirror_nodeset.spice, not its fixed QS, QSR and VDDA
* levels: with the start-up leg stuck on (the planted fault startup_gate_vdd) the tails carry about 1.8 times their
* current, and from those levels Newton missed at tt and gmin stepping left the sequencer out of its done state
.nodeset v(xdut.xcell.xc.dp)={vdd-0.75} v(xdut.xcell.gp)={vdd-1.18}
.nodeset v(xdut.xcell.xc.dn)={vdd-0.75} v(xdut.xcell.gn)={vdd-1.18}
.nodeset v(xdut.xcell.xc.xsleep_glp)={vdd} v(xdut.xcell.xc.xsleep_gln)={vdd}
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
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
save all @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
let iref = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let isu = @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
if abs(iref) < 1e-6
  echo "Error: the operating point has no reference current"
end
* awake means biased: the output column carries the mirror's quiescent current (about 35 uA at tt)
if i(vmp) < 10e-6
  echo "Error: the output mirror carries under 10 uA: the macro is not biased"
end
let injector_on_pct = 100*abs(isu/iref)
let iref_ua = 1e6*abs(iref)
echo "injector_on_pct = $&injector_on_pct"
echo "iref_ua = $&iref_ua"
.endc
.end
