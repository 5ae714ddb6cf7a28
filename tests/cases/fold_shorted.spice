* fold_shorted, hand-written in the form of signoff's extraction
.subckt fold_shorted vdd vss x out
X0 x x x vss sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=3
X1 x x x vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=9.2 as=1.2 ps=9.2 w=4 l=2
X2 out out out out sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=3
X3 vdd vdd vdd vss sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=3
X4 VSS VSS VSS vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=9.2 as=1.2 ps=9.2 w=4 l=2
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=3
X6 x out x vss sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=3
Cw0 x vss 1e-15
.ends fold_shorted
