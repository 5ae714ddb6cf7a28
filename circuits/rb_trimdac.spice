* 6-bit steering current DAC for the op-amp's offset trim
.subckt rb_trimdac vdd vss x y vbn t0 t1 t2 t3 t4 t5 rnd

* complements
* Static levels, so each inverter only drives one switch gate: minimum width, L=0.5 for
* leakage as in the switches, the pfet twice the nfet for a mid-supply threshold.
xn_t0 t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_t0 t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_t1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_t1 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_t2 t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_t2 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_t3 t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_t3 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_t4 t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_t4 t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_t5 t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_t5 t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_rnd rndb rnd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_rnd rndb rnd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* unit bias
* Each group below is that many identical unit devices in parallel. mult gives the kit's
* mismatch draw of the whole group, the spread of its summed current.
* One bias unit from vbn gives 11 nA, the pfet mirror passes 2/6 of it, and the diode of
* 20 DAC units shares that, so Iu = 0.19 nA, about iref/500.
xmf pg vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=3 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 12 um2 units: the 2:6 ratio is good to 2.5%, which only scales the step
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xmpo vu pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* The diode is 20 of the unit itself, so every unit copies it in the same bin at every corner.
* Its 3.7 nA brings the 4.5 pF gate line to within 1% of Iu 0.55 ms after power-up at ss, 0 C.
xmd vu vu vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20

* unit sinks
* W=2 L=9, 18 um2 in one bin: 0.8 mV Vt sigma, 2.1% current sigma at n UT = 37 mV.
* bit k is 2^k units
xu0 s0 vu vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1 s1 vu vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xu2 s2 vu vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xu3 s3 vu vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xu4 s4 vu vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xu5 s5 vu vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
* rounding unit
xur sr vu vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering
* A high bit takes its current from x, which lowers the output. The off switch sits at
* Vgs below -0.5 V, so its channel passes nothing against 0.2 nA even at ff, 1.98 V, 70 C.
* Minimum width, because every fF of switch on x or y costs phase margin. On, a switch is in
* deep triode (about 11 kOhm) and drops 70 uV at most (bit 5). L=0.5 for the off leakage.
* Each bit has the same switch on x and on y, so x and y see equal loads.
xsx0 x t0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsy0 y t0b s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsx1 x t1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsy1 y t1b s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsx2 x t2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsy2 y t2b s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsx3 x t3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsy3 y t3b s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsx4 x t4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsy4 y t4b s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsx5 x t5 s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsy5 y t5b s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* rounding unit onto y while rnd is high, else parked on vdd so that its current keeps flowing
xsry y rnd sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsrd vdd rndb sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends rb_trimdac
