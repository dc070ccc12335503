stailgm column active current: awake and ready, CLK running, every X = Y = 0; VDD + VDD_LOGIC over eight cells
* The column's two supply pins alone (the bias block, the sequencer, the buffers and eight cells); the diodes'
* mirror outputs draw from the fixture's Vcol, not counted.
.include benches/column_fixture.spice
.include build/seq/seq_done.spice
.include benches/column_mirror_nodeset.spice
.include spice/stailgm_cell.spice
.include spice/stailgm_column.spice
.include build/seq/stailgm_wake.spice
.option method=gear
Vx1d x1d 0 0
Vx2d x2d 0 0
Vx3d x3d 0 0
Vx4d x4d 0 0
Vx5d x5d 0 0
Vx6d x6d 0 0
Vx7d x7d 0 0
Vx8d x8d 0 0
Vy1d y1d 0 0
Vy2d y2d 0 0
Vy3d y3d 0 0
Vy4d y4d 0 0
Vy5d y5d 0 0
Vy6d y6d 0 0
Vy7d y7d 0 0
Vy8d y8d 0 0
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
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
* 2 ns step cap: the clock's edges are breakpoints with fine steps after them
tran 0.5n 1u 0 2n
meas tran isup avg i(vsup) from=0.5u to=1u
meas tran ilogic avg i(vlogic) from=0.5u to=1u
meas tran rdy min v(ready) from=0.5u to=1u
* awake means biased: every tap carries its mirror's quiescent current (about 35 uA at tt)
meas tran itap1 min i(vtp1) from=0.5u to=1u
meas tran itap8 min i(vtp8) from=0.5u to=1u
if itap1 < 10u | itap8 < 10u
  echo "Error: an output mirror carries under 10 uA: the column is not biased"
end
if rdy < 0.95*v(vlogic)[0]
  echo "Error: READY fell during the transient"
end
let idd_ua = -(isup + ilogic)*1e6
let idd_per_cell_ua = idd_ua/8
echo "idd_ua = $&idd_ua"
echo "idd_per_cell_ua = $&idd_per_cell_ua"
.endc
.end
