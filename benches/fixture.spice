* Bench fixture shared by the macro's decks: supplies, X and Y drivers, the summing column's load.
* The deck sets the differential X and Y with sources Vxd (node xd) and Vyd (node yd), and EN and CLK.
* Supplies: VDD through 0.5 Ohm of grid, VDD_LOGIC its own pin at the corner's vdd_logic; the column's mirror
* outputs have a supply of their own (Vcol), so i(vsup) and i(vlogic) are the macro's pins alone. All start at
* supply_from times their level and ramp to it in supply_ramp (the start-up deck ramps them from 0).
.param supply_from=1 supply_ramp=1n
Vsup vsup 0 pwl(0 {vdd*supply_from} {supply_ramp} {vdd})
Rsup vsup vdd 0.5
Vlogic vlogic 0 pwl(0 {vdd_logic*supply_from} {supply_ramp} {vdd_logic})
Rlogic vlogic vddl 0.5
Vcol vcol 0 pwl(0 {vdd*supply_from} {supply_ramp} {vdd})
* X: each side from a 1 kOhm driver about the X common mode; Y: 1 kOhm drivers about the Y common mode.
.param x_cm=1.03 y_cm=0.34
Vxcm xcm 0 {x_cm}
Exp xps xcm xd 0 0.5
Exn xns xcm xd 0 -0.5
Rxp xps xp 1k
Rxn xns xn 1k
Vycm ycm 0 {y_cm}
Eyp yps ycm yd 0 0.5
Eyn yns ycm yd 0 -0.5
Ryp yps yp 1k
Ryn yns yn 1k
* Summing column: each output into an NMOS diode sized for the 8-cell column (320 uA), whose gate also
* drives the column's mirror output; the 0 V sources are the meters of the output currents.
Vmp outp colp 0
Vmn outn coln 0
Xcolp colp colp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xcolpo vcol colp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xcoln coln coln 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xcolno vcol coln 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* Ccolp/Ccoln: wire and the column's other taps, the diodes and this macro being in their own transistors and
* wires: 150 um of line at 0.1 fF/um (15 fF) and one more macro's output (14.5 fF of drain and clamp junctions
* and overlaps, tt, 0.65 V, and its 20 fF route). A full 8-cell column would be about 350 fF.
Ccolp colp 0 50f
Ccoln coln 0 50f
* READY into the tile's logic: route and gate input, estimated
Cready ready 0 20f
