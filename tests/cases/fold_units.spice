* fold_units, hand-written in the form of signoff's extraction
.subckt fold_units vdd vss x y vbn tail out
X0 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=9.16 as=2.32 ps=18.32 w=1.2 l=3
X1 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1.2 l=3
X2 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1.2 l=3
X3 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1.2 l=3
X4 x x vdd vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=1.2 ps=9.2 w=4 l=2
X5 vdd x x vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=9.2 as=0.6 ps=4.6 w=4 l=2
X6 y x vdd vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=1.2 ps=9.2 w=4 l=2
X7 x x vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=2
X8 x x vdd vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=1.2 ps=9.2 w=4 l=3
X9 vss x tail vss sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=3
X10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=9.2 as=1.2 ps=9.2 w=4 l=2
X11 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=3
X12 vss out vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X13 vss out vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=2
X14 out y sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X15 y out vss sky130_fd_pr__res_high_po_0p35 l=90
Cw0 x y 1.5e-15
Cw1 tail vss 2.25e-15
Cw2 out vss 2.5e-16
.ends fold_units
