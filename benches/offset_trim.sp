stailgm offset_trim: offset at X = Y = 0 trimmed at 1.8 V 27 C, read again at 1.62 / 1.98 V and 0 / 85 C
* One sample, five conditions: the trim point, VDD and VDD_LOGIC at 1.62 and 1.98 V (27 C), 0 and 85 C (1.8 V).
* Each is a transient from the operating point in the sequencer's done state: X = Y = 0 held, a step to +200 mV.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
* hold: each level held from the operating point; full scale after 1 us is within 0.013% of its value after 10 us (tt)
.param hold=1u edge=0.1u
.csparam hold={hold} edge={edge} vdd_deck={vdd} vdd_logic_deck={vdd_logic}
Vxd xd 0 pwl(0 0 {hold} 0 {hold+edge} 0.2)
Vyd yd 0 pwl(0 0 {hold} 0 {hold+edge} 0.2)
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
save v(xd) v(yd) i(vmp) i(vmn) v(ready) v(vlogic) v(vsup) v(xdut.fast_b) v(xdut.clamp_b)
let t_zero = hold
let t_fs = 2*hold + edge
set t_zero = "$&t_zero"
set t_fs = "$&t_fs"
* condition k: 0 the trim point, 1 and 2 the supply's ends, 3 and 4 the temperature's; run in the order
* 0 3 4 1 2, so that only a change of supply takes a reset (1.3 s each)
set applied = "$&vdd_deck"
set applied_logic = "$&vdd_logic_deck"
foreach k 0 3 4 1 2
  set supply = 1.8
  set celsius = 27
  if $k = 1
    set supply = 1.62
  end
  if $k = 2
    set supply = 1.98
  end
  if $k = 3
    set celsius = 0
  end
  if $k = 4
    set celsius = 85
  end
  if abs($supply - $applied) > 1e-6 | abs($supply - $applied_logic) > 1e-6
    alterparam vdd = $supply
    alterparam vdd_logic = $supply
    reset
    set applied = $supply
    set applied_logic = $supply
  end
  * after a reset too, which brings back the deck's .temp
  option temp=$celsius
  * the transient's own operating point is the done state that the checks read at its first point
  tran 0.1u $t_fs 0 0.2u
  if abs(v(vsup)[0] - $supply) > 1e-6 | abs(v(vlogic)[0] - $supply) > 1e-6
    echo "Error: the supplies are not at $supply V in condition $k"
  end
  if v(ready)[0] < 0.95*v(vlogic)[0]
    echo "Error: READY is low in the operating point of condition $k: the sequencer is not in its done state"
  end
  if vecmin(v(xdut.fast_b)) < 0.95*v(vlogic)[0] | vecmin(v(xdut.clamp_b)) < 0.95*v(vlogic)[0]
    echo "Error: FAST or the output clamp is on in condition $k: the sequencer is not in its done state"
  end
  if vecmin(v(ready)) < 0.95*v(vlogic)[0]
    echo "Error: READY fell during the transient of condition $k"
  end
  meas tran ip_zero find i(vmp) at=$t_zero
  meas tran in_zero find i(vmn) at=$t_zero
  meas tran ip_fs find i(vmp) at=$t_fs
  meas tran in_fs find i(vmn) at=$t_fs
  meas tran x_fs find v(xd) at=$t_fs
  meas tran y_fs find v(yd) at=$t_fs
  if abs(x_fs - 0.2) > 1e-6 | abs(y_fs - 0.2) > 1e-6
    echo "Error: X and Y are not at +200 mV where full scale is read in condition $k"
  end
  let zero = ip_zero - in_zero
  let fs = ip_fs - in_fs - zero
  if fs <= 0
    echo "Error: full scale is not positive in condition $k: the output is inverted or dead"
  end
  set zero_{$k} = "$&zero"
  set fs_{$k} = "$&fs"
end
* offset in % of each condition's own full scale; the residual is its move from the trim point's
let zero = vector(5)
let fs = vector(5)
let zero[0] = $zero_0
let zero[1] = $zero_1
let zero[2] = $zero_2
let zero[3] = $zero_3
let zero[4] = $zero_4
let fs[0] = $fs_0
let fs[1] = $fs_1
let fs[2] = $fs_2
let fs[3] = $fs_3
let fs[4] = $fs_4
let offset = 100*zero/fs
let drift = abs(offset - offset[0])
let offset_after_trim_pct = vecmax(drift)
let offset_after_trim_supply_pct = vecmax(drift[1,2])
let offset_after_trim_temp_pct = vecmax(drift[3,4])
* the same for a trim of fixed current (the trim point's out(0) subtracted), over each condition's full scale
let offset_after_trim_fixed_pct = vecmax(abs(100*(zero - zero[0])/fs))
let fs_ua = 1e6*fs
let offset_trim_pct_fs = offset[0]
echo "offset_trim_pct_fs = $&offset_trim_pct_fs"
let offset_1v62_pct_fs = offset[1]
echo "offset_1v62_pct_fs = $&offset_1v62_pct_fs"
let offset_1v98_pct_fs = offset[2]
echo "offset_1v98_pct_fs = $&offset_1v98_pct_fs"
let offset_0c_pct_fs = offset[3]
echo "offset_0c_pct_fs = $&offset_0c_pct_fs"
let offset_85c_pct_fs = offset[4]
echo "offset_85c_pct_fs = $&offset_85c_pct_fs"
let fs_trim_ua = fs_ua[0]
echo "fs_trim_ua = $&fs_trim_ua"
let fs_1v62_ua = fs_ua[1]
echo "fs_1v62_ua = $&fs_1v62_ua"
let fs_1v98_ua = fs_ua[2]
echo "fs_1v98_ua = $&fs_1v98_ua"
let fs_0c_ua = fs_ua[3]
echo "fs_0c_ua = $&fs_0c_ua"
let fs_85c_ua = fs_ua[4]
echo "fs_85c_ua = $&fs_85c_ua"
echo "offset_after_trim_pct = $&offset_after_trim_pct"
echo "offset_after_trim_supply_pct = $&offset_after_trim_supply_pct"
echo "offset_after_trim_temp_pct = $&offset_after_trim_temp_pct"
echo "offset_after_trim_fixed_pct = $&offset_after_trim_fixed_pct"
.endc
.end
