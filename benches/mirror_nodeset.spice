* Nodesets on each output mirror's follower loop in the macro (xdut), from the supply: at tt, ss cold and ff hot
* the mirror's input (the follower's gate) sits 0.71-0.78 V and the gate line 1.09-1.25 V under VDD.
* In HSPICE mode each DC point is solved from scratch, and without them the loop falls back to gmin stepping.
.nodeset v(xdut.xcell.xc.dp)={vdd-0.75} v(xdut.xcell.gp)={vdd-1.18}
.nodeset v(xdut.xcell.xc.dn)={vdd-0.75} v(xdut.xcell.gn)={vdd-1.18}
