stailgm re-wake: a first wake, then sleeps of 60 ns, 200 ns, 1 us and 5 us each followed by a full wake, then EN
* dropped 290 ns into a wake for 200 ns and a full wake; X = Y = +200 mV, CLK running, out = I(OUTP) - I(OUTN).
* One transient from the asleep operating point; each wake is judged as benches/wakeup.sp's (post rewake).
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
* EN rises 10 ns + n 20 ns, on a CLK rise (phase 3 of the wakeup bench, the worst); each wake 700 ns.
* Rises at 0.31, 1.07, 1.97, 3.67, 9.37 us; the drop mid-wake at 10.56 us, the last rise at 10.76 us.
* Ven_op holds EN high for the on-state operating point only (enlevel).
Ven_op en_s en_t {enlevel}
Ven en_t 0 pwl(0 0 310n 0 310.5n {vdd_logic} 1010n {vdd_logic} 1010.5n 0
+ 1070n 0 1070.5n {vdd_logic} 1770n {vdd_logic} 1770.5n 0
+ 1970n 0 1970.5n {vdd_logic} 2670n {vdd_logic} 2670.5n 0
+ 3670n 0 3670.5n {vdd_logic} 4370n {vdd_logic} 4370.5n 0
+ 9370n 0 9370.5n {vdd_logic} 10070n {vdd_logic} 10070.5n 0
+ 10270n 0 10270.5n {vdd_logic} 10560n {vdd_logic} 10560.5n 0
+ 10760n 0 10760.5n {vdd_logic})
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd_logic} 10n 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
* time-step grid: breakpoints every 1 ns over each wake, EN to 440 ns after it (READY is at about 320 ns), nodes of
* their own; asleep and late in each wake the 5 ns cap and the clock's edges set the step
Vgrid1 grid1 0 pulse(0 1 310n 1n 1n 1n 4n 110)
Vgrid2 grid2 0 pulse(0 1 1070n 1n 1n 1n 4n 110)
Vgrid3 grid3 0 pulse(0 1 1970n 1n 1n 1n 4n 110)
Vgrid4 grid4 0 pulse(0 1 3670n 1n 1n 1n 4n 110)
Vgrid5 grid5 0 pulse(0 1 9370n 1n 1n 1n 4n 110)
Vgrid6 grid6 0 pulse(0 1 10270n 1n 1n 1n 4n 72)
Vgrid7 grid7 0 pulse(0 1 10760n 1n 1n 1n 4n 110)
Rgrid1 grid1 0 1meg
Rgrid2 grid2 0 1meg
Rgrid3 grid3 0 1meg
Rgrid4 grid4 0 1meg
Rgrid5 grid5 0 1meg
Rgrid6 grid6 0 1meg
Rgrid7 grid7 0 1meg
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
save v(en) v(ready) i(vmp) i(vmn) v(xdut.xcell.xc.vdda) v(xdut.xcell.xc.xsteer_qs) v(xdut.xcell.xc.xsteer_qsr)
+ v(clk) v(xdut.vdd_ok) v(xdut.xcell.xc.ta1) v(xdut.xcell.xc.vcas) v(xdut.xcell.xc.xcas_fgv) v(xdut.xcell.xc.pbias) v(xdut.xcell.gp)
tran 0.2n 11.46u 0 5n
let en = v(en)
let ready = v(ready)
let out = i(vmp) - i(vmn)
wrdata rewake.txt en ready out
* the sequencer: CLK at the pin and VDD_OK, the supply monitor's output as the sequencer takes it
let clk = v(clk)
let vdd_ok = v(xdut.vdd_ok)
wrdata rewake_seq.txt en clk ready vdd_ok
* the asleep state 1 ns before each rise, for the design notes (not a figure)
echo "asleep state before each wake: vdda qs-vdda qsr-vdda ta1 vcas fgv pbias gp"
foreach rise 1069n 1969n 3669n 9369n 10759n
  meas tran s1 find v(xdut.xcell.xc.vdda) at=$rise
  meas tran s2 find v(xdut.xcell.xc.xsteer_qs) at=$rise
  meas tran s3 find v(xdut.xcell.xc.xsteer_qsr) at=$rise
  meas tran s4 find v(xdut.xcell.xc.ta1) at=$rise
  meas tran s5 find v(xdut.xcell.xc.vcas) at=$rise
  meas tran s6 find v(xdut.xcell.xc.xcas_fgv) at=$rise
  meas tran s7 find v(xdut.xcell.xc.pbias) at=$rise
  meas tran s8 find v(xdut.xcell.gp) at=$rise
  let d2 = s2 - s1
  let d3 = s3 - s1
  echo "at $rise: $&s1 $&d2 $&d3 $&s4 $&s5 $&s6 $&s7 $&s8"
end
.endc
.end
