* Reduced column for the start-up bench (design review C10): the sequencer, the wake-line buffers, the bias block
* and each cell's local bias legs (header, stailgm_localbias, the drawn Y side with MT and its replica), without
* the core, mirrors, cascode bias and clamp. Instances and routes as in stailgm_column_cells.
.subckt stailgm_column_bias_legs VDD VDD_LOGIC VSS XQ Y1P Y1N Y2P Y2N Y3P Y3N Y4P Y4N Y5P Y5N Y6P Y6N Y7P Y7N Y8P Y8N
+ EN CLK READY VDDA1 VDDAT1 VDDA2 VDDAT2 VDDA3 VDDAT3 VDDA4 VDDAT4 VDDA5 VDDAT5 VDDA6 VDDAT6 VDDA7 VDDAT7 VDDA8 VDDAT8
* VDD against VDD_LOGIC while EN is high: VDD_OK low holds the sequencer in reset and SLEEP high (R115)
xmon VDD VDD_LOGIC VSS EN VDD_OK_A stailgm_monitor
xbuf_ok VDD_OK_A VSS VSS VDD_LOGIC VDD_LOGIC VDD_OK sky130_fd_sc_hd__buf_2
xseq CLK EN VDD_OK READY SLEEP0 SLEEP_B0 PWR0 PWR_B0 FASTC FASTC_B FAST0 FAST_B0 CLAMP0 CLAMP_B0 VDD_LOGIC VSS stailgm_wake
xbuf_sleep SLEEP0 VSS VSS VDD_LOGIC VDD_LOGIC SLEEP sky130_fd_sc_hd__buf_8
xbuf_sleep_b SLEEP_B0 VSS VSS VDD_LOGIC VDD_LOGIC SLEEP_B sky130_fd_sc_hd__buf_8
xbuf_pwr PWR0 VSS VSS VDD_LOGIC VDD_LOGIC PWR sky130_fd_sc_hd__buf_8
xbuf_pwr_b PWR_B0 VSS VSS VDD_LOGIC VDD_LOGIC PWR_B sky130_fd_sc_hd__buf_8
xbuf_fast FAST0 VSS VSS VDD_LOGIC VDD_LOGIC FAST sky130_fd_sc_hd__buf_8
xbuf_fast_b FAST_B0 VSS VSS VDD_LOGIC VDD_LOGIC FAST_B sky130_fd_sc_hd__buf_8
* the clamp lines' buffers drive only their routes here (no clamp in this deck)
xbuf_clamp CLAMP0 VSS VSS VDD_LOGIC VDD_LOGIC CLAMP sky130_fd_sc_hd__buf_8
xbuf_clamp_b CLAMP_B0 VSS VSS VDD_LOGIC VDD_LOGIC CLAMP_B sky130_fd_sc_hd__buf_8
* the bias block's six wake lines through VDD-level gates that hold it asleep while VDD_LOGIC is absent
xbias_gate VDD VDD_LOGIC VSS SLEEP SLEEP_B FAST FAST_B FASTC FASTC_B BIAS_SLEEP BIAS_SLEEP_B BIAS_FAST BIAS_FAST_B
+ BIAS_FASTC BIAS_FASTC_B stailgm_wake_gate
xbias VDD VSS BIAS_SLEEP BIAS_SLEEP_B BIAS_FAST BIAS_FAST_B IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IBF1 IBF2 IBF3 IBF4 IBF5 IBF6 IBF7 IBF8 IBY1 IBY2 IBY3 IBY4 IBY5 IBY6 IBY7 IBY8 BIAS_FASTC BIAS_FASTC_B stailgm_bias
xleg1 VDD VDD_LOGIC VSS Y1P Y1N IB1 IBF1 IBY1 SLEEP SLEEP_B PWR FAST FAST_B VDDA1 VDDAT1 stailgm_cell_bias_leg
xleg2 VDD VDD_LOGIC VSS Y2P Y2N IB2 IBF2 IBY2 SLEEP SLEEP_B PWR FAST FAST_B VDDA2 VDDAT2 stailgm_cell_bias_leg
xleg3 VDD VDD_LOGIC VSS Y3P Y3N IB3 IBF3 IBY3 SLEEP SLEEP_B PWR FAST FAST_B VDDA3 VDDAT3 stailgm_cell_bias_leg
xleg4 VDD VDD_LOGIC VSS Y4P Y4N IB4 IBF4 IBY4 SLEEP SLEEP_B PWR FAST FAST_B VDDA4 VDDAT4 stailgm_cell_bias_leg
xleg5 VDD VDD_LOGIC VSS Y5P Y5N IB5 IBF5 IBY5 SLEEP SLEEP_B PWR FAST FAST_B VDDA5 VDDAT5 stailgm_cell_bias_leg
xleg6 VDD VDD_LOGIC VSS Y6P Y6N IB6 IBF6 IBY6 SLEEP SLEEP_B PWR FAST FAST_B VDDA6 VDDAT6 stailgm_cell_bias_leg
xleg7 VDD VDD_LOGIC VSS Y7P Y7N IB7 IBF7 IBY7 SLEEP SLEEP_B PWR FAST FAST_B VDDA7 VDDAT7 stailgm_cell_bias_leg
xleg8 VDD VDD_LOGIC VSS Y8P Y8N IB8 IBF8 IBY8 SLEEP SLEEP_B PWR FAST FAST_B VDDA8 VDDAT8 stailgm_cell_bias_leg
* the column's route estimates; the X pins, unused here, on one node
xroutes VSS IB1 IBF1 IBY1 IB2 IBF2 IBY2 IB3 IBF3 IBY3 IB4 IBF4 IBY4 IB5 IBF5 IBY5 IB6 IBF6 IBY6 IB7 IBF7 IBY7 IB8 IBF8 IBY8 SLEEP SLEEP_B FAST FAST_B CLAMP CLAMP_B
+ XQ XQ Y1P Y1N XQ XQ Y2P Y2N XQ XQ Y3P Y3N XQ XQ Y4P Y4N XQ XQ Y5P Y5N XQ XQ Y6P Y6N XQ XQ Y7P Y7N XQ XQ Y8P Y8N stailgm_column_routes
.ends stailgm_column_bias_legs

* One cell's bias legs, as in stailgm_cell: the headers with their drive and VDDA's decoupling, the local bias from IB (slices on IBF
* and IBY while FAST) and
* the Y side as its schematic (steer_replica: the drawn block's extraction is 270 devices a cell and carries no
* start-up path of its own; the macro's start-up rows take it extracted), whose supply pin VDDAT the bench meters from VDDA (MT, the tail, and MPN, its replica). The six
* tails join only the quad's drains and the sinks, so the sinks carry MT's current.
.subckt stailgm_cell_bias_leg VDD VDD_LOGIC VSS YP YN IB IBF IBY SLEEP SLEEP_B PWR FAST FAST_B VDDA VDDAT
xhdrdrv VDD VDD_LOGIC VSS SLEEP PWR TG MG stailgm_header_drive
* the headers' gate routes, as stailgm_cell has them
ctg TG VSS 3f
cmg MG VSS 3f
xhdr VDD VDDA TG MG stailgm_header
* VDDA's 1 pF decoupling, sized in stailgm_cell
xcdd VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xlb VDDA VDD VSS SLEEP SLEEP_B FAST FAST_B IB IBF IBY PBIAS NBIAS stailgm_localbias
xsteer YP YN TA1 TA2 TA3 TB1 TB2 TB3 NBIAS PBIAS VDDAT VSS SLEEP steer_replica
* the cell's route estimates on these nets (stailgm_wires_bias, stailgm_wires_local)
cvdda VDDA VSS 50f
cnbias NBIAS VSS 40f
cpbias PBIAS VSS 30f
cyp YP VSS 15f
cyn YN VSS 15f
cib IB VSS 5f
cibf IBF VSS 5f
csleep SLEEP VSS 15f
csleepb SLEEP_B VSS 8f
cfast FAST VSS 8f
cfastb FAST_B VSS 8f
.ends stailgm_cell_bias_leg
