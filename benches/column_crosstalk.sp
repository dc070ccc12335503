stailgm column cross-talk: victim at X = Y = +200 mV, its neighbour's X then Y stepped -200 -> +200 mV
* The aggressor starts at X = Y = -200 mV (its output at +FS), its X steps up at 50 ns (to -FS) and its Y at
* 250 ns (back to +FS), 0.5 ns edges through the fixture's 1 kOhm drivers; the other six cells at 0. The victim's
* tap is read after each step against its settled value (python3 -m stailgm_meas.post column_crosstalk).
.include benches/column_fixture.spice
.include build/seq/seq_done.spice
.include benches/column_mirror_nodeset.spice
.include spice/stailgm_cell.spice
.include spice/stailgm_column.spice
.include build/seq/stailgm_wake.spice
.option method=gear
* cell 5's XP and YP run beside cell 4's XN and YN (stailgm_column_routes)
.param victim=4 aggressor=5 t_x=50n t_y=250n edge=0.5n t_stop=450n
.csparam victim={victim} aggressor={aggressor} t_stop={t_stop}
* the aggressor's steps; each cell's drivers take them when it is the aggressor (agg), +200 mV when the victim (vic)
Vxa xa 0 pwl(0 -0.2 {t_x} -0.2 {t_x+edge} 0.2)
Vya ya 0 pwl(0 -0.2 {t_y} -0.2 {t_y+edge} 0.2)
.param agg1={aggressor==1 ? 1 : 0} vic1={victim==1 ? 0.2 : 0}
.param agg2={aggressor==2 ? 1 : 0} vic2={victim==2 ? 0.2 : 0}
.param agg3={aggressor==3 ? 1 : 0} vic3={victim==3 ? 0.2 : 0}
.param agg4={aggressor==4 ? 1 : 0} vic4={victim==4 ? 0.2 : 0}
.param agg5={aggressor==5 ? 1 : 0} vic5={victim==5 ? 0.2 : 0}
.param agg6={aggressor==6 ? 1 : 0} vic6={victim==6 ? 0.2 : 0}
.param agg7={aggressor==7 ? 1 : 0} vic7={victim==7 ? 0.2 : 0}
.param agg8={aggressor==8 ? 1 : 0} vic8={victim==8 ? 0.2 : 0}
Bx1d x1d 0 V = {agg1}*v(xa) + {vic1}
Bx2d x2d 0 V = {agg2}*v(xa) + {vic2}
Bx3d x3d 0 V = {agg3}*v(xa) + {vic3}
Bx4d x4d 0 V = {agg4}*v(xa) + {vic4}
Bx5d x5d 0 V = {agg5}*v(xa) + {vic5}
Bx6d x6d 0 V = {agg6}*v(xa) + {vic6}
Bx7d x7d 0 V = {agg7}*v(xa) + {vic7}
Bx8d x8d 0 V = {agg8}*v(xa) + {vic8}
By1d y1d 0 V = {agg1}*v(ya) + {vic1}
By2d y2d 0 V = {agg2}*v(ya) + {vic2}
By3d y3d 0 V = {agg3}*v(ya) + {vic3}
By4d y4d 0 V = {agg4}*v(ya) + {vic4}
By5d y5d 0 V = {agg5}*v(ya) + {vic5}
By6d y6d 0 V = {agg6}*v(ya) + {vic6}
By7d y7d 0 V = {agg7}*v(ya) + {vic7}
By8d y8d 0 V = {agg8}*v(ya) + {vic8}
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xa) v(ya) v(ready) v(vlogic) v(xdut.fast_b) v(xdut.clamp_b)
+ i(vtp1) i(vtn1) i(vtp2) i(vtn2) i(vtp3) i(vtn3) i(vtp4) i(vtn4)
+ i(vtp5) i(vtn5) i(vtp6) i(vtn6) i(vtp7) i(vtn7) i(vtp8) i(vtn8)
* step cap 2 ns: the edges are breakpoints, and the truncation-error control takes fine steps through them
tran 0.1n $&t_stop 0 2n
if vecmin(v(ready)) < 0.95*vecmax(v(vlogic))
  echo "Error: READY is low in the record: the sequencer is not in its done state"
end
if vecmin(v(xdut.fast_b)) < 0.95*vecmax(v(vlogic)) | vecmin(v(xdut.clamp_b)) < 0.95*vecmax(v(vlogic))
  echo "Error: FAST or the output clamp is on in the record: the sequencer is not in its done state"
end
let xa = v(xa)
let ya = v(ya)
let tap1 = i(vtp1) - i(vtn1)
let tap2 = i(vtp2) - i(vtn2)
let tap3 = i(vtp3) - i(vtn3)
let tap4 = i(vtp4) - i(vtn4)
let tap5 = i(vtp5) - i(vtn5)
let tap6 = i(vtp6) - i(vtn6)
let tap7 = i(vtp7) - i(vtn7)
let tap8 = i(vtp8) - i(vtn8)
wrdata column_crosstalk.txt xa ya tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
let victim_cell = victim
let aggressor_cell = aggressor
wrdata column_crosstalk_cells.txt victim_cell aggressor_cell
.endc
.end
