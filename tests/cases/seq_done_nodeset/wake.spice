* sequencer stand-in: the five event flops, one counter flop and the release flop's D, as the synthesised netlist has them
.subckt stailgm_wake CLK EN VDD_OK READY SLEEP SLEEP_B PWR PWR_B FASTC FASTC_B FAST FAST_B CLAMP CLAMP_B VDD_LOGIC VSS
Xfast_end_flop gated_clk fast_end_d awake VSS VSS VDD_LOGIC VDD_LOGIC fast_end_q sky130_fd_sc_hd__dfrtp_1
Xfastc_end_flop gated_clk fastc_end_d awake VSS VSS VDD_LOGIC VDD_LOGIC fastc_end_q sky130_fd_sc_hd__dfrtp_1
Xg_count_0_flop gated_clk count_d_0 awake VSS VSS VDD_LOGIC VDD_LOGIC count_0 sky130_fd_sc_hd__dfrtp_1
Xpwr_flop gated_clk pwr_d awake VSS VSS VDD_LOGIC VDD_LOGIC pwr_q sky130_fd_sc_hd__dfrtp_1
Xready_flop gated_clk ready_d awake VSS VSS VDD_LOGIC VDD_LOGIC ready_q sky130_fd_sc_hd__dfrtp_1
Xrelease_flop gated_clk release_d awake VSS VSS VDD_LOGIC VDD_LOGIC release_q sky130_fd_sc_hd__dfrtp_1
X_10_ count_0 count_1 count_3 release_q VSS VSS VDD_LOGIC VDD_LOGIC release_d sky130_fd_sc_hd__a31o_1
.ends stailgm_wake
