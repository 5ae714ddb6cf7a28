* coupling_demo, hand-written in the form of signoff's extraction
.subckt coupling_demo vdd vss inp inn out
X0 x inn tail vss sky130_fd_pr__nfet_01v8 ad=0.5075 pd=3.79 as=0.5075 ps=3.79 w=3.5 l=3.5
X1 y inp tail vss sky130_fd_pr__nfet_01v8 ad=0.5075 pd=3.79 as=0.5075 ps=3.79 w=3.5 l=3.5
X2 x x vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X3 y x vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X4 out y cz sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Cw0 inn inp 3.1e-15
Cw1 inn x 1.25e-15
Cw2 x inn 0.5f
Cw3 inp y 1.5e-15
Cw4 inn y 7e-16
Cw5 inp x 9e-16
Cw6 x y 2.2e-15
Cw7 inn vss 6e-15
Cw8 inp vss 6.1e-15
Cw9 vss x 1.5e-14
Cw10 vss y
+ 1.8e-14
Cw11 tail x 1.3e-15
Cw12 x x 4e-15
.ends coupling_demo
