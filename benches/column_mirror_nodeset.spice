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
* The asleep state's nodes that float awake, as benches/mirror_nodeset.spice has them for the macro
.nodeset v(xdut.xcell1.xc.xsleep_glp)={vdd} v(xdut.xcell1.xc.xsleep_gln)={vdd}
.nodeset v(xdut.xcell2.xc.xsleep_glp)={vdd} v(xdut.xcell2.xc.xsleep_gln)={vdd}
.nodeset v(xdut.xcell3.xc.xsleep_glp)={vdd} v(xdut.xcell3.xc.xsleep_gln)={vdd}
.nodeset v(xdut.xcell4.xc.xsleep_glp)={vdd} v(xdut.xcell4.xc.xsleep_gln)={vdd}
.nodeset v(xdut.xcell5.xc.xsleep_glp)={vdd} v(xdut.xcell5.xc.xsleep_gln)={vdd}
.nodeset v(xdut.xcell6.xc.xsleep_glp)={vdd} v(xdut.xcell6.xc.xsleep_gln)={vdd}
.nodeset v(xdut.xcell7.xc.xsleep_glp)={vdd} v(xdut.xcell7.xc.xsleep_gln)={vdd}
.nodeset v(xdut.xcell8.xc.xsleep_glp)={vdd} v(xdut.xcell8.xc.xsleep_gln)={vdd}
