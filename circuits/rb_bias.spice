* bias diode for the op-amps and trim DACs
.subckt rb_bias vdd vss iref vbn

* reference diode
* 10 units of W=1.2 L=3, 10 nA each in weak inversion; every mirror on vbn is a whole number of units
xmb iref iref vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=3 m=10 mult=10 ad=0.348 as=0.348 pd=2.98 ps=2.98

* pin to gate line
* 49 kOhm with the gate load of both op-amps (2.5 pF) filters what reaches the line from the pin
xr iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=48

.ends rb_bias
