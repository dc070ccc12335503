* Nodesets on each cell's output mirror follower loops in the column (xdut = stailgm_column_cells), from the
* supply as benches/mirror_nodeset.spice has them for the macro.
.nodeset v(xdut.xcell1.xc.dp)={vdd-0.75} v(xdut.xcell1.gp)={vdd-1.18}
.nodeset v(xdut.xcell1.xc.dn)={vdd-0.75} v(xdut.xcell1.gn)={vdd-1.18}
.nodeset v(xdut.xcell2.xc.dp)={vdd-0.75} v(xdut.xcell2.gp)={vdd-1.18}
.nodeset v(xdut.xcell2.xc.dn)={vdd-0.75} v(xdut.xcell2.gn)={vdd-1.18}
.nodeset v(xdut.xcell3.xc.dp)={vdd-0.75} v(xdut.xcell3.gp)={vdd-1.18}
.nodeset v(xdut.xcell3.xc.dn)={vdd-0.75} v(xdut.xcell3.gn)={vdd-1.18}
.nodeset v(xdut.xcell4.xc.dp)={vdd-0.75} v(xdut.xcell4.gp)={vdd-1.18}
.nodeset v(xdut.xcell4.xc.dn)={vdd-0.75} v(xdut.xcell4.gn)={vdd-1.18}
.nodeset v(xdut.xcell5.xc.dp)={vdd-0.75} v(xdut.xcell5.gp)={vdd-1.18}
.nodeset v(xdut.xcell5.xc.dn)={vdd-0.75} v(xdut.xcell5.gn)={vdd-1.18}
.nodeset v(xdut.xcell6.xc.dp)={vdd-0.75} v(xdut.xcell6.gp)={vdd-1.18}
.nodeset v(xdut.xcell6.xc.dn)={vdd-0.75} v(xdut.xcell6.gn)={vdd-1.18}
.nodeset v(xdut.xcell7.xc.dp)={vdd-0.75} v(xdut.xcell7.gp)={vdd-1.18}
.nodeset v(xdut.xcell7.xc.dn)={vdd-0.75} v(xdut.xcell7.gn)={vdd-1.18}
.nodeset v(xdut.xcell8.xc.dp)={vdd-0.75} v(xdut.xcell8.gp)={vdd-1.18}
.nodeset v(xdut.xcell8.xc.dn)={vdd-0.75} v(xdut.xcell8.gn)={vdd-1.18}
* The bias block's cascoded core (xdut.xbias), on-state levels at tt, ss cold and ff hot: NCORE 0.67-0.72 V,
* MN2C's source 0.15-0.20 V, PCORE 1.06-1.19 V and P2D 0.72-0.85 V under VDD.
.nodeset v(xdut.xbias.ncore)=0.7 v(xdut.xbias.n2d)=0.17
.nodeset v(xdut.xbias.pcore)={vdd-1.15} v(xdut.xbias.p2d)={vdd-0.75}
