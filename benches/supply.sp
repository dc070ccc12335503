stailgm supply: full scale (out at X = Y = +200 mV) at VDD = 1.62, 1.8 and 1.98 V, VDD_LOGIC with it
* Three operating points of the corner's process and temperature, each with the done-state checks; the
* sensitivity is the change from 1.62 to 1.98 V per volt, as % of the 1.8 V full scale.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
Vxd xd 0 0.2
Vyd yd 0 0.2
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
foreach supply 1.62 1.8 1.98
  set tag = mid
  if $supply < 1.7
    set tag = low
  end
  if $supply > 1.9
    set tag = high
  end
  alterparam vdd = $supply
  alterparam vdd_logic = $supply
  reset
  op
  if abs(v(vsup) - $supply) > 1e-6 | abs(v(vlogic) - $supply) > 1e-6
    echo "Error: the supplies are not at $supply V"
  end
  if v(ready) < 0.95*v(vlogic)
    echo "Error: READY is low in the operating point at $supply V: the sequencer is not in its done state"
  end
  if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
    echo "Error: FAST or the output clamp is on in the operating point at $supply V"
  end
  let fs = (i(vmp) - i(vmn))*1e6
  if fs <= 0
    echo "Error: full scale is not positive at $supply V"
  end
  set fs_{$tag} = "$&fs"
end
let fs_low = $fs_low
let fs_mid = $fs_mid
let fs_high = $fs_high
let fs_per_volt_pct = (fs_high - fs_low)/(1.98 - 1.62)/fs_mid*100
echo "fs_1v62_ua = $&fs_low"
echo "fs_1v8_ua = $&fs_mid"
echo "fs_1v98_ua = $&fs_high"
echo "fs_per_volt_pct = $&fs_per_volt_pct"
.endc
.end
