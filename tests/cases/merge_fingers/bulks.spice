* fingers alike in drain, gate, source, model, W and L, on two bodies (VSS and an isolated p-well PW), each body with
* one finger drawn the other way round: two devices, not one
.subckt bulks D G S VSS PW
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2.5 l=4
X1 D G S PW sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=30 ps=40 w=2.5 l=4
X2 S G D VSS sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=2.5 l=4
X3 S G D PW sky130_fd_pr__nfet_01v8 ad=50 pd=60 as=70 ps=80 w=2.5 l=4
.ends bulks
