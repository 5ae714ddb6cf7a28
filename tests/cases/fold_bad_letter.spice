* fold_bad_letter, hand-written in the form of signoff's extraction
.subckt fold_bad_letter vss a g
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=9
D0 vss a sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4
.ends fold_bad_letter
