stailgm stability: the output mirrors' and the beta multiplier's local loops broken (Middlebrook double injection)
* The mirror loops at their gate lines, X and Y at 0 and +-200 mV, the other loop closed through its 0 V probe; the
* beta multiplier at its PCORE gate line (MP1's diode to MP2 and MP2C's gates) once, at X = Y = 0 (design review
* R109). Sequencer nodeset done for stailgm_core, one level down from the other decks.
.include benches/fixture.spice
.include build/seq/seq_done_core.spice
.include spice/stailgm.spice
.include build/bench/stailgm_core_bias_open.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
.param vx=0 vy=0 vacp=0 iacp=0 vacn=0 iacn=0 vacb=0 iacb=0
Vxd xd 0 {vx}
Vyd yd 0 {vy}
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready gpf gpm gnf gnm pcd pcg stailgm_core_bias_open
* nodesets on each mirror's follower loop (its input and gate line) from the supply, as benches/mirror_nodeset.spice
* one level down: in HSPICE mode each operating point is solved from scratch, and falls back to gmin without them
.nodeset v(xdut.xcell.dp)={vdd-0.75} v(gpf)={vdd-1.18} v(gpm)={vdd-1.18}
.nodeset v(xdut.xcell.dn)={vdd-0.75} v(gnf)={vdd-1.18} v(gnm)={vdd-1.18}
* probes: voltage in series from the follower output (driver) to the mirror gates (load), current into the gates
Vinjp gpm gpf dc 0 ac {vacp}
Iinjp 0 gpm dc 0 ac {iacp}
Vinjn gnm gnf dc 0 ac {vacn}
Iinjn 0 gnm dc 0 ac {iacn}
* the beta multiplier's probes: from PCORE, MP1's diode with MN2C's and the start-up MSU's drains (driver), to the
* gates of MP2 and MP2C (load); every path of the core's loop and of the start-up's runs through that line
Vinjb pcg pcd dc 0 ac {vacb}
Iinjb 0 pcg dc 0 ac {iacb}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach vxv -0.2 0 0.2
  foreach vyv -0.2 0 0.2
    alterparam vx = $vxv
    alterparam vy = $vyv
    * loop P: voltage injection, then current injection
    alterparam vacp = 1
    alterparam iacp = 0
    reset
    op
    if v(ready) < 0.95*v(vlogic)
      echo "Error: READY is low in the operating point: the sequencer is not in its done state"
    end
    if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
      echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
    end
    ac dec 20 1k 10g
    let tv = -v(gpf)/v(gpm)
    set vplot = $curplot
    alterparam vacp = 0
    alterparam iacp = 1
    reset
    ac dec 20 1k 10g
    let ti = i(vinjp)/(1 - i(vinjp))
    let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    wrdata stability_p_{$vxv}_{$vyv}.txt t
    alterparam iacp = 0
    * loop N
    alterparam vacn = 1
    reset
    ac dec 20 1k 10g
    let tv = -v(gnf)/v(gnm)
    set vplot = $curplot
    alterparam vacn = 0
    alterparam iacn = 1
    reset
    ac dec 20 1k 10g
    let ti = i(vinjn)/(1 - i(vinjn))
    let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    wrdata stability_n_{$vxv}_{$vyv}.txt t
    alterparam iacn = 0
  end
end
* the beta multiplier: a positive-feedback loop, stable while |T| < 1; the bias block does not see X or Y to first
* order, so one condition
alterparam vx = 0
alterparam vy = 0
alterparam vacb = 1
reset
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
if v(xdut.xbias.ncore) < 0.3
  echo "Error: NCORE is under 0.3 V: the beta multiplier sits at its zero-current point"
end
ac dec 20 1k 10g
let tv = -v(pcd)/v(pcg)
set vplot = $curplot
alterparam vacb = 0
alterparam iacb = 1
reset
ac dec 20 1k 10g
let ti = i(vinjb)/(1 - i(vinjb))
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
wrdata bias_loop.txt t
.endc
.end
