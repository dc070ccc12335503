* Nodesets on each output mirror's follower loop in the macro (xdut), from the supply: at tt, ss cold and ff hot
* the mirror's input (the follower's gate) sits 0.71-0.78 V and the gate line 1.09-1.25 V under VDD.
* In HSPICE mode each DC point is solved from scratch, and without them the loop falls back to gmin stepping.
.nodeset v(xdut.xcell.xc.dp)={vdd-0.75} v(xdut.xcell.gp)={vdd-1.18}
.nodeset v(xdut.xcell.xc.dn)={vdd-0.75} v(xdut.xcell.gn)={vdd-1.18}
* The bias block's cascoded core (xdut.xbias), on-state levels at tt, ss cold and ff hot: NCORE 0.67-0.72 V,
* MN2C's source 0.15-0.20 V, PCORE 1.06-1.19 V and P2D 0.72-0.85 V under VDD.
.nodeset v(xdut.xbias.ncore)=0.7 v(xdut.xbias.n2d)=0.17
.nodeset v(xdut.xbias.pcore)={vdd-1.15} v(xdut.xbias.p2d)={vdd-0.75}
