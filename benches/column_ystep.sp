stailgm column Y step: every cell at X = +200 mV, every Y reversed -200 -> +200 mV at once
* The column starts at -FS (the operating point at Y = -200 mV), every Y steps up at 20 ns with a 0.5 ns edge
* through the fixture's 1 kOhm drivers, and the record runs 400 ns more. The buses and each tap are read 50 and
* 100 ns after the drive's zero crossing against their settled +FS (python3 -m stailgm_meas.post column_ystep).
.include benches/column_fixture.spice
.include build/seq/seq_done.spice
.include benches/column_mirror_nodeset.spice
.include spice/stailgm_cell.spice
.include spice/stailgm_column.spice
.include build/seq/stailgm_wake.spice
.option method=gear
* t_cap: the step cap; at tt 0.5 ns reads within 0.01% FS of a 0.25 ns cap, 2 ns read 0.2% low at 50 ns
.param t_y=20n edge=0.5n t_stop=420n t_cap=0.5n
.csparam t_stop={t_stop} t_cap={t_cap}
Vyd yd 0 pwl(0 -0.2 {t_y} -0.2 {t_y+edge} 0.2)
Vx1d x1d 0 0.2
Vx2d x2d 0 0.2
Vx3d x3d 0 0.2
Vx4d x4d 0 0.2
Vx5d x5d 0 0.2
Vx6d x6d 0 0.2
Vx7d x7d 0 0.2
Vx8d x8d 0 0.2
* each cell's Y driver from the one step: the fixture's per-cell sources are controlled by these nodes
By1d y1d 0 V = v(yd)
By2d y2d 0 V = v(yd)
By3d y3d 0 V = v(yd)
By4d y4d 0 V = v(yd)
By5d y5d 0 V = v(yd)
By6d y6d 0 V = v(yd)
By7d y7d 0 V = v(yd)
By8d y8d 0 V = v(yd)
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(yd) v(ready) v(vlogic) v(xdut.fast_b) v(xdut.clamp_b) i(vmp) i(vmn)
+ i(vtp1) i(vtn1) i(vtp2) i(vtn2) i(vtp3) i(vtn3) i(vtp4) i(vtn4)
+ i(vtp5) i(vtn5) i(vtp6) i(vtn6) i(vtp7) i(vtn7) i(vtp8) i(vtn8)
* the edge is a breakpoint, and the truncation-error control takes fine steps through it
tran 0.1n $&t_stop 0 $&t_cap
if vecmin(v(ready)) < 0.95*vecmax(v(vlogic))
  echo "Error: READY is low in the record: the sequencer is not in its done state"
end
if vecmin(v(xdut.fast_b)) < 0.95*vecmax(v(vlogic)) | vecmin(v(xdut.clamp_b)) < 0.95*vecmax(v(vlogic))
  echo "Error: FAST or the output clamp is on in the record: the sequencer is not in its done state"
end
let y = v(yd)
let bus = i(vmp) - i(vmn)
let tap1 = i(vtp1) - i(vtn1)
let tap2 = i(vtp2) - i(vtn2)
let tap3 = i(vtp3) - i(vtn3)
let tap4 = i(vtp4) - i(vtn4)
let tap5 = i(vtp5) - i(vtn5)
let tap6 = i(vtp6) - i(vtn6)
let tap7 = i(vtp7) - i(vtn7)
let tap8 = i(vtp8) - i(vtn8)
wrdata column_ystep.txt y bus tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
.endc
.end
