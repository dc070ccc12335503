stailgm supply monitor alone: threshold, supply current, response awake, a wake begun with VDD low, OK at a wake
* xschem/stailgm_monitor.sch with its kit buffer into the sequencer's wake gate (and2_1), as spice/stailgm.spice joins
* them; VDD and VDD_LOGIC each from 0.5 Ohm, EN through 1 kOhm with a 0.5 ns edge. Figures in % of VDD_LOGIC and ns.
Vlogic vlogic 0 {vdd_logic}
Rlogic vlogic vddl 0.5
Vsup vsup 0 dc {vdd_logic} pwl(0 {vdd_logic} 1 {vdd_logic})
Rsup vsup vdd 0.5
Ven en_s 0 pwl(0 0 100n 0 100.5n {vdd_logic})
Ren en_s en 1k
xmon vdd vddl 0 en ok stailgm_monitor
xbuf ok 0 0 vddl vddl vdd_ok sky130_fd_sc_hd__buf_2
xgate en vdd_ok 0 0 vddl vddl awake sky130_fd_sc_hd__and2_1
.control
set num_threads=1
op
* the logic supply's level and its half, kept as variables: each analysis below opens a plot of its own
let level = v(vlogic)
set vl = "$&level"
let level_half = level / 2
set half = "$&level_half"
* asleep (EN low): both supplies' current
let i_asleep_na = -(i(vlogic) + i(vsup)) * 1e9
let i_logic_asleep_na = -i(vlogic) * 1e9
echo "i_asleep_na = $&i_asleep_na"
echo "i_logic_asleep_na = $&i_logic_asleep_na"
* awake at VDD = VDD_LOGIC
alter @ven[pwl] = [ 0 $vl 1 $vl ]
op
if v(vdd_ok) < 0.9 * $vl
  echo "Error: VDD_OK is low awake with VDD = VDD_LOGIC"
end
let i_awake_ua = -(i(vlogic) + i(vsup)) * 1e6
let i_logic_awake_ua = -i(vlogic) * 1e6
echo "i_awake_ua = $&i_awake_ua"
echo "i_logic_awake_ua = $&i_logic_awake_ua"
* threshold: VDD swept up through it from 90% of VDD_LOGIC, awake; VDD_OK rises at the threshold
let sweep_from = 0.9 * $vl
set sweep_low = "$&sweep_from"
dc vsup $sweep_low $vl 0.0005
meas dc vdd_at_ok when v(vdd_ok)=$half rise=1
let threshold_pct = vdd_at_ok / $vl * 100
echo "threshold_pct = $&threshold_pct"
* response awake: VDD steps from VDD_LOGIC to 95% and 90% of it in 1 ns at 100 ns; from the step's middle
foreach pct 95 90
  let low = $pct / 100 * $vl
  set vdd_low = "$&low"
  alter @vsup[pwl] = [ 0 $vl 100n $vl 101n $vdd_low 1 $vdd_low ]
  tran 0.05n 300n 0 0.5n
  meas tran t_low when v(vdd_ok)=$half fall=1
  let response_ns = (t_low - 100.5n) * 1e9
  echo "response_{$pct}_ns = $&response_ns"
end
* a wake begun with VDD at 96% and 90% of VDD_LOGIC: from EN's 50% rise to the monitor's hold
alter @ven[pwl] = [ 0 0 100n 0 100.5n $vl 1 $vl ]
foreach pct 96 90
  let low = $pct / 100 * $vl
  set vdd_low = "$&low"
  alter @vsup[pwl] = [ 0 $vdd_low 1 $vdd_low ]
  tran 0.05n 400n 0 0.5n
  meas tran t_en when v(en)=$half rise=1
  meas tran t_low when v(vdd_ok)=$half fall=1
  let hold_ns = (t_low - t_en) * 1e9
  echo "wake_hold_{$pct}_ns = $&hold_ns"
end
* a wake at VDD = VDD_LOGIC: OK's and VDD_OK's lowest levels after EN, and OK's dip under its level at the end
alter @vsup[pwl] = [ 0 $vl 1 $vl ]
tran 0.05n 400n 0 0.5n
meas tran t_en when v(en)=$half rise=1
meas tran ok_low min v(ok) from=101n to=400n
meas tran ok_end find v(ok) at=399n
meas tran vdd_ok_low min v(vdd_ok) from=101n to=400n
let ok_min_pct = ok_low / $vl * 100
let ok_dip_pct = (ok_end - ok_low) / $vl * 100
let vdd_ok_min_pct = vdd_ok_low / $vl * 100
echo "ok_min_pct = $&ok_min_pct"
echo "ok_dip_pct = $&ok_dip_pct"
echo "vdd_ok_min_pct = $&vdd_ok_min_pct"
.endc
.end
