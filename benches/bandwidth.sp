stailgm bandwidth: AC from X to out = I(OUTP) - I(OUTN) into the column diodes, Y = +200 mV, X at 0
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
Vxd xd 0 dc 0 ac 1
Vyd yd 0 0.2
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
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
ac dec 40 10k 3g
let outm = abs(i(vmp) - i(vmn))
if outm[0] < 1e-6
  echo "Error: no low-frequency gain from X (under 1 uA/V): the macro is dead"
end
let outdb = db(outm/outm[0])
meas ac f3db when outdb=-3 fall=1
let f3db_mhz = f3db/1e6
let peak_db = maximum(outdb)
echo "f3db_mhz = $&f3db_mhz"
echo "peaking_db = $&peak_db"
.endc
.end
