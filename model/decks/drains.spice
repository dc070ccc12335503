* stailgm model blocks: the ELTP core's drains into the two output mirrors, their next stage, through 0 V
* meters, and the mirrors into the summing column's diodes.
.include @ROOT@/build/xschem/stailgm_mirror.spice
Vmdp dpm dp 0
Vmdn dnm dn 0
xmirp dpm outp gp gp vcas nbias vdda vdd 0 stailgm_mirror
xmirn dnm outn gn gn vcas nbias vdda vdd 0 stailgm_mirror
Xcolp outp outp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xcoln outn outn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
