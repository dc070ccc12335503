* stailgm column: eight stailgm cells on one bias block and one wake sequencer. stailgm_column_cells has each
* cell's outputs on its own ports (the taps); stailgm_column joins them on the two buses, as estimated wire.
.subckt stailgm_column_cells VDD VDD_LOGIC VSS X1P X1N Y1P Y1N X2P X2N Y2P Y2N X3P X3N Y3P Y3N X4P X4N Y4P Y4N X5P X5N Y5P Y5N X6P X6N Y6P Y6N X7P X7N Y7P Y7N X8P X8N Y8P Y8N
+ ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 EN CLK OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 OUTP4 OUTN4 OUTP5 OUTN5 OUTP6 OUTN6 OUTP7 OUTN7 OUTP8 OUTN8 READY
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
xcell1 VDD VDD_LOGIC VSS X1P X1N Y1P Y1N IB1 IBF1 IBY1 ON1 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP1 OUTN1 stailgm_cell_closed
xcell2 VDD VDD_LOGIC VSS X2P X2N Y2P Y2N IB2 IBF2 IBY2 ON2 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP2 OUTN2 stailgm_cell_closed
xcell3 VDD VDD_LOGIC VSS X3P X3N Y3P Y3N IB3 IBF3 IBY3 ON3 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP3 OUTN3 stailgm_cell_closed
xcell4 VDD VDD_LOGIC VSS X4P X4N Y4P Y4N IB4 IBF4 IBY4 ON4 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP4 OUTN4 stailgm_cell_closed
xcell5 VDD VDD_LOGIC VSS X5P X5N Y5P Y5N IB5 IBF5 IBY5 ON5 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP5 OUTN5 stailgm_cell_closed
xcell6 VDD VDD_LOGIC VSS X6P X6N Y6P Y6N IB6 IBF6 IBY6 ON6 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP6 OUTN6 stailgm_cell_closed
xcell7 VDD VDD_LOGIC VSS X7P X7N Y7P Y7N IB7 IBF7 IBY7 ON7 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP7 OUTN7 stailgm_cell_closed
xcell8 VDD VDD_LOGIC VSS X8P X8N Y8P Y8N IB8 IBF8 IBY8 ON8 SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP8 OUTN8 stailgm_cell_closed
xroutes VSS IB1 IBF1 IBY1 IB2 IBF2 IBY2 IB3 IBF3 IBY3 IB4 IBF4 IBY4 IB5 IBF5 IBY5 IB6 IBF6 IBY6 IB7 IBF7 IBY7 IB8 IBF8 IBY8 SLEEP SLEEP_B FAST FAST_B CLAMP CLAMP_B X1P X1N Y1P Y1N X2P X2N Y2P Y2N X3P X3N Y3P Y3N X4P X4N Y4P Y4N X5P X5N Y5P Y5N X6P X6N Y6P Y6N X7P X7N Y7P Y7N X8P X8N Y8P Y8N stailgm_column_routes
.ends stailgm_column_cells

* The column with its two output buses: the taps joined along the cells, the diodes (the tile's) at cell 1's end.
.subckt stailgm_column VDD VDD_LOGIC VSS X1P X1N Y1P Y1N X2P X2N Y2P Y2N X3P X3N Y3P Y3N X4P X4N Y4P Y4N X5P X5N Y5P Y5N X6P X6N Y6P Y6N X7P X7N Y7P Y7N X8P X8N Y8P Y8N
+ ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 EN CLK OUTP OUTN READY
xcells VDD VDD_LOGIC VSS X1P X1N Y1P Y1N X2P X2N Y2P Y2N X3P X3N Y3P Y3N X4P X4N Y4P Y4N X5P X5N Y5P Y5N X6P X6N Y6P Y6N X7P X7N Y7P Y7N X8P X8N Y8P Y8N
+ ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 EN CLK OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 OUTP4 OUTN4 OUTP5 OUTN5 OUTP6 OUTN6 OUTP7 OUTN7 OUTP8 OUTN8 READY stailgm_column_cells
xbus OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 OUTP4 OUTN4 OUTP5 OUTN5 OUTP6 OUTN6 OUTP7 OUTN7 OUTP8 OUTN8 OUTP OUTN VSS stailgm_column_bus
.ends stailgm_column

* stailgm_column_bus: each bus a metal-3 route 4 um wide up the column's right edge, the cells stacked at the drawn
* cell's 204 um height and flipped in turn (like straps meet), so the taps (OUTP, OUTN at 74 um up an unflipped cell,
* 130 um up a flipped one) sit 74 um from the diodes, then 260 and 148 um apart in turn (1558 um in all). About
* 0.03 Ohm/um with the vias (280 uA at the far end drops under 10 mV) and 0.2 fF/um to VSS; the two buses side by
* side, 0.05 fF/um between them. Estimates from the drawn outline and pins (layout/stailgm_cell.tcl), not drawn.
.subckt stailgm_column_bus OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 OUTP4 OUTN4 OUTP5 OUTN5 OUTP6 OUTN6 OUTP7 OUTN7 OUTP8 OUTN8 OUTP OUTN VSS
rbusp1 OUTP OUTP1 2.22
cbusp1 OUTP1 VSS 14.8f
rbusp2 OUTP1 OUTP2 7.8
cbusp2 OUTP2 VSS 52f
rbusp3 OUTP2 OUTP3 4.44
cbusp3 OUTP3 VSS 29.6f
rbusp4 OUTP3 OUTP4 7.8
cbusp4 OUTP4 VSS 52f
rbusp5 OUTP4 OUTP5 4.44
cbusp5 OUTP5 VSS 29.6f
rbusp6 OUTP5 OUTP6 7.8
cbusp6 OUTP6 VSS 52f
rbusp7 OUTP6 OUTP7 4.44
cbusp7 OUTP7 VSS 29.6f
rbusp8 OUTP7 OUTP8 7.8
cbusp8 OUTP8 VSS 52f
rbusn1 OUTN OUTN1 2.22
cbusn1 OUTN1 VSS 14.8f
rbusn2 OUTN1 OUTN2 7.8
cbusn2 OUTN2 VSS 52f
rbusn3 OUTN2 OUTN3 4.44
cbusn3 OUTN3 VSS 29.6f
rbusn4 OUTN3 OUTN4 7.8
cbusn4 OUTN4 VSS 52f
rbusn5 OUTN4 OUTN5 4.44
cbusn5 OUTN5 VSS 29.6f
rbusn6 OUTN5 OUTN6 7.8
cbusn6 OUTN6 VSS 52f
rbusn7 OUTN6 OUTN7 4.44
cbusn7 OUTN7 VSS 29.6f
rbusn8 OUTN7 OUTN8 7.8
cbusn8 OUTN8 VSS 52f
cbusx1 OUTP1 OUTN1 3.7f
cbusx2 OUTP2 OUTN2 13f
cbusx3 OUTP3 OUTN3 7.4f
cbusx4 OUTP4 OUTN4 13f
cbusx5 OUTP5 OUTN5 7.4f
cbusx6 OUTP6 OUTN6 13f
cbusx7 OUTP7 OUTN7 7.4f
cbusx8 OUTP8 OUTN8 13f
.ends stailgm_column_bus

* stailgm_column_routes: estimated loads of the column's routes, at about 0.1 fF/um, the bias block and the
* sequencer at cell 1's end, the cells stacked at the drawn cell's 204 um and flipped in turn. IB_i, IBF_i and IBY_i
* enter each cell at its right edge, 185 um up an unflipped cell and 19 um up a flipped one: 185, 223, 593, 631, 1001,
* 1039, 1409 and 1447 um from the bias block. The six wake lines run the column, 1632 um: 163 fF each. Each cell's X
* and Y pins come in beside its neighbour's: about 100 um of parallel route at 0.05 fF/um, 5 fF from a cell's XN to
* the next cell's XP and its YN to the next YP (the cross-talk row's coupling).
.subckt stailgm_column_routes VSS IB1 IBF1 IBY1 IB2 IBF2 IBY2 IB3 IBF3 IBY3 IB4 IBF4 IBY4 IB5 IBF5 IBY5 IB6 IBF6 IBY6 IB7 IBF7 IBY7 IB8 IBF8 IBY8 SLEEP SLEEP_B FAST FAST_B CLAMP CLAMP_B
+ X1P X1N Y1P Y1N X2P X2N Y2P Y2N X3P X3N Y3P Y3N X4P X4N Y4P Y4N X5P X5N Y5P Y5N X6P X6N Y6P Y6N X7P X7N Y7P Y7N X8P X8N Y8P Y8N
cib1 IB1 VSS 18.5f
cibf1 IBF1 VSS 18.5f
ciby1 IBY1 VSS 18.5f
cib2 IB2 VSS 22.3f
cibf2 IBF2 VSS 22.3f
ciby2 IBY2 VSS 22.3f
cib3 IB3 VSS 59.3f
cibf3 IBF3 VSS 59.3f
ciby3 IBY3 VSS 59.3f
cib4 IB4 VSS 63.1f
cibf4 IBF4 VSS 63.1f
ciby4 IBY4 VSS 63.1f
cib5 IB5 VSS 100f
cibf5 IBF5 VSS 100f
ciby5 IBY5 VSS 100f
cib6 IB6 VSS 104f
cibf6 IBF6 VSS 104f
ciby6 IBY6 VSS 104f
cib7 IB7 VSS 141f
cibf7 IBF7 VSS 141f
ciby7 IBY7 VSS 141f
cib8 IB8 VSS 145f
cibf8 IBF8 VSS 145f
ciby8 IBY8 VSS 145f
csleep SLEEP VSS 163f
csleep_b SLEEP_B VSS 163f
cfast FAST VSS 163f
cfast_b FAST_B VSS 163f
cclamp CLAMP VSS 163f
cclamp_b CLAMP_B VSS 163f
cxx1 X1N X2P 5f
cyy1 Y1N Y2P 5f
cxx2 X2N X3P 5f
cyy2 Y2N Y3P 5f
cxx3 X3N X4P 5f
cyy3 Y3N Y4P 5f
cxx4 X4N X5P 5f
cyy4 Y4N Y5P 5f
cxx5 X5N X6P 5f
cyy5 Y5N Y6P 5f
cxx6 X6N X7P 5f
cyy6 Y6N Y7P 5f
cxx7 X7N X8P 5f
cyy7 Y7N Y8P 5f
.ends stailgm_column_routes
