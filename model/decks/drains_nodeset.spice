* stailgm model blocks: nodesets on the two output mirrors' follower loops (drains.spice), from the supply, as in
* benches/mirror_nodeset.spice: in HSPICE mode each sweep point is solved from scratch, and without them the loop
* falls back to gmin stepping.
.nodeset v(dpm)={vdd-0.75} v(gp)={vdd-1.18}
.nodeset v(dnm)={vdd-0.75} v(gn)={vdd-1.18}
