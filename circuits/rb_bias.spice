* bias diode for the op-amps and trim DACs
.subckt rb_bias vdd vss iref vbn mode

* reference diode
* 10 units of W=1.2 L=3, 10 nA each in weak inversion; every mirror on vbn is a whole number of units
xmb iref iref vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=3 m=10 mult=10 ad=0.348 as=0.348 pd=2.98 ps=2.98

* sleep diode
* The same 10 units, switched in beside the reference diode by mode, so each diode takes half the reference and
* every mirror on vbn halves.
xmb_sleep nsleep iref vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=3 m=10 mult=10 ad=0.348 as=0.348 pd=2.98 ps=2.98

* The switch sits in the drain, where its drop only moves a saturated drain rather than the gate-source voltage.
* W/L = 1/0.5 takes under 0.01% off the halving at every corner and leaks a few pA into the off diode at ff_hot.
xsw_sleep iref mode nsleep vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pin to gate line
* 49 kOhm with the gate load of both op-amps (2.5 pF) filters what reaches the line from the pin
xr iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=48

.ends rb_bias
