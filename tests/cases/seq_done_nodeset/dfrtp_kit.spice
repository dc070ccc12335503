* dfrtp_1 stand-in with the kit schematic's node names (a_N_M#), beside another cell as in the kit's file
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
R0 A Y 1k
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
R0 a_27_47# VGND 1k
R1 a_193_47# VGND 1k
R2 a_448_47# VGND 1k
R3 a_543_47# VGND 1k
R4 a_761_289# VGND 1k
R5 a_639_47# VGND 1k
R6 a_805_47# VGND 1k
R7 a_1108_47# VGND 1k
R8 a_1283_21# VGND 1k
R9 a_1270_413# VGND 1k
R10 a_1462_47# VGND 1k
R11 a_651_413# VGND 1k
R12 a_1217_47# VGND 1k
.ends
