* Nodesets of benches/mirror_nodeset.spice for a configuration that takes the drawn cell extracted: the extraction is
* flat, so the inner blocks' nets take the names signoff gives them (xsteer/qs becomes xsteer_qs), and a .nodeset
* through an instance that no longer exists stops ngspice 45. Levels and reasons as there.
.nodeset v(xdut.xcell.xc.dp)={vdd-0.75} v(xdut.xcell.gp)={vdd-1.18}
.nodeset v(xdut.xcell.xc.dn)={vdd-0.75} v(xdut.xcell.gn)={vdd-1.18}
.nodeset v(xdut.xcell.xc.xsleep_glp)={vdd} v(xdut.xcell.xc.xsleep_gln)={vdd}
.nodeset v(xdut.xcell.xc.xsteer_qs)=1.12 v(xdut.xcell.xc.xsteer_qsr)=1.12 v(xdut.xcell.xc.vdda)={vdd-0.01}
