stailgm re-wake, short: a first wake, 60 ns asleep and a full wake (the shortest sleep of benches/rewake.sp), for
* the planted fault on the asleep state; X = Y = +200 mV, CLK running, out = I(OUTP) - I(OUTN) (post rewake).
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
* reltol 1e-3 as the wakeup bench: figures read against 1% bands in time
.option method=gear reltol=1e-3
.param enlevel=0
Vxd xd 0 0.2
Vyd yd 0 0.2
* EN rises on a CLK rise (phase 3 of the wakeup bench) at 0.31 us and, after 60 ns asleep, at 1.07 us; each wake
* 700 ns. Ven_op holds EN high for the on-state operating point only (enlevel).
Ven_op en_s en_t {enlevel}
Ven en_t 0 pwl(0 0 310n 0 310.5n {vdd_logic} 1010n {vdd_logic} 1010.5n 0 1070n 0 1070.5n {vdd_logic})
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd_logic} 10n 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
* time-step grid: breakpoints every 1 ns over each wake, EN to 440 ns after it, nodes of their own
Vgrid1 grid1 0 pulse(0 1 310n 1n 1n 1n 4n 110)
Vgrid2 grid2 0 pulse(0 1 1070n 1n 1n 1n 4n 110)
Rgrid1 grid1 0 1meg
Rgrid2 grid2 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vl = v(vlogic)
* on-state full scale: EN high, sequencer done
alterparam enlevel = $&vl
reset
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the on-state operating point: the sequencer is not in its done state"
end
let fs_on = i(vmp) - i(vmn)
wrdata wakeup_fs.txt fs_on
alterparam enlevel = 0
reset
save v(en) v(ready) i(vmp) i(vmn) v(clk) v(xdut.vdd_ok)
tran 0.2n 1.77u 0 5n
let en = v(en)
let ready = v(ready)
let out = i(vmp) - i(vmn)
wrdata rewake.txt en ready out
* the sequencer: CLK at the pin and VDD_OK, the supply monitor's output as the sequencer takes it
let clk = v(clk)
let vdd_ok = v(xdut.vdd_ok)
wrdata rewake_seq.txt en clk ready vdd_ok
.endc
.end
