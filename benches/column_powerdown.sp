stailgm column power-down: EN low, settled asleep, then the 50 MHz CLK running; VDD + VDD_LOGIC of the whole column
* idd_na over the last 1 us, read as charge over whole clock periods; the 1 us before it must agree. Every X and
* Y driver at its common mode; the diodes' mirror outputs draw from the fixture's Vcol, not counted.
.include benches/column_fixture.spice
* asleep, EN low resets the sequencer, so no latch state is at stake: gmin and source stepping back (ngspice's
* defaults). The fixture's transient op left leakage-set nodes settling here: 44.0 nA and 2.4 nA between windows
* at ff hot, against 14.4 nA and 0.002 nA from a converged operating point
.option gminsteps=1 srcsteps=1
.include spice/stailgm_cell.spice
.include spice/stailgm_column.spice
.include build/seq/stailgm_wake.spice
.option method=gear
Vx1d x1d 0 0
Vx2d x2d 0 0
Vx3d x3d 0 0
Vx4d x4d 0 0
Vx5d x5d 0 0
Vx6d x6d 0 0
Vx7d x7d 0 0
Vx8d x8d 0 0
Vy1d y1d 0 0
Vy2d y2d 0 0
Vy3d y3d 0 0
Vy4d y4d 0 0
Vy5d y5d 0 0
Vy6d y6d 0 0
Vy7d y7d 0 0
Vy8d y8d 0 0
Ven en_s 0 0
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd_logic} 200n 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
* Charge meters as the macro's power-down bench: q = charge into the pin / 1 pF from 5 ns on, integrated by Gear
* with the circuit's own charges, so an edge's displacement current cancels over whole periods. 1e15 Ohm: a DC path.
Vmeter_on meter_on 0 pwl(0 0 5n 0 5.1n 1)
.param cq=1p
Bq_vdd 0 q_vdd i = -i(vsup)*v(meter_on)
Bq_logic 0 q_logic i = -i(vlogic)*v(meter_on)
Cq_vdd q_vdd 0 {cq}
Cq_logic q_logic 0 {cq}
Rq_vdd q_vdd 0 1e15
Rq_logic q_logic 0 1e15
.control
set num_threads=1
save v(q_vdd) v(q_logic) v(ready) v(vlogic)
* asleep from the operating point, CLK from 200 ns; windows 205-1205 and 1205-2205 ns, each 50 periods from 5 ns
* after a rising edge, where nothing switches. 2 ns step cap: the edges are breakpoints, the flat parts move nothing.
tran 0.5n 2.205u 0 2n
meas tran rdy max v(ready) from=5n to=2.205u
if rdy > 0.5*v(vlogic)[0]
  echo "Error: READY rose with EN low: the column is not asleep"
end
foreach pin vdd logic
  meas tran q0_$pin find v(q_$pin) at=0.205u
  meas tran q1_$pin find v(q_$pin) at=1.205u
  meas tran q2_$pin find v(q_$pin) at=2.205u
  * nA: (volts x 1 pF) / 1 us
  let na_$pin = (q2_$pin - q1_$pin)*1e3
  let first_na_$pin = (q1_$pin - q0_$pin)*1e3
end
let idd_na = na_vdd + na_logic
let idd_first_na = first_na_vdd + first_na_logic
let idd_settle_na = abs(idd_na - idd_first_na)
* settled: the two windows agree within 1% of the row's 250 nA (the macro's powerdown_settled bound)
if idd_settle_na > 2.5
  echo "Error: the two 1 us windows differ by more than 2.5 nA: the column is not settled asleep"
end
echo "idd_na = $&idd_na"
echo "idd_first_na = $&idd_first_na"
echo "idd_settle_na = $&idd_settle_na"
echo "idd_vdd_na = $&na_vdd"
echo "idd_logic_na = $&na_logic"
.endc
.end
