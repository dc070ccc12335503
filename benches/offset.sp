stailgm offset: static output at X = Y = 0 as % of full scale, signed; out = I(OUTP) - I(OUTN) into the column diodes
* Full scale from the same deck and sample: out(X = Y = +200 mV) - out(0, 0), so the offset is not in its own scale. Quasi-static: X = Y = 0 held 10 us from the
* operating point, then both step to +200 mV (0.1 us edge) and hold 10 us; each read at the end of its hold. A
* transient keeps the sequencer's latches in the done state that the operating point starts from.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
Vxd xd 0 pwl(0 0 10u 0 10.1u 0.2)
Vyd yd 0 pwl(0 0 10u 0 10.1u 0.2)
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
save v(xd) v(yd) i(vmp) i(vmn) v(ready) v(vlogic) v(xdut.fast_b) v(xdut.clamp_b)
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
tran 0.1u 20.1u 0 0.5u
if vecmin(v(ready)) < 0.95*vecmax(v(vlogic))
  echo "Error: READY fell during the transient"
end
meas tran ip_zero find i(vmp) at=10u
meas tran in_zero find i(vmn) at=10u
meas tran ip_fs find i(vmp) at=20u
meas tran in_fs find i(vmn) at=20u
meas tran x_fs find v(xd) at=20u
meas tran y_fs find v(yd) at=20u
if abs(x_fs - 0.2) > 1e-6 | abs(y_fs - 0.2) > 1e-6
  echo "Error: X and Y are not at +200 mV where full scale is read"
end
let fs = ip_fs - in_fs - (ip_zero - in_zero)
if fs <= 0
  echo "Error: full scale is not positive: the output is inverted or dead"
end
let offset_pct_fs = (ip_zero - in_zero)/fs*100
let fs_ua = fs*1e6
echo "offset_pct_fs = $&offset_pct_fs"
echo "fs_ua = $&fs_ua"
.endc
.end
