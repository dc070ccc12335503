stailgm Y law: Y ramped -200..+200 mV at X = +200 mV, out = I(OUTP) - I(OUTN) into the column diodes
* The multiply grid samples Y at 0, +-100 and +-200 mV only; this reads the law between. Written as the linearity
* bench's file (its column x holds Y here), so the same post gives the deviation from the best-fit line.
* Quasi-static, as the linearity bench: a transient ramp of 80 us, 5 mV/us, read every 5 mV, with the sequencer's
* latches kept in the done state that the operating point starts from.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
Vxd xd 0 0.2
Vyd yd 0 pwl(0 -0.2 80u 0.2)
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(yd) i(vmp) i(vmn) v(ready) v(vlogic) v(xdut.fast_b) v(xdut.clamp_b)
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
tran 1u 80u 0 0.2u
if vecmin(v(ready)) < 0.95*vecmax(v(vlogic))
  echo "Error: READY fell during the ramp"
end
linearize v(yd) i(vmp) i(vmn)
let x = v(yd)
let out = i(vmp) - i(vmn)
wrdata linearity.txt x out
.endc
.end
