stailgm active current: awake and ready, CLK running, X = Y = 0; VDD + VDD_LOGIC, mean from a transient
* The macro's two supply pins alone: Vsup feeds only VDD (through the grid's 0.5 Ohm) and Vlogic only VDD_LOGIC;
* the column's mirror outputs draw from the fixture's Vcol, printed apart and not counted.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
.option method=gear
Vxd xd 0 0
Vyd yd 0 0
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd_logic} 100n 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
* 2 ns step cap: the clock's edges are breakpoints with fine steps after them
tran 0.5n 1.5u 0 2n
meas tran isup avg i(vsup) from=0.5u to=1.5u
meas tran ilogic avg i(vlogic) from=0.5u to=1.5u
meas tran icolumn avg i(vcol) from=0.5u to=1.5u
meas tran rdy min v(ready) from=0.5u to=1.5u
* awake means biased: each column diode carries the mirror's quiescent current (about 35 uA at tt)
meas tran icol min i(vmp) from=0.5u to=1.5u
if icol < 10u
  echo "Error: the output mirror carries under 10 uA: the macro is not biased"
end
if rdy < 0.95*v(vlogic)[0]
  echo "Error: READY fell during the transient"
end
let idd_ua = -(isup + ilogic)*1e6
let idd_column_ua = -icolumn*1e6
echo "idd_ua = $&idd_ua"
echo "idd_column_ua = $&idd_column_ua"
.endc
.end
