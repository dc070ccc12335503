* a small block as Magic writes it flat: three fingers of one device (one drawn the other way round), a finger on
* another gate, one of another width, a dummy, a resistor and wire capacitance
.subckt block D G G2 S VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2.5 l=4
X1 S G D VSS sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=2.5 l=4
X2 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1u as=0.6 ps=1.5 w=2.5 l=4
X3 D G2 S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=2.5 l=4
X4 D G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=4
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=163.125 ps=1.2555k w=2.5 l=4
X6 D S VSS sky130_fd_pr__res_high_po_2p85 l=15
Cw0 D S 1.5e-15
.ends block
