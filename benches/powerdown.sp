stailgm power-down: EN low, settled asleep, then the 50 MHz CLK running; the current of every pin, into the macro
* idd_na (VDD + VDD_LOGIC) over the last 1 us; the 1 us before it must agree. X and Y drivers at their common modes.
.include benches/fixture.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
.option method=gear
Vxd xd 0 0
Vyd yd 0 0
Ven en_s 0 0
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd_logic} 1u 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
* READY into the fixture's load, VSS to ground, each through a meter
Vready_meter ready_pin ready 0
Vvss_meter vss_pin 0 0
xdut vdd vddl vss_pin xp xn yp yn en clk outp outn ready_pin stailgm
* Charge meters: q_PIN = charge into the pin / 1 pF from 5 ns on (0 in the operating point), integrated by Gear
* as the circuit's own charges, so an edge's displacement current cancels over whole periods; a mean of the
* sampled current read up to 0.5 nA off at VDD_LOGIC and CLK (ff hot, ss cold). 1e15 Ohm: a DC path.
Vmeter_on meter_on 0 pwl(0 0 5n 0 5.1n 1)
.param cq=1p
Bq_vdd 0 q_vdd i = -i(vsup)*v(meter_on)
Bq_logic 0 q_logic i = -i(vlogic)*v(meter_on)
Bq_xp 0 q_xp i = -i(exp)*v(meter_on)
Bq_xn 0 q_xn i = -i(exn)*v(meter_on)
Bq_yp 0 q_yp i = -i(eyp)*v(meter_on)
Bq_yn 0 q_yn i = -i(eyn)*v(meter_on)
Bq_en 0 q_en i = -i(ven)*v(meter_on)
Bq_clk 0 q_clk i = -i(vclk)*v(meter_on)
Bq_outp 0 q_outp i = -i(vmp)*v(meter_on)
Bq_outn 0 q_outn i = -i(vmn)*v(meter_on)
Bq_ready 0 q_ready i = -i(vready_meter)*v(meter_on)
Bq_vss 0 q_vss i = i(vvss_meter)*v(meter_on)   $ out of VSS: the sum of the others
Cq_vdd q_vdd 0 {cq}
Cq_logic q_logic 0 {cq}
Cq_xp q_xp 0 {cq}
Cq_xn q_xn 0 {cq}
Cq_yp q_yp 0 {cq}
Cq_yn q_yn 0 {cq}
Cq_en q_en 0 {cq}
Cq_clk q_clk 0 {cq}
Cq_outp q_outp 0 {cq}
Cq_outn q_outn 0 {cq}
Cq_ready q_ready 0 {cq}
Cq_vss q_vss 0 {cq}
Rq_vdd q_vdd 0 1e15
Rq_logic q_logic 0 1e15
Rq_xp q_xp 0 1e15
Rq_xn q_xn 0 1e15
Rq_yp q_yp 0 1e15
Rq_yn q_yn 0 1e15
Rq_en q_en 0 1e15
Rq_clk q_clk 0 1e15
Rq_outp q_outp 0 1e15
Rq_outn q_outn 0 1e15
Rq_ready q_ready 0 1e15
Rq_vss q_vss 0 1e15
.control
set num_threads=1
save v(q_vdd) v(q_logic) v(q_xp) v(q_xn) v(q_yp) v(q_yn) v(q_en) v(q_clk) v(q_outp) v(q_outn) v(q_ready) v(q_vss)
* asleep 0-1 us, CLK from 1 us; windows 1.005-2.005 and 2.005-3.005 us, each 50 periods from 5 ns after a rising
* edge, where nothing switches. 2 ns step cap: the edges are breakpoints and the flat parts move nothing.
tran 0.5n 3.005u 0 2n
foreach pin vdd logic xp xn yp yn en clk outp outn ready vss
  meas tran q0_$pin find v(q_$pin) at=1.005u
  meas tran q1_$pin find v(q_$pin) at=2.005u
  meas tran q2_$pin find v(q_$pin) at=3.005u
  * nA: (volts x 1 pF) / 1 us
  let na_$pin = (q2_$pin - q1_$pin)*1e3
  let first_na_$pin = (q1_$pin - q0_$pin)*1e3
end
let idd_na = na_vdd + na_logic
let idd_first_na = first_na_vdd + first_na_logic
let idd_settle_na = abs(idd_na - idd_first_na)
let other_max_na = 0
let other_first_max_na = 0
foreach pin xp xn yp yn en clk outp outn ready
  if abs(na_$pin) > other_max_na
    let other_max_na = abs(na_$pin)
  end
  if abs(first_na_$pin) > other_first_max_na
    let other_first_max_na = abs(first_na_$pin)
  end
end
* the meters must close: what enters at the other pins leaves at VSS
let kcl_na = idd_na + na_xp + na_xn + na_yp + na_yn + na_en + na_clk + na_outp + na_outn + na_ready - na_vss
if abs(kcl_na) > 1e-3 + 1e-3*abs(na_vss)
  echo "Error: the pin currents do not sum to the VSS current: a meter is open"
end
echo "idd_na = $&idd_na"
echo "idd_first_na = $&idd_first_na"
echo "idd_settle_na = $&idd_settle_na"
echo "idd_vdd_na = $&na_vdd"
echo "idd_logic_na = $&na_logic"
echo "pin_xp_na = $&na_xp"
echo "pin_xn_na = $&na_xn"
echo "pin_yp_na = $&na_yp"
echo "pin_yn_na = $&na_yn"
echo "pin_en_na = $&na_en"
echo "pin_clk_na = $&na_clk"
echo "pin_outp_na = $&na_outp"
echo "pin_outn_na = $&na_outn"
echo "pin_ready_na = $&na_ready"
echo "pin_vss_out_na = $&na_vss"
echo "other_max_na = $&other_max_na"
echo "other_first_max_na = $&other_first_max_na"
.endc
.end
