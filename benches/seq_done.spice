* The wake sequencer's done state for DC and AC decks: synchroniser and READY flops set, gated clock held
* high. Nodesets (an initial guess of 1.6 V, under every corner's vdd_logic) on the flops' outputs; each
* deck checks READY after its operating point and voids the run if the guess did not hold.
.nodeset v(xdut.xcore.xseq.sync_0)=1.6 v(xdut.xcore.xseq.sync_1)=1.6 v(xdut.xcore.xseq.ready_q)=1.6 v(xdut.xcore.xseq.gated_clk)=1.6
