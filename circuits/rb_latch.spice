* rb_latch: StrongARM comparator with input samplers and SR latch
.subckt rb_latch vdd vss inp inn clk q

* clock buffer
* clkb opens the samplers' NMOS, clks their PMOS, and clki starts the decision two stages later.
xc1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=0.3: leakage
xc1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 times the nfet: equal rise and fall
xc2n clks clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two sampler gates and xc3, a few fF
xc2p clks clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xc1p
xc3n clkc clks vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a delay stage: the samplers open before the decision
xc3p clkc clks vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xc1p
xc4n clki clkc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives tail and precharge, 10 fF
xc4p clki clkc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input samplers
* Both inputs are held on equal capacitors while the comparator decides, so its kickback is common
* mode. Without them the kickback into the mux switch on inp against the stiff vcm on inn gave
* 45 mV of offset at ss_cold.
xi1n inp clkb sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size: least injection
xi1p inp clks sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same gate area as the NMOS
xi2n inn clkb sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p inn clks sn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcsp sp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: ten times the pair's gate, kT/C 0.3 mV
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* tail
xmt tail clki vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: tens of ns to integrate, less kickback

* input pair
xm1 dn sp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2: 3 mV sigma against 15 mV allowed
xm2 dp sn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative pair
xm3 on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short and small for a fast loop; offset is the input pair's
xm4 op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm3
xm5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.3: off with full vds once decided
xm6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while clk is low
xm7 on clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=0.5: leakage, a whole period to reset
xm8 op clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm9 dn clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears dn, no memory between decisions
xm10 dp clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffers
* Keep the SR latch off on and op: its input load changes with the stored state, and that
* imbalance alone made the comparator hold its last answer against 50 mV.
xb1n onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one load on on and op, whatever q is
xb1p onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2n opb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2p opb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SR latch, q = nor(opb, qb), qb = nor(onb, q)
xs1p sq opb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives rb_drv, a few fF
xs2p q qb sq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs3n q opb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs4n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs5p sqb onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs6p qb q sqb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs7n qb onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs8n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cw_clkb clkb vss 1f
cw_clks clks vss 1f
cw_clkc clkc vss 1f
cw_clki clki vss 1f
cw_sp sp vss 1f
cw_sn sn vss 1f
cw_tail tail vss 1f
cw_dn dn vss 1f
cw_dp dp vss 1f
cw_on on vss 1f
cw_op op vss 1f
cw_onb onb vss 1f
cw_opb opb vss 1f
cw_qb qb vss 1f
cw_sq sq vss 1f
cw_sqb sqb vss 1f

.ends rb_latch
