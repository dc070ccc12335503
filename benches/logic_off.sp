stailgm with VDD up and VDD_LOGIC absent (design review R98, R2-W3): EN and CLK at 0 V, X and Y at their common modes
* VDD's current as charge over the last 2 us and the 2 us before it, and every node of the last 5 us written for the
* post's junction check (stailgm_meas.post logic_off): the largest forward bias of a p+ over its well or an n+
* under VSS.
.include benches/fixture.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
.option method=gear
Vxd xd 0 0
Vyd yd 0 0
Ven en 0 0
Vclk clk 0 0
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
* Charge meter as the power-down bench's: q_vdd = charge into VDD / 1 pF from 5 ns on
Vmeter_on meter_on 0 pwl(0 0 5n 0 5.1n 1)
Bq_vdd 0 q_vdd i = -i(vsup)*v(meter_on)
Cq_vdd q_vdd 0 1p
Rq_vdd q_vdd 0 1e15
.control
set num_threads=1
* VDD_LOGIC's source at 0 V behind the fixture's 0.5 Ohm, from the operating point on
alter @vlogic[pwl] = [ 0 0 1n 0 ]
* 10 us: the floating nodes of the unpowered logic and of VDDA (both headers off) settle over the first few us.
* Nothing switches: a 20 ns step cap; only the last 5 us are stored.
tran 5n 10u 5u 20n
meas tran q0 find v(q_vdd) at=6u
meas tran q1 find v(q_vdd) at=8u
meas tran q2 find v(q_vdd) at=10u
* nA: (volts x 1 pF) / 2 us
let idd_na = (q2 - q1)*0.5e3
let idd_first_na = (q1 - q0)*0.5e3
let idd_settle_na = abs(idd_na - idd_first_na)
echo "idd_na = $&idd_na"
echo "idd_first_na = $&idd_first_na"
echo "idd_settle_na = $&idd_settle_na"
write logic_off.raw
.endc
.end
