* fold_no_length, hand-written in the form of signoff's extraction
.subckt fold_no_length vss a g
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2
.ends fold_no_length
