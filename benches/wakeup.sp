stailgm wake-up: asleep with CLK running, EN rises at four phases of CLK; X = Y = +200 mV throughout
* out = I(OUTP) - I(OUTN). The on-state full scale comes from this deck's operating point with EN high
* and the sequencer done, and is the band's centre; each transient starts from the asleep operating point
* (EN low resets all) and records READY, so the output's error once READY is up is judged too.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
* reltol 1e-3 here, not the configuration's 1e-4 (kept for the DC rows): these figures are read against 1% bands
* in time; on the macro's wake at ss cold it moved t_wake by 0.02 ns and READY's error by 0.002% FS, a third less run
.option method=gear reltol=1e-3
.param phase=1 enlevel=0
* one_phase = 1..4 runs that EN phase alone (the mismatch rows run phase 3, EN meeting a CLK edge: the latest
* release), 0 all four
.param one_phase=0
Vone_phase one_phase 0 {one_phase}
Rone_phase one_phase 0 1meg
Vxd xd 0 0.2
Vyd yd 0 0.2
* EN: 0.5 ns edge at ten through 1 kOhm; CLK: 50 MHz (clk_period, the stated maximum clock; make ready-max-clock
* runs faster ones), 0.5 ns edges, through 1 kOhm
.param clk_period=20n
Ven en_s 0 pwl(0 {enlevel} {295n+5n*phase} {enlevel} {295.5n+5n*phase} {vdd_logic})
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd_logic} 10n 0.5n 0.5n {clk_period/2-0.5n} {clk_period})
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
* time-step grid: breakpoints every 1 ns from the first EN phase to READY of the last (295-695 ns), a node of its own
Vgrid grid 0 pulse(0 1 295n 1n 1n 1n 4n 100)
Rgrid grid 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vl = v(vlogic)
let phase_alone = v(one_phase)
set phase_alone = "$&phase_alone"
* on-state full scale: EN high, sequencer done
alterparam enlevel = $&vl
reset
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the on-state operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the on-state operating point: the sequencer is not in its done state"
end
let fs_on = i(vmp) - i(vmn)
wrdata wakeup_fs.txt fs_on
* wakes: EN at 300, 305, 310, 315 ns against CLK rising at 10 ns + n 20 ns
alterparam enlevel = 0
foreach phase 1 2 3 4
  if $phase_alone = 0 | $phase_alone = $phase
    alterparam phase = $phase
    reset
    * 2 ns step cap, with a 1 ns breakpoint grid from EN to READY: fine steps over the wake, coarse asleep and
    * after READY, where little moves
    tran 0.2n 1.1u 0 2n
    let en = v(en)
    let ready = v(ready)
    let out = i(vmp) - i(vmn)
    wrdata wakeup_{$phase}.txt en ready out
    * the supply: VDD's current (the macro's own pin, behind the fixture's grid resistor) and the cell's FAST line
    let ivdd = -i(vsup)
    let fast = v(xdut.fast)
    wrdata wakeup_supply_{$phase}.txt en ready ivdd fast
    * the sequencer: CLK at the pin and VDD_OK, the supply monitor's output as the sequencer takes it
    let clk = v(clk)
    let vdd_ok = v(xdut.vdd_ok)
    wrdata wakeup_seq_{$phase}.txt en clk ready vdd_ok
  end
end
.endc
.end
