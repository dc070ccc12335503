stailgm column wake-up: asleep with CLK running, EN rises at the macro's worst EN phase; every X = Y = +200 mV
* Each tap's output i(vtp) - i(vtn) and the buses' i(vmp) - i(vmn). The final values come from this deck's on-state
* operating point (EN high, sequencer done): at this vector each tap's is its cell's full scale and the buses' the
* column's. The transient starts from the asleep operating point (EN low resets the sequencer).
.include benches/column_fixture.spice
.include build/seq/seq_done.spice
.include benches/column_mirror_nodeset.spice
.include spice/stailgm_cell.spice
.include spice/stailgm_column.spice
.include build/seq/stailgm_wake.spice
* reltol 1e-3 here, not the configuration's 1e-4 (kept for the DC rows): these figures are read against 1% bands
* in time; on the macro's wake at ss cold it moved t_wake by 0.02 ns and READY's error by 0.002% FS, a third less run
.option method=gear reltol=1e-3
* phase 3 of the macro's wakeup bench, 260 ns earlier: the same phase. EN meets a rising CLK edge, so the release
* comes latest after EN: the macro's worst phase at tt, within 0.01 ns of it at ss cold, and the column's worst in
* make column-wake-phases (phase 2, the soonest release, read 285.6 ns at ss cold against phase 3's 311.8)
.param phase=3 en_on=0 t_en={35n+5n*phase}
Vx1d x1d 0 0.2
Vx2d x2d 0 0.2
Vx3d x3d 0 0.2
Vx4d x4d 0 0.2
Vx5d x5d 0 0.2
Vx6d x6d 0 0.2
Vx7d x7d 0 0.2
Vx8d x8d 0 0.2
Vy1d y1d 0 0.2
Vy2d y2d 0 0.2
Vy3d y3d 0 0.2
Vy4d y4d 0 0.2
Vy5d y5d 0 0.2
Vy6d y6d 0 0.2
Vy7d y7d 0 0.2
Vy8d y8d 0 0.2
* EN: 0.5 ns edge through 1 kOhm; CLK: 50 MHz, 0.5 ns edges, rising at 10 ns + n 20 ns, through 1 kOhm
Ven en_s 0 pwl(0 {vdd_logic*en_on} {t_en} {vdd_logic*en_on} {t_en+0.5n} {vdd_logic})
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd_logic} 10n 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* on-state final values: EN high, sequencer done
alterparam en_on = 1
reset
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the on-state operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the on-state operating point: the sequencer is not in its done state"
end
let fs1 = i(vtp1) - i(vtn1)
let fs2 = i(vtp2) - i(vtn2)
let fs3 = i(vtp3) - i(vtn3)
let fs4 = i(vtp4) - i(vtn4)
let fs5 = i(vtp5) - i(vtn5)
let fs6 = i(vtp6) - i(vtn6)
let fs7 = i(vtp7) - i(vtn7)
let fs8 = i(vtp8) - i(vtn8)
let fs_bus = i(vmp) - i(vmn)
wrdata column_wakeup_fs.txt fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs_bus
* the wake from the asleep operating point
alterparam en_on = 0
reset
save v(en) v(ready) i(vmp) i(vmn) i(vtp1) i(vtn1) i(vtp2) i(vtn2) i(vtp3) i(vtn3) i(vtp4) i(vtn4)
save i(vtp5) i(vtn5) i(vtp6) i(vtn6) i(vtp7) i(vtn7) i(vtp8) i(vtn8) i(vsup) v(xdut.fast) v(clk) v(xdut.vdd_ok)
* 2 ns step cap: the edges are breakpoints with fine steps after them (the macro's 1 ns grid over the wake moved
* this figure by 0.2 ns at ss cold, for 15% more time). The record ends 1000 ns after EN, twice the wake-up limit,
* so a wake that misses it is measured (up to about 900 ns, the post's last tenth of the record in the band).
tran 0.2n 1050n 0 2n
let en = v(en)
let ready = v(ready)
let tap1 = i(vtp1) - i(vtn1)
let tap2 = i(vtp2) - i(vtn2)
let tap3 = i(vtp3) - i(vtn3)
let tap4 = i(vtp4) - i(vtn4)
let tap5 = i(vtp5) - i(vtn5)
let tap6 = i(vtp6) - i(vtn6)
let tap7 = i(vtp7) - i(vtn7)
let tap8 = i(vtp8) - i(vtn8)
let bus = i(vmp) - i(vmn)
wrdata column_wakeup.txt en ready tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 bus
* the supply: VDD's current (the column's own pin, behind the fixture's grid resistor) and the cells' FAST line
let ivdd = -i(vsup)
let fast = v(xdut.fast)
wrdata column_wakeup_supply.txt en ready ivdd fast
* the sequencer: CLK at the pin and VDD_OK, the supply monitor's output as the sequencer takes it
let clk = v(clk)
let vdd_ok = v(xdut.vdd_ok)
wrdata column_wakeup_seq.txt en clk ready vdd_ok
.endc
.end
