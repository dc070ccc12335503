stailgm start-up: reference current after 10 us and 1 ms supply ramps from 0 V (EN high, CLK low) and
* 2 us after a wake (EN rising, CLK running), each over this deck's on-state operating point. The reference
* current is that of the beta multiplier's diode MP1; the start-up leg is its one injector MSU.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
* reltol 1e-3 here, not the configuration's 1e-4 (kept for the DC rows): these figures are read against 1% bands
* in time; on the macro's wake at ss cold it moved t_wake by 0.02 ns and READY's error by 0.002% FS, a third less run
.option method=gear reltol=1e-3
.param en_high=1 clk_start=2m t_wake=2m
Vxd xd 0 0.2
Vyd yd 0 0.2
* EN follows VDD_LOGIC in the ramps (high from the start, t_wake past the end); in the wake it rises at t_wake
Ven en_s 0 pwl(0 {vdd_logic*supply_from*en_high} {supply_ramp} {vdd_logic*en_high} {t_wake} {vdd_logic*en_high} {t_wake+0.5n} {vdd_logic})
Ren en_s en 1k
* CLK starts at clk_start: past the end in the ramps, so no clock edge (nor its breakpoints) falls in them
Vclk clk_s 0 pulse(0 {vdd_logic} {clk_start} 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
save all @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the on-state operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the on-state operating point: the sequencer is not in its done state"
end
let iref_on = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
if abs(iref_on) < 1e-6
  echo "Error: the on-state operating point has no reference current"
end
* vectors live in their plot: keep the on-state current as a control variable
set iref_on = "$&iref_on"

* 10 us and 1 ms ramps from 0 V, EN high, CLK low
alterparam supply_from = 0
alterparam supply_ramp = 10u
reset
save all @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
tran 10n 30u 0 50n
let iref = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let isu = @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
let iref_ratio = iref[length(iref)-1]/$iref_on
let injector_pct = 100*abs(isu[length(isu)-1]/iref[length(iref)-1])
echo "iref_ratio = $&iref_ratio"
echo "injector_pct = $&injector_pct"
alterparam supply_ramp = 1m
reset
save all @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
tran 10n 1.02m 0 2u
let iref = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let isu = @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
let iref_ratio = iref[length(iref)-1]/$iref_on
let injector_pct = 100*abs(isu[length(isu)-1]/iref[length(iref)-1])
echo "iref_ratio = $&iref_ratio"
echo "injector_pct = $&injector_pct"
* a wake from the settled sleep state, CLK running
alterparam supply_from = 1
alterparam supply_ramp = 1n
alterparam en_high = 0
alterparam clk_start = 10n
alterparam t_wake = 0.5u
reset
save all @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
* 2 ns step cap: the clock's and EN's edges are breakpoints with fine steps after them; the figures are read at
* the record's end
tran 0.2n 2.5u 0 2n
let iref = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let isu = @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
let iref_ratio = iref[length(iref)-1]/$iref_on
let injector_pct = 100*abs(isu[length(isu)-1]/iref[length(iref)-1])
echo "iref_ratio = $&iref_ratio"
echo "injector_pct = $&injector_pct"
.endc
.end
