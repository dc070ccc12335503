stailgm over a supply ramp (design review R115): VDD from 0 to its level in 10 us with VDD_LOGIC up, EN high and CLK
* running; X = Y = +200 mV. READY must stay low until the output is valid: the post reads the output's largest
* error from READY's rise to the record's end against the on-state full scale (this deck's operating point, EN high
* and the sequencer done), as the wake-up bench does.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
* reltol 1e-3 as the wake-up bench's: the figure is read against a 1% band in time
.option method=gear reltol=1e-3
Vxd xd 0 0.2
Vyd yd 0 0.2
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
* CLK: 50 MHz, 0.5 ns edges, through 1 kOhm
Vclk clk_s 0 pulse(0 {vdd_logic} 10n 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* on-state full scale: both supplies up, EN high, sequencer done
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the on-state operating point: the sequencer is not in its done state"
end
let fs_on = i(vmp) - i(vmn)
wrdata wakeup_fs.txt fs_on
let vdd_top = v(vsup)
* VDD (and the fixture's column supply, which the tile's column shares) from 0 V over 10 us
alter @vsup[pwl] = [ 0 0 10u $&vdd_top ]
alter @vcol[pwl] = [ 0 0 10u $&vdd_top ]
* 12 us: READY comes about 0.4 us after VDD passes the monitor's threshold (about 9.2 us), then 2 us of record.
* 5 ns step cap: the clock's edges are breakpoints, and the output moves on the ramp's microseconds
tran 1n 12u 0 5n
let out = i(vmp) - i(vmn)
let vdd = v(vdd)
let ready = v(ready)
let en = v(en)
wrdata supply_ramp.txt en ready out vdd
.endc
.end
