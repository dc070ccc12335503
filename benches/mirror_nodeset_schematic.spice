* Nodesets of benches/mirror_nodeset.spice by the schematic's hierarchy, for the command decks that build the cell
* from its schematic blocks (the model's macro reference model/decks/macro_fs.sp, stailgm_meas.ratio); the macro's
* decks take the drawn cell extracted flat and benches/mirror_nodeset.spice.
* Nodesets on each output mirror's follower loop in the macro (xdut), from the supply: at tt, ss cold and ff hot
* the mirror's input (the follower's gate) sits 0.71-0.78 V and the gate line 1.09-1.25 V under VDD.
* In HSPICE mode each DC point is solved from scratch, and without them the loop falls back to gmin stepping.
.nodeset v(xdut.xcell.xc.dp)={vdd-0.75} v(xdut.xcell.gp)={vdd-1.18}
.nodeset v(xdut.xcell.xc.dn)={vdd-0.75} v(xdut.xcell.gn)={vdd-1.18}
* The asleep state's nodes that float awake (design notes, CI run time): the
* mirror gate limiters' switch nodes; without them Newton missed on one mismatch sample in HSPICE mode and gmin
* stepping left the sequencer out of its done state (feedthrough at tt, CI run of bba1361)
.nodeset v(xdut.xcell.xc.xsleep.glp)={vdd} v(xdut.xcell.xc.xsleep.gln)={vdd}
* The quad's and the replica's sources and VDDA at their awake levels (plane at the five corners: QS and QSR
* 1.01-1.22 V): with QS and QSR now reset asleep and VDDA's holder gone, Newton from 0 V missed on one sf cold plane
* sample and one yfeedthrough sample and fell to gmin stepping, which left the sequencer out of its done state (CI
* run of ac122a2). PBIAS, NBIAS and VCAS nodesets as well made another yfeedthrough sample miss; these three alone
* let all three reach the done state.
.nodeset v(xdut.xcell.xc.xsteer.qs)=1.2 v(xdut.xcell.xc.xsteer.qsr)=1.2 v(xdut.xcell.xc.vdda)={vdd-0.01}
