* fold_nothing, hand-written in the form of signoff's extraction
.subckt fold_nothing vdd vss a y

X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.84 as=0.21 ps=1.84 w=0.42 l=0.5
X1 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.42 pd=2.68
+ as=0.42 ps=2.68 w=0.84 l=0.5
X2 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.42 pd=2.68 as=0.42 ps=2.68 w=0.84 l=0.6
R0 a a_in 12.5
Cw0 a vss 3.1f
Cw1 y vss
+ 4.2e-16
.ends fold_nothing
