* transmission-gate switch
.subckt rb_tgate vdd vss a b on onb

* nfet_01v8_lvt, because a nfet_01v8 at vcm is below threshold at ss, 1.62 V, 0 C (over 300 kOhm)
* W=L=1.2: 61 kOhm at vcm in ss_cold, 9 pA off leakage to vss at ff_hot
xmn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Same width as the nmos, so the overlap feedthrough of the two gates cancels. At vcm this pmos has
* almost no channel and cannot cancel the nmos channel charge (about 5 mV on 0.5 pF at tt).
* L=0.25: conducts above 1.1 V in ss_cold, while at L=0.15 it would leak nA at ff_hot
xmp a onb b vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends rb_tgate
