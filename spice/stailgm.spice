* stailgm top level: four-quadrant ELTP multiplier macro, the shared bias block, the wake sequencer and one cell
* (spice/stailgm_cell.spice). Leaf cells are xschem (build/xschem/*.spice), the sequencer the Yosys cell netlist
* (build/seq/stailgm_wake.spice) on sky130_fd_sc_hd. The bias block's seven unused outputs have their drains on VSS.
.subckt stailgm VDD VDD_LOGIC VSS XP XN YP YN EN CLK OUTP OUTN READY
* VDD against VDD_LOGIC while EN is high: VDD_OK low holds the sequencer in reset and SLEEP high (R115)
xmon VDD VDD_LOGIC VSS EN VDD_OK_A stailgm_monitor
xbuf_ok VDD_OK_A VSS VSS VDD_LOGIC VDD_LOGIC VDD_OK sky130_fd_sc_hd__buf_2
xseq CLK EN VDD_OK READY SLEEP SLEEP_B PWR PWR_B FASTC FASTC_B FAST FAST_B CLAMP CLAMP_B VDD_LOGIC VSS stailgm_wake
* the bias block's six wake lines through VDD-level gates that hold it asleep while VDD_LOGIC is absent
xbias_gate VDD VDD_LOGIC VSS SLEEP SLEEP_B FAST FAST_B FASTC FASTC_B BIAS_SLEEP BIAS_SLEEP_B BIAS_FAST BIAS_FAST_B
+ BIAS_FASTC BIAS_FASTC_B stailgm_wake_gate
* the bias block's fast copy on FASTC; its fast outputs, with the cells' slices, on FAST (both from EN)
xbias VDD VSS BIAS_SLEEP BIAS_SLEEP_B BIAS_FAST BIAS_FAST_B IB VSS VSS VSS VSS VSS VSS VSS IBF VSS VSS VSS VSS VSS VSS VSS IBY VSS VSS VSS VSS VSS VSS VSS BIAS_FASTC BIAS_FASTC_B stailgm_bias
* the macro's one cell is always on
xcell VDD VDD_LOGIC VSS XP XN YP YN IB IBF IBY VDD_LOGIC SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP OUTN
+ stailgm_cell_closed
xwires_top IB IBF IBY SLEEP SLEEP_B FAST FAST_B CLAMP CLAMP_B VSS stailgm_wires_top
.ends stailgm

* The same with the cell's output mirror loops open at its gate lines (GPF/GNF the follower outputs, GPM/GNM the
* mirror gates), so the stability bench can break the loops where stailgm_cell_closed joins them.
.subckt stailgm_core VDD VDD_LOGIC VSS XP XN YP YN EN CLK OUTP OUTN READY GPF GPM GNF GNM
* VDD against VDD_LOGIC while EN is high: VDD_OK low holds the sequencer in reset and SLEEP high (R115)
xmon VDD VDD_LOGIC VSS EN VDD_OK_A stailgm_monitor
xbuf_ok VDD_OK_A VSS VSS VDD_LOGIC VDD_LOGIC VDD_OK sky130_fd_sc_hd__buf_2
xseq CLK EN VDD_OK READY SLEEP SLEEP_B PWR PWR_B FASTC FASTC_B FAST FAST_B CLAMP CLAMP_B VDD_LOGIC VSS stailgm_wake
* the bias block's six wake lines through VDD-level gates that hold it asleep while VDD_LOGIC is absent
xbias_gate VDD VDD_LOGIC VSS SLEEP SLEEP_B FAST FAST_B FASTC FASTC_B BIAS_SLEEP BIAS_SLEEP_B BIAS_FAST BIAS_FAST_B
+ BIAS_FASTC BIAS_FASTC_B stailgm_wake_gate
* the bias block's fast copy on FASTC; its fast outputs, with the cells' slices, on FAST (both from EN)
xbias VDD VSS BIAS_SLEEP BIAS_SLEEP_B BIAS_FAST BIAS_FAST_B IB VSS VSS VSS VSS VSS VSS VSS IBF VSS VSS VSS VSS VSS VSS VSS IBY VSS VSS VSS VSS VSS VSS VSS BIAS_FASTC BIAS_FASTC_B stailgm_bias
xcell VDD VDD_LOGIC VSS XP XN YP YN IB IBF IBY VDD_LOGIC SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP OUTN GPF GPM
+ GNF GNM stailgm_cell
* the followers' isolated p-wells over VDDA, as stailgm_cell_closed has them
xwells GPF GNF xcell.vdda stailgm_wells_follower
xwires_top IB IBF IBY SLEEP SLEEP_B FAST FAST_B CLAMP CLAMP_B VSS stailgm_wires_top
.ends stailgm_core

* stailgm_wires_top: the macro's routes between its blocks, with the sequencer and the bias block at one edge of
* the cell: IB, IBF and IBY about 100 um each, SLEEP about 100 um (the header's branch is in the cell), the others
* about 50 um. Estimates at about 0.1 fF/um, as the cell's.
.subckt stailgm_wires_top IB IBF IBY SLEEP SLEEP_B FAST FAST_B CLAMP CLAMP_B VSS
cib IB VSS 10f
cibf IBF VSS 10f
ciby IBY VSS 10f
csleep SLEEP VSS 10f
csleepb SLEEP_B VSS 5f
cfast FAST VSS 5f
cfastb FAST_B VSS 5f
cclamp CLAMP VSS 5f
cclampb CLAMP_B VSS 5f
.ends stailgm_wires_top
