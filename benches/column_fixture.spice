* Bench fixture of the column's decks: supplies, eight X and Y drivers, the tile's NMOS diodes at the buses.
* Each deck sets cell i's differential X and Y with sources Vx{i}d (node x{i}d) and Vy{i}d (node y{i}d), and EN
* and CLK. The deck instantiates stailgm_column_cells as xdut, with each tap through a 0 V meter of its own
* (vtp{i}, vtn{i}: the bench's, not the product's) onto the buses (stailgm_column_bus), which end in the diodes'
* meters vmp, vmn. Supplies as the macro's fixture: VDD through 0.2 Ohm of grid (eight cells), VDD_LOGIC apart,
* the diodes' mirror outputs on Vcol, so i(vsup) and i(vlogic) are the column's pins alone.
* An operating point that Newton misses goes to ngspice's transient op, not to gmin or source stepping: at ss cold
* dynamic gmin stepping (every node shunted with up to 1 mS) flipped the sequencer's latches out of their done state,
* which the transient op keeps (design notes, the column's operating points).
.option gminsteps=0 srcsteps=0
.param supply_from=1 supply_ramp=1n
Vsup vsup 0 pwl(0 {vdd*supply_from} {supply_ramp} {vdd})
Rsup vsup vdd 0.2
Vlogic vlogic 0 pwl(0 {vdd_logic*supply_from} {supply_ramp} {vdd_logic})
Rlogic vlogic vddl 0.5
Vcol vcol 0 pwl(0 {vdd*supply_from} {supply_ramp} {vdd})
* X: each side from a 1 kOhm driver about the X common mode; Y: 1 kOhm drivers about the Y common mode.
.param x_cm=1.03 y_cm=0.34
Vxcm xcm 0 {x_cm}
Vycm ycm 0 {y_cm}
Ex1p x1ps xcm x1d 0 0.5
Ex1n x1ns xcm x1d 0 -0.5
Rx1p x1ps x1p 1k
Rx1n x1ns x1n 1k
Ey1p y1ps ycm y1d 0 0.5
Ey1n y1ns ycm y1d 0 -0.5
Ry1p y1ps y1p 1k
Ry1n y1ns y1n 1k
Ex2p x2ps xcm x2d 0 0.5
Ex2n x2ns xcm x2d 0 -0.5
Rx2p x2ps x2p 1k
Rx2n x2ns x2n 1k
Ey2p y2ps ycm y2d 0 0.5
Ey2n y2ns ycm y2d 0 -0.5
Ry2p y2ps y2p 1k
Ry2n y2ns y2n 1k
Ex3p x3ps xcm x3d 0 0.5
Ex3n x3ns xcm x3d 0 -0.5
Rx3p x3ps x3p 1k
Rx3n x3ns x3n 1k
Ey3p y3ps ycm y3d 0 0.5
Ey3n y3ns ycm y3d 0 -0.5
Ry3p y3ps y3p 1k
Ry3n y3ns y3n 1k
Ex4p x4ps xcm x4d 0 0.5
Ex4n x4ns xcm x4d 0 -0.5
Rx4p x4ps x4p 1k
Rx4n x4ns x4n 1k
Ey4p y4ps ycm y4d 0 0.5
Ey4n y4ns ycm y4d 0 -0.5
Ry4p y4ps y4p 1k
Ry4n y4ns y4n 1k
Ex5p x5ps xcm x5d 0 0.5
Ex5n x5ns xcm x5d 0 -0.5
Rx5p x5ps x5p 1k
Rx5n x5ns x5n 1k
Ey5p y5ps ycm y5d 0 0.5
Ey5n y5ns ycm y5d 0 -0.5
Ry5p y5ps y5p 1k
Ry5n y5ns y5n 1k
Ex6p x6ps xcm x6d 0 0.5
Ex6n x6ns xcm x6d 0 -0.5
Rx6p x6ps x6p 1k
Rx6n x6ns x6n 1k
Ey6p y6ps ycm y6d 0 0.5
Ey6n y6ns ycm y6d 0 -0.5
Ry6p y6ps y6p 1k
Ry6n y6ns y6n 1k
Ex7p x7ps xcm x7d 0 0.5
Ex7n x7ns xcm x7d 0 -0.5
Rx7p x7ps x7p 1k
Rx7n x7ns x7n 1k
Ey7p y7ps ycm y7d 0 0.5
Ey7n y7ns ycm y7d 0 -0.5
Ry7p y7ps y7p 1k
Ry7n y7ns y7n 1k
Ex8p x8ps xcm x8d 0 0.5
Ex8n x8ns xcm x8d 0 -0.5
Rx8p x8ps x8p 1k
Rx8n x8ns x8n 1k
Ey8p y8ps ycm y8d 0 0.5
Ey8n y8ns ycm y8d 0 -0.5
Ry8p y8ps y8p 1k
Ry8n y8ns y8n 1k
* Taps: each cell's outputs through the bench's own 0 V meters onto the bus ends bp{i}, bn{i}
Vtp1 outp1 bp1 0
Vtn1 outn1 bn1 0
Vtp2 outp2 bp2 0
Vtn2 outn2 bn2 0
Vtp3 outp3 bp3 0
Vtn3 outn3 bn3 0
Vtp4 outp4 bp4 0
Vtn4 outn4 bn4 0
Vtp5 outp5 bp5 0
Vtn5 outn5 bn5 0
Vtp6 outp6 bp6 0
Vtn6 outn6 bn6 0
Vtp7 outp7 bp7 0
Vtn7 outn7 bn7 0
Vtp8 outp8 bp8 0
Vtn8 outn8 bn8 0
xbus bp1 bn1 bp2 bn2 bp3 bn3 bp4 bn4 bp5 bn5 bp6 bn6 bp7 bn7 bp8 bn8 busp busn 0 stailgm_column_bus
* The tile's NMOS diodes at cell 1's end of the buses, sized for eight cells (8 x 35 uA and the signal: the
* buses at 0.80-0.88 V), each with the mirror output that the tile takes; the 0 V sources meter the bus currents.
Vmp busp colp 0
Vmn busn coln 0
Xcolp colp colp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xcolpo vcol colp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xcoln coln coln 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xcolno vcol coln 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* Nodesets on the diodes (0.80-0.88 V at ss cold): from 0 V Newton missed at ss cold in 500 iterations and each
* operating point took the transient op (column_stability's nine took 19 minutes in CI; design notes)
.nodeset v(colp)=0.8 v(coln)=0.8
* the diodes' own route and the tile's input past them, estimated
Ccolp colp 0 30f
Ccoln coln 0 30f
* READY into the tile's logic: route and gate input, estimated
Cready ready 0 20f

* ON1..ON8: each cell's static on input from the tile's logic (VDD_LOGIC's levels) through 1 kOhm; cell_on_k = 0 puts
* cell k to sleep while the column wakes (all on unless a deck says otherwise)
.param cell_on_1=1 cell_on_2=1 cell_on_3=1 cell_on_4=1 cell_on_5=1 cell_on_6=1 cell_on_7=1 cell_on_8=1
Von1 on1s 0 pwl(0 {vdd_logic*supply_from*cell_on_1} {supply_ramp} {vdd_logic*cell_on_1})
Ron1 on1s on1 1k
Von2 on2s 0 pwl(0 {vdd_logic*supply_from*cell_on_2} {supply_ramp} {vdd_logic*cell_on_2})
Ron2 on2s on2 1k
Von3 on3s 0 pwl(0 {vdd_logic*supply_from*cell_on_3} {supply_ramp} {vdd_logic*cell_on_3})
Ron3 on3s on3 1k
Von4 on4s 0 pwl(0 {vdd_logic*supply_from*cell_on_4} {supply_ramp} {vdd_logic*cell_on_4})
Ron4 on4s on4 1k
Von5 on5s 0 pwl(0 {vdd_logic*supply_from*cell_on_5} {supply_ramp} {vdd_logic*cell_on_5})
Ron5 on5s on5 1k
Von6 on6s 0 pwl(0 {vdd_logic*supply_from*cell_on_6} {supply_ramp} {vdd_logic*cell_on_6})
Ron6 on6s on6 1k
Von7 on7s 0 pwl(0 {vdd_logic*supply_from*cell_on_7} {supply_ramp} {vdd_logic*cell_on_7})
Ron7 on7s on7 1k
Von8 on8s 0 pwl(0 {vdd_logic*supply_from*cell_on_8} {supply_ramp} {vdd_logic*cell_on_8})
Ron8 on8s on8 1k

* The column's instance, each cell's taps on its own pair of nodes
xdut vdd vddl 0 x1p x1n y1p y1n x2p x2n y2p y2n x3p x3n y3p y3n x4p x4n y4p y4n x5p x5n y5p y5n x6p x6n y6p y6n x7p x7n y7p y7n x8p x8n y8p y8n
+ on1 on2 on3 on4 on5 on6 on7 on8 en clk outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6 outp7 outn7 outp8 outn8 ready stailgm_column_cells
