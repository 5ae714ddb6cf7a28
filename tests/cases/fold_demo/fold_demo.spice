* fold_demo: test cell for the folding script
.subckt fold_demo g a b c vss ct cb vdd p pg r1 r2
xu a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xs b g c vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xw a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc vss g vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm ct cb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xp p pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xr r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends fold_demo
