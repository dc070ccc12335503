stailgm column bandwidth: AC from X of cell 1 (nearest the diodes) and of cell 8 (farthest) to the buses' current
* out = i(vmp) - i(vmn) into the column's diodes through the bus estimate. Every cell at Y = +200 mV and X = 0;
* the AC source on one cell's X at a time. f3db_mhz is the worse of the two.
.include benches/column_fixture.spice
.include build/seq/seq_done.spice
.include benches/column_mirror_nodeset.spice
.include spice/stailgm_cell.spice
.include spice/stailgm_column.spice
.include build/seq/stailgm_wake.spice
Vx1d x1d 0 dc 0 ac 0
Vx2d x2d 0 0
Vx3d x3d 0 0
Vx4d x4d 0 0
Vx5d x5d 0 0
Vx6d x6d 0 0
Vx7d x7d 0 0
Vx8d x8d 0 dc 0 ac 0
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
Vclk clk_s 0 0
Rclk clk_s clk 1k
.control
set num_threads=1
* one operating point for both cells (the AC source moves by acmag alone); each ac solves it again
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
foreach cell 1 8
  alter @vx1d[acmag] = 0
  alter @vx8d[acmag] = 0
  alter @vx{$cell}d[acmag] = 1
  ac dec 40 10k 3g
  let outm = abs(i(vmp) - i(vmn))
  if outm[0] < 1e-6
    echo "Error: no low-frequency gain from X of cell $cell (under 1 uA/V): the cell is dead"
  end
  let outdb = db(outm/outm[0])
  meas ac f3db when outdb=-3 fall=1
  let f3db_mhz = f3db/1e6
  let peak_db = maximum(outdb)
  let gain_ua = outm[0]*1e6
  * vectors live in their plot: keep each cell's figures as control variables
  set f3db_cell$cell = "$&f3db_mhz"
  echo "f3db_cell{$cell}_mhz = $&f3db_mhz"
  echo "peaking_cell{$cell}_db = $&peak_db"
  echo "gain_cell{$cell}_ua_per_v = $&gain_ua"
end
let f3db_worst = $f3db_cell1
if $f3db_cell8 < f3db_worst
  let f3db_worst = $f3db_cell8
end
echo "f3db_mhz = $&f3db_worst"
.endc
.end
