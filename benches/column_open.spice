* The column of spice/stailgm_column.spice (stailgm_column_cells) for the stability bench, with cells 1 and 8 as
* stailgm_cell and their mirror loop ports (follower outputs GPF/GNF, mirror gates GPM/GNM) brought out, as
* stailgm_core brings out the macro's. A copy: keep it in step with stailgm_column_cells.
.subckt stailgm_column_open VDD VDD_LOGIC VSS X1P X1N Y1P Y1N X2P X2N Y2P Y2N X3P X3N Y3P Y3N X4P X4N Y4P Y4N X5P X5N Y5P Y5N X6P X6N Y6P Y6N X7P X7N Y7P Y7N X8P X8N Y8P Y8N
+ ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 EN CLK OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 OUTP4 OUTN4 OUTP5 OUTN5 OUTP6 OUTN6 OUTP7 OUTN7 OUTP8 OUTN8 READY GPF1 GPM1 GNF1 GNM1 GPF8 GPM8 GNF8 GNM8
* VDD against VDD_LOGIC while EN is high: VDD_OK low holds the sequencer in reset and SLEEP high (R115)
xmon VDD VDD_LOGIC VSS EN VDD_OK_A stailgm_monitor
xbuf_ok VDD_OK_A VSS VSS VDD_LOGIC VDD_LOGIC VDD_OK sky130_fd_sc_hd__buf_2
xseq CLK EN VDD_OK READY SLEEP0 SLEEP_B0 PWR0 PWR_B0 FASTC FASTC_B FAST0 FAST_B0 CLAMP0 CLAMP_B0 VDD_LOGIC VSS stailgm_wake
* kit buffers carry the wake lines from the sequencer to the eight cells (their routes, 160 fF, and the cells' gates)
xbuf_sleep SLEEP0 VSS VSS VDD_LOGIC VDD_LOGIC SLEEP sky130_fd_sc_hd__buf_8
xbuf_sleep_b SLEEP_B0 VSS VSS VDD_LOGIC VDD_LOGIC SLEEP_B sky130_fd_sc_hd__buf_8
xbuf_pwr PWR0 VSS VSS VDD_LOGIC VDD_LOGIC PWR sky130_fd_sc_hd__buf_8
xbuf_pwr_b PWR_B0 VSS VSS VDD_LOGIC VDD_LOGIC PWR_B sky130_fd_sc_hd__buf_8
xbuf_fast FAST0 VSS VSS VDD_LOGIC VDD_LOGIC FAST sky130_fd_sc_hd__buf_8
xbuf_fast_b FAST_B0 VSS VSS VDD_LOGIC VDD_LOGIC FAST_B sky130_fd_sc_hd__buf_8
xbuf_clamp CLAMP0 VSS VSS VDD_LOGIC VDD_LOGIC CLAMP sky130_fd_sc_hd__buf_8
xbuf_clamp_b CLAMP_B0 VSS VSS VDD_LOGIC VDD_LOGIC CLAMP_B sky130_fd_sc_hd__buf_8
* the bias block's six wake lines through VDD-level gates that hold it asleep while VDD_LOGIC is absent
xbias_gate VDD VDD_LOGIC VSS SLEEP SLEEP_B FAST FAST_B FASTC FASTC_B BIAS_SLEEP BIAS_SLEEP_B BIAS_FAST BIAS_FAST_B
+ BIAS_FASTC BIAS_FASTC_B stailgm_wake_gate
* the bias block's fast copy on FASTC (the bias block sits beside the sequencer: no buffer); its fast outputs, with
* the cells' slices, on the buffered FAST (both from EN)
xbias VDD VSS BIAS_SLEEP BIAS_SLEEP_B BIAS_FAST BIAS_FAST_B IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IBF1 IBF2 IBF3 IBF4 IBF5 IBF6 IBF7 IBF8 IBY1 IBY2 IBY3 IBY4 IBY5 IBY6 IBY7 IBY8 BIAS_FASTC BIAS_FASTC_B stailgm_bias
* cell 1 open: stailgm_cell with its mirror loop ports on the subckt's ports
xcell1 VDD VDD_LOGIC VSS X1P X1N Y1P Y1N IB1 IBF1 IBY1 ON1 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP1 OUTN1 GPF1 GPM1 GNF1 GNM1 stailgm_cell
* its followers' isolated p-wells over VDDA, as stailgm_cell_closed has them
xcell1_wells GPF1 GNF1 xcell1.vdda stailgm_wells_follower
xcell2 VDD VDD_LOGIC VSS X2P X2N Y2P Y2N IB2 IBF2 IBY2 ON2 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP2 OUTN2 stailgm_cell_closed
xcell3 VDD VDD_LOGIC VSS X3P X3N Y3P Y3N IB3 IBF3 IBY3 ON3 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP3 OUTN3 stailgm_cell_closed
xcell4 VDD VDD_LOGIC VSS X4P X4N Y4P Y4N IB4 IBF4 IBY4 ON4 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP4 OUTN4 stailgm_cell_closed
xcell5 VDD VDD_LOGIC VSS X5P X5N Y5P Y5N IB5 IBF5 IBY5 ON5 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP5 OUTN5 stailgm_cell_closed
xcell6 VDD VDD_LOGIC VSS X6P X6N Y6P Y6N IB6 IBF6 IBY6 ON6 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP6 OUTN6 stailgm_cell_closed
xcell7 VDD VDD_LOGIC VSS X7P X7N Y7P Y7N IB7 IBF7 IBY7 ON7 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP7 OUTN7 stailgm_cell_closed
* cell 8 open: stailgm_cell with its mirror loop ports on the subckt's ports
xcell8 VDD VDD_LOGIC VSS X8P X8N Y8P Y8N IB8 IBF8 IBY8 ON8 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP8 OUTN8 GPF8 GPM8 GNF8 GNM8 stailgm_cell
* its followers' isolated p-wells over VDDA, as stailgm_cell_closed has them
xcell8_wells GPF8 GNF8 xcell8.vdda stailgm_wells_follower
xroutes VSS IB1 IBF1 IBY1 IB2 IBF2 IBY2 IB3 IBF3 IBY3 IB4 IBF4 IBY4 IB5 IBF5 IBY5 IB6 IBF6 IBY6 IB7 IBF7 IBY7 IB8 IBF8 IBY8 SLEEP SLEEP_B FAST FAST_B CLAMP CLAMP_B X1P X1N Y1P Y1N X2P X2N Y2P Y2N X3P X3N Y3P Y3N X4P X4N Y4P Y4N X5P X5N Y5P Y5N X6P X6N Y6P Y6N X7P X7N Y7P Y7N X8P X8N Y8P Y8N stailgm_column_routes
.ends stailgm_column_open
