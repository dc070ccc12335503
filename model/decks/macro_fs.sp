stailgm model reference: the transistor macro at X = Y = +200 mV, out = I(OUTP) - I(OUTN)
* The sequencer's kit cells are the kit's SPICE here (a DC point with the sequencer done).
.include @DIR@/header.spice
.include @DIR@/cells.spice
.include @ROOT@/build/xschem/stailgm_header.spice
.include @ROOT@/build/xschem/stailgm_bias.spice
.include @ROOT@/build/xschem/stailgm_localbias.spice
.include @ROOT@/benches/bias_leaf.spice
.include @ROOT@/build/xschem/stailgm_casbias.spice
.include @ROOT@/build/xschem/stailgm_steer.spice
.include @ROOT@/build/xschem/stailgm_mirror.spice
.include @ROOT@/build/xschem/stailgm_clamp.spice
.include @ROOT@/build/xschem/stailgm_sleep.spice
.include @ROOT@/build/xschem/stailgm_monitor.spice
.include @KIT_CELLS@
.include @ROOT@/benches/fixture.spice
.include @ROOT@/build/seq/seq_done.spice
.include @ROOT@/benches/mirror_nodeset_schematic.spice
.include @ROOT@/spice/stailgm.spice
.include @ROOT@/spice/stailgm_cell.spice
.include @ROOT@/build/seq/stailgm_wake.spice
Vxd xd 0 0.2
Vyd yd 0 0.2
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
let fs_tran = i(vmp) - i(vmn)
wrdata macro_fs.txt fs_tran
.endc
.end
