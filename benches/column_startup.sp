stailgm column start-up: every cell's tail after 10 us and 1 ms supply ramps from 0 V (EN high, CLK low) and 1 us
* after a wake (EN rising, CLK running), each over this deck's on-state operating point; worst cell. A reduced deck
* (benches/column_bias_legs.spice): the bias block and the cells' local bias legs. A cell's tail is read at its Y
* side's supply pin (meter vtail), MT and its replica MPN, which share PBIAS in a drawn 3:1.
.include benches/column_bias_legs.spice
* the header drive and the bias block's wake gate
.include spice/stailgm_cell.spice
.include build/bench/steer_replica.spice
.include build/seq/seq_done.spice
.include spice/stailgm_column.spice
.include build/seq/stailgm_wake.spice
* reltol 1e-3 here, not the configuration's 1e-4 (kept for the DC rows): these figures are read against 1% bands
* in time; on the macro's wake at ss cold it moved t_wake by 0.02 ns and READY's error by 0.002% FS, a third less run
.option method=gear reltol=1e-3
.param supply_from=1 supply_ramp=1n en_high=1 clk_start=2m t_wake=2m
* supplies as the column fixture's: VDD through 0.2 Ohm of grid, VDD_LOGIC apart
Vsup vsup 0 pwl(0 {vdd*supply_from} {supply_ramp} {vdd})
Rsup vsup vdd 0.2
Vlogic vlogic 0 pwl(0 {vdd_logic*supply_from} {supply_ramp} {vdd_logic})
Rlogic vlogic vddl 0.5
* every Y at +200 mV from 1 kOhm drivers about the Y common mode; the X pins (routes only) at the X common mode
.param x_cm=1.03 y_cm=0.34
Vxq xq 0 {x_cm}
Vycm ycm 0 {y_cm}
Vyd yd 0 0.2
Ey1p y1ps ycm yd 0 0.5
Ey1n y1ns ycm yd 0 -0.5
Ry1p y1ps y1p 1k
Ry1n y1ns y1n 1k
Ey2p y2ps ycm yd 0 0.5
Ey2n y2ns ycm yd 0 -0.5
Ry2p y2ps y2p 1k
Ry2n y2ns y2n 1k
Ey3p y3ps ycm yd 0 0.5
Ey3n y3ns ycm yd 0 -0.5
Ry3p y3ps y3p 1k
Ry3n y3ns y3n 1k
Ey4p y4ps ycm yd 0 0.5
Ey4n y4ns ycm yd 0 -0.5
Ry4p y4ps y4p 1k
Ry4n y4ns y4n 1k
Ey5p y5ps ycm yd 0 0.5
Ey5n y5ns ycm yd 0 -0.5
Ry5p y5ps y5p 1k
Ry5n y5ns y5n 1k
Ey6p y6ps ycm yd 0 0.5
Ey6n y6ns ycm yd 0 -0.5
Ry6p y6ps y6p 1k
Ry6n y6ns y6n 1k
Ey7p y7ps ycm yd 0 0.5
Ey7n y7ns ycm yd 0 -0.5
Ry7p y7ps y7p 1k
Ry7n y7ns y7n 1k
Ey8p y8ps ycm yd 0 0.5
Ey8n y8ns ycm yd 0 -0.5
Ry8p y8ps y8p 1k
Ry8n y8ns y8n 1k
* EN follows VDD_LOGIC in the ramps (high from the start, t_wake past the end); in the wake it rises at t_wake
Ven en_s 0 pwl(0 {vdd_logic*supply_from*en_high} {supply_ramp} {vdd_logic*en_high} {t_wake} {vdd_logic*en_high} {t_wake+0.5n} {vdd_logic})
Ren en_s en 1k
* CLK starts at clk_start: past the end in the ramps, so no clock edge (nor its breakpoints) falls in them
Vclk clk_s 0 pulse(0 {vdd_logic} {clk_start} 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk 1k
Cready ready 0 20f
* the Y sides' supply meters, VDDA to each cell's Y side
Vtail1 vdda1 vddat1 0
Vtail2 vdda2 vddat2 0
Vtail3 vdda3 vddat3 0
Vtail4 vdda4 vddat4 0
Vtail5 vdda5 vddat5 0
Vtail6 vdda6 vddat6 0
Vtail7 vdda7 vddat7 0
Vtail8 vdda8 vddat8 0
xdut vdd vddl 0 xq y1p y1n y2p y2n y3p y3n y4p y4n y5p y5n y6p y6n y7p y7n y8p y8n
+ en clk ready vdda1 vddat1 vdda2 vddat2 vdda3 vddat3 vdda4 vddat4 vdda5 vddat5 vdda6 vddat6 vdda7 vddat7 vdda8 vddat8 stailgm_column_bias_legs
.control
set num_threads=1
* made before the first analysis, in the constants plot, so the on-state values outlive each transient's plot
let tail_on = vector(8)
let iref_on = vector(2)
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the on-state operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic)
  echo "Error: FAST is on in the on-state operating point: the sequencer is not in its done state"
end
foreach cell 1 2 3 4 5 6 7 8
  let tail_on[$cell - 1] = i(vtail$cell)
  if i(vtail$cell) < 1e-6
    echo "Error: cell $cell: its Y side draws under 1 uA in the on-state operating point: no tail current"
  end
end
let iref_on[0] = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]

* 10 us and 1 ms ramps from 0 V, EN high, CLK low
alterparam supply_from = 0
alterparam supply_ramp = 10u
reset
save i(vtail1) i(vtail2) i(vtail3) i(vtail4) i(vtail5) i(vtail6) i(vtail7) i(vtail8) @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
tran 10n 20u 0 50n
let worst_dev = 0
let worst_ratio = 1
foreach cell 1 2 3 4 5 6 7 8
  let itail = i(vtail$cell)
  let ratio = itail[length(itail)-1]/tail_on[$cell - 1]
  if abs(ratio - 1) > worst_dev
    let worst_dev = abs(ratio - 1)
    let worst_ratio = ratio
  end
end
let iref = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let ref_ratio = iref[length(iref)-1]/iref_on[0]
echo "iref_ratio = $&worst_ratio"
echo "bias_ref_ratio = $&ref_ratio"
alterparam supply_ramp = 1m
reset
save i(vtail1) i(vtail2) i(vtail3) i(vtail4) i(vtail5) i(vtail6) i(vtail7) i(vtail8) @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
tran 10n 1.02m 0 2u
let worst_dev = 0
let worst_ratio = 1
foreach cell 1 2 3 4 5 6 7 8
  let itail = i(vtail$cell)
  let ratio = itail[length(itail)-1]/tail_on[$cell - 1]
  if abs(ratio - 1) > worst_dev
    let worst_dev = abs(ratio - 1)
    let worst_ratio = ratio
  end
end
let iref = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let ref_ratio = iref[length(iref)-1]/iref_on[0]
echo "iref_ratio = $&worst_ratio"
echo "bias_ref_ratio = $&ref_ratio"
* a wake from the settled sleep state, CLK running
alterparam supply_from = 1
alterparam supply_ramp = 1n
alterparam en_high = 0
alterparam clk_start = 10n
alterparam t_wake = 0.1u
reset
save i(vtail1) i(vtail2) i(vtail3) i(vtail4) i(vtail5) i(vtail6) i(vtail7) i(vtail8) @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
* 2 ns step cap: the clock's and EN's edges are breakpoints with fine steps after them; read at the record's end
tran 0.2n 1.1u 0 2n
let worst_dev = 0
let worst_ratio = 1
foreach cell 1 2 3 4 5 6 7 8
  let itail = i(vtail$cell)
  let ratio = itail[length(itail)-1]/tail_on[$cell - 1]
  if abs(ratio - 1) > worst_dev
    let worst_dev = abs(ratio - 1)
    let worst_ratio = ratio
  end
end
let iref = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let ref_ratio = iref[length(iref)-1]/iref_on[0]
echo "iref_ratio = $&worst_ratio"
echo "bias_ref_ratio = $&ref_ratio"
.endc
.end
