* A Y side as Magic writes it (a hand-written case): renumbered devices, fingers drawn with drain and source either
* way, inner nets in lower case, dummies on the rails, a continuation line, and another subckt before it.
.subckt other YP YN TA1 TA2 TA3 TB1 TB2 TB3 NBIAS PBIAS VDDA VSS
X0 QS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=3
.ends
.subckt stailgm_steer YP YN TA1 TA2 TA3 TB1 TB2 TB3 NBIAS PBIAS VDDA VSS
X0 QS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.02 pd=7.58 as=1.02 ps=7.58 w=7 l=3
X1 VDDA PBIAS qs VDDA sky130_fd_pr__pfet_01v8 ad=1.02 pd=7.58 as=1.02 ps=7.58 w=7 l=3
X2 qsr PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.02 pd=7.58 as=1.02 ps=7.58 w=7 l=3
X3 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.02 pd=7.58 as=0 ps=0 w=7 l=3
X4 TA1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=5.58 as=0.36 ps=5.58 w=2.5 l=4
X5 VSS NBIAS TA1 VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=5.58 as=0.36 ps=5.58 w=2.5 l=4
X6 TA2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=5.58 as=0.36 ps=5.58 w=2.5 l=4
X7 TA3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=5.58 as=0.36 ps=5.58 w=2.5 l=4
X8 TB1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=5.58 as=0.36 ps=5.58
+ w=2.5 l=4
X9 VSS NBIAS TB2 VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=5.58 as=0.36 ps=5.58 w=2.5 l=4
X10 TB3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=5.58 as=0.36 ps=5.58 w=2.5 l=4
X11 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=5.58 as=0.36 ps=5.58 w=2.5 l=4
X12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=5.58 as=0 ps=0 w=2.5 l=4
X13 TB1 YP QS QS sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5 l=4
X14 NBIAS YN QSR QSR sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5 l=4
C0 QS VSS 12.5f
.ends
