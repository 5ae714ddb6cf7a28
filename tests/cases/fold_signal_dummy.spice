* fold_signal_dummy, hand-written in the form of signoff's extraction
.subckt fold_signal_dummy vss x y inn inp tail
X0 x x x vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.58 as=5.8 ps=46.4 w=3.5 l=3.5
X1 tail inn x vss sky130_fd_pr__nfet_01v8 ad=0.5075 pd=3.79 as=0.5075 ps=3.79 w=3.5 l=3.5
X2 y y y vss sky130_fd_pr__nfet_01v8 ad=0.5075 pd=3.79 as=5.9 ps=47.8 w=3.5 l=3.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=150 ps=1200 w=2 l=9
X4 x x x vss sky130_fd_pr__nfet_01v8 ad=0.5075 pd=3.79 as=0 ps=0 w=3.5 l=3.5
X5 y inp tail vss sky130_fd_pr__nfet_01v8 ad=0.5075 pd=3.79 as=0.5075 ps=3.79 w=3.5 l=3.5
Cw0 x y 1e-15
.ends fold_signal_dummy
