* stailgm model blocks: supply, header and reference awake, with the sequencer's outputs at their done-state
* levels (header on, fast path off), and the cascode bias for the output mirrors. NBIAS comes from the Y side's own
* replica leg: a Y side at Y = 0 (xnbias) whose tails sit at the core's tail level; the deck includes
* build/xschem/stailgm_steer.spice.
.include @ROOT@/build/xschem/stailgm_header.spice
.include @ROOT@/build/xschem/stailgm_bias.spice
.include @ROOT@/build/xschem/stailgm_localbias.spice
.include @ROOT@/benches/bias_leaf.spice
.include @ROOT@/build/xschem/stailgm_casbias.spice
Vsup vdd 0 {vdd}
Vlogic vlogic 0 {vdd_logic}
Vsleep sleep 0 0
Vfast fast 0 0
* both headers on SLEEP: the block awake, or waking at once (the trickle and PWR stages are the macro's, not the model's)
xhdr vdd vdda sleep sleep stailgm_header
xref vdda vdd 0 sleep vlogic fast vlogic nbias pbias bias_leaf
xcas vcas nbias sleep vlogic vdda vdd 0 stailgm_casbias
Vnbias_ycm nbias_ycm 0 0.34
Vnbias_tail nbias_tail 0 0.43
xnbias nbias_ycm nbias_ycm nbias_tail nbias_tail nbias_tail nbias_tail nbias_tail nbias_tail nbias pbias vdda 0 0
+ stailgm_steer
