stailgm multiply: DC 5 x 5 grid of X and Y, out = I(OUTP) - I(OUTN) into the column diodes
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include spice/stailgm.spice
.include build/seq/stailgm_wake.spice
Vxd xd 0 0
Vyd yd 0 0
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
dc Vxd -0.2 0.2 0.1 Vyd -0.2 0.2 0.1
let x = v(xd)
let y = v(yd)
let out = i(vmp) - i(vmn)
wrdata multiply.txt x y out
.endc
.end
