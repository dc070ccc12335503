* Nodesets on the cell's own nets only (the follower loops and VDDA), for a deck that runs on the schematic cell in
* the macro's configuration and on the drawn cell's flat extraction in the Y side's: a .nodeset through an instance
* that the extraction flattened (xsteer.qs, xsleep.glp) stops ngspice 45 with a syntax error.
.nodeset v(xdut.xcell.xc.dp)={vdd-0.75}
.nodeset v(xdut.xcell.gp)={vdd-1.18}
.nodeset v(xdut.xcell.xc.dn)={vdd-0.75}
.nodeset v(xdut.xcell.gn)={vdd-1.18}
.nodeset v(xdut.xcell.xc.vdda)={vdd-0.01}
