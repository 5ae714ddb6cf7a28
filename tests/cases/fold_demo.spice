* fold_demo, generated: signoff extract of the test cell that tests/cases/fold_demo draws
.subckt fold_demo g a b c vss ct cb vdd p pg r1 r2
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=4.93 ps=39.22 w=2 l=9
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=9
X2 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=9
X3 c g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=9
X4 ct cb sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=9
X6 p pg vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=6
X7 vss g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=9
X8 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=10
X9 vdd pg p vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=6
X10 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=9
X11 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=9
X12 b g c vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=9
Cw0 a b 2.40096e-15
Cw1 a c 1.9807e-16
Cw2 a g 4.30638e-15
Cw3 a vss 2.72862e-15
Cw4 b c 5.69712e-15
Cw5 b cb 3.51e-18
Cw6 b ct 6.85e-18
Cw7 b g 7.2269e-16
Cw8 b vdd 1.13e-18
Cw9 b vss 6.30395e-15
Cw10 c cb 2.338e-17
Cw11 c ct 9.31e-18
Cw12 c g 7.1388e-16
Cw13 c pg 1.377e-17
Cw14 c vdd 5.064e-17
Cw15 c vss 7.59632e-15
Cw16 cb ct 9.48727e-15
Cw17 cb p 1.61e-18
Cw18 cb pg 1.6803e-16
Cw19 cb vdd 2.1125e-16
Cw20 cb vss 3.58742e-15
Cw21 ct p 1.9e-18
Cw22 ct pg 6.409e-17
Cw23 ct vdd 5.9e-17
Cw24 ct vss 8.939e-16
Cw25 g vss 2.43249e-14
Cw26 p pg 5.5862e-16
Cw27 p vdd 2.6542e-16
Cw28 p vss 1.6747e-16
Cw29 pg r2 4.84e-18
Cw30 pg vdd 5.65421e-15
Cw31 pg vss 1.18748e-15
Cw32 r1 vss 5.9389e-16
Cw33 r2 vdd 6.204e-17
Cw34 r2 vss 5.1017e-16
Cw35 vdd vss 9.36207e-15
.ends fold_demo
