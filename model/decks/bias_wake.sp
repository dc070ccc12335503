stailgm model block: the bias wakes, SLEEP falling at 50 ns, with FAST held high or held low
* Each bias line loaded as in the macro, by the macro's cells: NBIAS by the six tail sinks (steering cell),
* the two follower sinks (mirrors) and the cascode bias sink, PBIAS by the quad's PMOS tail, VCAS by the
* mirrors' cascodes, each with its wire estimate (stailgm_wires_bias); the sinks' drains on the ELTP core at
* X = Y = +200 mV and the mirrors into the column diodes. The bias current shown is the strong pair's tail,
* metered between the core and the steering cell: sink MSB1 less the quad's steered-off current into it. Its
* on-state value comes from this deck's awake operating point.
.include @DIR@/header.spice
.include @DIR@/cells.spice
.include @ROOT@/build/xschem/stailgm_header.spice
.include @ROOT@/build/xschem/stailgm_bias.spice
.include @ROOT@/build/xschem/stailgm_localbias.spice
.include @ROOT@/benches/bias_leaf.spice
.include @ROOT@/build/xschem/stailgm_casbias.spice
.include @ROOT@/build/xschem/stailgm_steer.spice
.include @ROOT@/model/decks/drains.spice
.include @ROOT@/model/decks/drains_nodeset.spice
.include @ROOT@/spice/stailgm.spice
.include @ROOT@/spice/stailgm_cell.spice
.param awake=0 fast_on=0
Vsup vdd 0 {vdd}
* SLEEP and its complement, 0.5 ns edges; FAST and its complement held
Vsleep sleep 0 pwl(0 {vdd_logic*(1-awake)} 50n {vdd_logic*(1-awake)} 50.5n 0)
Vsleepb sleep_b 0 pwl(0 {vdd_logic*awake} 50n {vdd_logic*awake} 50.5n {vdd_logic})
Vfast fast 0 {vdd_logic*fast_on}
Vfastb fast_b 0 {vdd_logic*(1-fast_on)}
* X and Y at full scale: 1 kOhm a side about 1.03 V and 0.34 V, as in the benches
Vxd xd 0 0.2
Vxcm xcm 0 1.03
Exp xps xcm xd 0 0.5
Exn xns xcm xd 0 -0.5
Rxp xps xp 1k
Rxn xns xn 1k
Vyd yd 0 0.2
Vycm ycm 0 0.34
Eyp yps ycm yd 0 0.5
Eyn yns ycm yd 0 -0.5
Ryp yps yp 1k
Ryn yns yn 1k
* both headers on SLEEP: the block awake, or waking at once (the trickle and PWR stages are the macro's, not the model's)
xhdr vdd vdda sleep sleep stailgm_header
xref vdda vdd 0 sleep sleep_b fast fast_b nbias pbias bias_leaf
xcas vcas nbias sleep sleep_b vdda vdd 0 stailgm_casbias
xcore xp xn dp dn ta1 ta2 ta3 tb1 tb2 tb3 0 stailgm_eltp
Vmsink tb1 sb1 0
xsteer yp yn ta1 ta2 ta3 sb1 tb2 tb3 nbias pbias vdda 0 0 stailgm_steer
xwires_core xp xn dp dn ta1 ta2 ta3 tb1 tb2 tb3 0 stailgm_wires_core
xwires_bias vdda nbias pbias vcas yp yn outp outn 0 stailgm_wires_bias
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam awake = 1
reset
op
let i_on = i(vmsink)
wrdata bias_on.txt i_on
alterparam awake = 0
foreach flag 1 0
  alterparam fast_on = $flag
  reset
  tran 0.5n 4u
  let wake = v(sleep_b)
  let isink = i(vmsink)
  wrdata bias_wake_{$flag}.txt wake isink
end
.endc
.end
