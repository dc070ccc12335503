* The bias block and one cell's local bias as one leaf, with the old reference's ports (NBIAS, PBIAS), for the block
* decks that build a cell from its blocks (core, core_weak_tail, steer, the model's decks); the unused outputs' drains on VSS.
.subckt bias_leaf VDDA VDD VSS SLEEP SLEEP_B FAST FAST_B NBIAS PBIAS
xbias VDD VSS SLEEP SLEEP_B FAST FAST_B IB VSS VSS VSS VSS VSS VSS VSS IBF VSS VSS VSS VSS VSS VSS VSS IBY VSS VSS VSS VSS VSS VSS VSS FAST FAST_B stailgm_bias
xlb VDDA VDD VSS SLEEP SLEEP_B FAST FAST_B IB IBF IBY PBIAS NBIAS stailgm_localbias
cib IB VSS 20f
cibf IBF VSS 20f
ciby IBY VSS 20f
.ends bias_leaf
