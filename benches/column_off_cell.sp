stailgm column, one cell off: cell 8's ON low while the column is awake and ready, CLK running, every X = Y = +200 mV
* An off cell is asleep (header off, its rail held, clamp open, output cascodes off with VCAS at VDD): its taps
* carry only leakage, and the buses carry the on cells' taps alone.
.include benches/column_fixture.spice
.include build/seq/seq_done.spice
.include benches/column_mirror_nodeset.spice
.include spice/stailgm_cell.spice
* the column with cell 8's VDD on a 0 V meter (Makefile: the same netlist, the meter added)
.include build/bench/column_meter8.spice
.include build/seq/stailgm_wake.spice
.option method=gear
.param cell_on_8=0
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
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd_logic} 100n 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
.control
set num_threads=1
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.xcell8.xc.sleep_cell) < 0.95*v(vlogic) | v(xdut.xcell8.xc.sleep_b_cell) > 0.05*v(vlogic)
  echo "Error: cell 8 is not asleep with its ON low"
end
if v(xdut.xcell8.xc.fast_cell) > 0.05*v(vlogic) | v(xdut.xcell8.xc.pwr_cell) > 0.05*v(vlogic) | v(xdut.xcell8.xc.clamp_cell) > 0.05*v(vlogic)
  echo "Error: cell 8's FAST, PWR or clamp line is high with its ON low"
end
* leakage as charge over whole clock periods, after 0.5 us with CLK running; 2 ns step cap
tran 0.5n 1u 0 2n
meas tran itp8 avg i(vtp8) from=0.5u to=1u
meas tran itn8 avg i(vtn8) from=0.5u to=1u
meas tran ibusp avg i(vmp) from=0.5u to=1u
meas tran ibusn avg i(vmn) from=0.5u to=1u
meas tran itp1 avg i(vtp1) from=0.5u to=1u
meas tran itp2 avg i(vtp2) from=0.5u to=1u
meas tran itp3 avg i(vtp3) from=0.5u to=1u
meas tran itp4 avg i(vtp4) from=0.5u to=1u
meas tran itp5 avg i(vtp5) from=0.5u to=1u
meas tran itp6 avg i(vtp6) from=0.5u to=1u
meas tran itp7 avg i(vtp7) from=0.5u to=1u
meas tran itn1 avg i(vtn1) from=0.5u to=1u
meas tran itn2 avg i(vtn2) from=0.5u to=1u
meas tran itn3 avg i(vtn3) from=0.5u to=1u
meas tran itn4 avg i(vtn4) from=0.5u to=1u
meas tran itn5 avg i(vtn5) from=0.5u to=1u
meas tran itn6 avg i(vtn6) from=0.5u to=1u
meas tran itn7 avg i(vtn7) from=0.5u to=1u
meas tran vdda8 avg v(xdut.xcell8.xc.vdda) from=0.5u to=1u
meas tran ivdd8 avg i(v.xdut.vcell8) from=0.5u to=1u
if itp1 < 10u | itn7 < 10u
  echo "Error: an on cell's tap carries under 10 uA: the column is not biased"
end
let off_tap_na = 1e9*max(abs(itp8), abs(itn8))
let sum_p = itp1 + itp2 + itp3 + itp4 + itp5 + itp6 + itp7
let sum_n = itn1 + itn2 + itn3 + itn4 + itn5 + itn6 + itn7
* each bus against the on cells' taps, as % of the bus (the off cell's share and the bus's own leakage)
let bus_vs_taps_pct = 100*max(abs(ibusp - sum_p)/abs(sum_p), abs(ibusn - sum_n)/abs(sum_n))
* the off cell's own VDD current: its header's and wells' leakage, VCAS's hold
let off_vdd_na = 1e9*ivdd8
echo "off_tap_na = $&off_tap_na"
echo "off_vdd_na = $&off_vdd_na"
echo "bus_vs_taps_pct = $&bus_vs_taps_pct"
.endc
.end
