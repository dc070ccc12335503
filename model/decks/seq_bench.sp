stailgm sequencer bench: the wake sequencer's RTL in Icarus, through d_cosim, around the Verilog-A model
* X = Y = +200 mV into the column diodes; EN wakes and sleeps the macro on the bench's schedule, CLK runs.
.include @DIR@/header.spice
.include @ROOT@/benches/fixture.spice
.include @DIR@/model_card.spice
Vxd xd 0 0.2
Vyd yd 0 0.2
* EN and CLK: 0.5 ns edges through 1 kOhm, into 5 fF of pin
Ven en_s 0 pwl(@EN_PWL@)
Ren en_s en 1k
Cen en 0 5f
Vclk clk_s 0 pulse(0 {vdd_logic} 10n 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
Cclk clk 0 5f
* VDD_OK: the supply monitor's output, high (VDD is steady in this bench)
Vvdd_ok vdd_ok 0 {vdd_logic}
* the RTL: inputs CLK EN VDD_OK, outputs READY SLEEP SLEEP_B PWR PWR_B FASTC FASTC_B FAST FAST_B CLAMP CLAMP_B in
* port order
alogic_in [clk en vdd_ok] [clk_d en_d vdd_ok_d] logic_in
.model logic_in adc_bridge in_low=@VTH@ in_high=@VTH@
asequencer [clk_d en_d vdd_ok_d] [ready_d sleep_d sleep_b_d pwr_d pwr_b_d fastc_d fastc_b_d fast_d fast_b_d clamp_d clamp_b_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["@VVP@"]
alogic_out [ready_d sleep_d pwr_d fastc_d fast_d clamp_d] [ready sleep pwr fastc fast clamp] logic_out
.model logic_out dac_bridge out_low=0 out_high=@VLOGIC@ t_rise=0.3n t_fall=0.3n
* the model's fast-settle input is FAST, the window in which the fast copy and the cells' slices hold the bias lines
Nmodel xp xn yp yn outp outn sleep fast clamp stailgm_card
.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n @TSTOP@
let clock = v(clk)
let enable = v(en)
let ready_out = v(ready)
let sleep_out = v(sleep)
let pwr_out = v(pwr)
let fastc_out = v(fastc)
let fast_out = v(fast)
let clamp_out = v(clamp)
let out = i(vmp) - i(vmn)
wrdata seq_bench.txt clock enable ready_out sleep_out pwr_out fastc_out fast_out clamp_out out
.endc
.end
