* A hand-written Y side whose tail and sinks sit among devices that share some of their nets: each decoy differs
* from a real tail or sink in one thing only (its type, its gate, one of its ends), and none may be counted.
.subckt stailgm_steer YP YN TA1 TA2 TA3 TB1 TB2 TB3 NBIAS PBIAS VDDA VSS
X0 QS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=3
X1 QS PBIAS VDDA VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=3
X2 QS NBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=3
X3 TA1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=4
X4 TA2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=4
X5 TA3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=4
X6 TB1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=4
X7 TB2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=4
X8 TB3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=4
X9 TA2 NBIAS VSS VDDA sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=4
X10 TA3 NBIAS QS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=4
X11 TB1 NBIAS TB2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=4
X12 TB3 PBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=4
.ends
