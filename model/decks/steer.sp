stailgm model block: Y steering with its bias, loaded by the ELTP core at X = +200 mV, Y swept
* Each pair's tail current (its sink less the quad's current into it) against Y, metered between the core's
* tails and the steering cell; the core's drains into the output mirrors, with their currents (the macro's
* drains at X = +200 mV: the ELTP block's drain level, the mirror's fit range).
.include @DIR@/header.spice
.include @DIR@/cells.spice
.include @ROOT@/model/decks/bias_awake.spice
.include @ROOT@/model/decks/drains.spice
.include @ROOT@/model/decks/drains_nodeset.spice
.include @ROOT@/build/xschem/stailgm_steer.spice
* X at full scale and Y: 1 kOhm a side about 1.03 V and 0.34 V, as in the benches
Vxd xd 0 0.2
Vxcm xcm 0 1.03
Exp xps xcm xd 0 0.5
Exn xns xcm xd 0 -0.5
Rxp xps xp 1k
Rxn xns xn 1k
Vyd yd 0 0
Vycm ycm 0 0.34
Eyp yps ycm yd 0 0.5
Eyn yns ycm yd 0 -0.5
Ryp yps yp 1k
Ryn yns yn 1k
* tail meters: current from the core's tail into the steering cell
Vmta1 ta1 sa1 0
Vmta2 ta2 sa2 0
Vmta3 ta3 sa3 0
Vmtb1 tb1 sb1 0
Vmtb2 tb2 sb2 0
Vmtb3 tb3 sb3 0
xcore xp xn dp dn ta1 ta2 ta3 tb1 tb2 tb3 0 stailgm_eltp
xsteer yp yn sa1 sa2 sa3 sb1 sb2 sb3 nbias pbias vdda 0 0 stailgm_steer
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Y on the model's 17 knots
dc Vyd -0.2 0.2 0.025
let y = v(yp) - v(yn)
let ita1 = i(vmta1)
let ita2 = i(vmta2)
let ita3 = i(vmta3)
let itb1 = i(vmtb1)
let itb2 = i(vmtb2)
let itb3 = i(vmtb3)
let idp = i(vmdp)
let idn = i(vmdn)
wrdata steer.txt y ita1 ita2 ita3 itb1 itb2 itb3 idp idn
.endc
.end
