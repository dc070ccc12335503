* The dot product's drive and analysis, shared by column_dot.sp and column_dot_long.sp (their vector includes
* differ): EN high, CLK held, the staircase from the operating point at X = 0, Y = +200 mV (no explicit op:
* the transient solves its own).
.option method=gear
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ready) v(vlogic) v(xdut.fast_b) v(xdut.clamp_b) i(vmp) i(vmn)
+ v(x1d) v(x2d) v(x3d) v(x4d) v(x5d) v(x6d) v(x7d) v(x8d)
+ v(y1d) v(y2d) v(y3d) v(y4d) v(y5d) v(y6d) v(y7d) v(y8d)
+ i(vtp1) i(vtn1) i(vtp2) i(vtn2) i(vtp3) i(vtn3) i(vtp4) i(vtn4)
+ i(vtp5) i(vtn5) i(vtp6) i(vtn6) i(vtp7) i(vtn7) i(vtp8) i(vtn8)
* step cap 0.2 us within the 0.4 us holds; the edges are breakpoints, stepped finely by the truncation-error control
tran 0.1u $&dot_stop 0 0.2u
if vecmin(v(ready)) < 0.95*vecmax(v(vlogic))
  echo "Error: READY is low in the record: the sequencer is not in its done state"
end
if vecmin(v(xdut.fast_b)) < 0.95*vecmax(v(vlogic)) | vecmin(v(xdut.clamp_b)) < 0.95*vecmax(v(vlogic))
  echo "Error: FAST or the output clamp is on in the record: the sequencer is not in its done state"
end
let x1 = v(x1d)
let x2 = v(x2d)
let x3 = v(x3d)
let x4 = v(x4d)
let x5 = v(x5d)
let x6 = v(x6d)
let x7 = v(x7d)
let x8 = v(x8d)
let y1 = v(y1d)
let y2 = v(y2d)
let y3 = v(y3d)
let y4 = v(y4d)
let y5 = v(y5d)
let y6 = v(y6d)
let y7 = v(y7d)
let y8 = v(y8d)
let bus = i(vmp) - i(vmn)
let tap1 = i(vtp1) - i(vtn1)
let tap2 = i(vtp2) - i(vtn2)
let tap3 = i(vtp3) - i(vtn3)
let tap4 = i(vtp4) - i(vtn4)
let tap5 = i(vtp5) - i(vtn5)
let tap6 = i(vtp6) - i(vtn6)
let tap7 = i(vtp7) - i(vtn7)
let tap8 = i(vtp8) - i(vtn8)
wrdata column_dot.txt x1 x2 x3 x4 x5 x6 x7 x8 y1 y2 y3 y4 y5 y6 y7 y8 bus tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
.endc
