* sequencer stand-in whose READY flop takes its D from neither the release flop nor a flop on it
.subckt stailgm_wake CLK EN READY SLEEP SLEEP_B FAST FAST_B CLAMP CLAMP_B VDD_LOGIC VSS
X_10_ count_0 count_1 count_3 release_q VSS VSS VDD_LOGIC VDD_LOGIC release_d sky130_fd_sc_hd__a31o_1
Xg_count_0_flop gated_clk count_d_0 EN VSS VSS VDD_LOGIC VDD_LOGIC count_0 sky130_fd_sc_hd__dfrtp_1
Xg_ready_lag_flop gated_clk release_q EN VSS VSS VDD_LOGIC VDD_LOGIC ready_d1 sky130_fd_sc_hd__dfrtp_1
Xready_flop gated_clk count_3 EN VSS VSS VDD_LOGIC VDD_LOGIC ready_q sky130_fd_sc_hd__dfrtp_1
Xrelease_flop gated_clk release_d EN VSS VSS VDD_LOGIC VDD_LOGIC release_q sky130_fd_sc_hd__dfrtp_1
.ends stailgm_wake
