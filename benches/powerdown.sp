stailgm power-down: EN low, settled asleep, then the 50 MHz CLK running; VDD + VDD_LOGIC current,
* mean over the last 1 us of the transient. X and Y drivers stay at their common modes.
.include benches/fixture.spice
.include spice/stailgm.spice
.include build/seq/stailgm_wake.spice
.option method=gear
Vxd xd 0 0
Vyd yd 0 0
Ven en_s 0 0
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd_logic} 1u 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
tran 0.5n 3u
meas tran isup avg i(vsup) from=2u to=3u
meas tran ilogic avg i(vlogic) from=2u to=3u
let idd_na = -(isup + ilogic)*1e9
let ilogic_na = -ilogic*1e9
echo "idd_na = $&idd_na"
echo "idd_logic_na = $&ilogic_na"
.endc
.end
