* two-stage Miller op-amp with offset trim
.include rb_trimdac.spice

.subckt rb_opamp vdd vss inp inn out vbn t0 t1 t2 t3 t4 t5 rnd

* input pair
* inn drives the diode side (x), so inp is the non-inverting input through M6
* W/L=4: IC 0.03 at 50 nA, gm/Id 26/V, gm1 1.3 uS; 49 um2 for 0.68 mV pair sigma
* a larger pair puts its gate charge on the tail node and costs 3 deg of margin per doubling
xm1 x inn tail vss sky130_fd_pr__nfet_01v8 w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm2 y inp tail vss sky130_fd_pr__nfet_01v8 w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
* end dummies at finger pitch, so the outer fingers of the pair see the same neighbours as the inner ones
* gate on vss keeps the channel off and its capacitance off x and y
xd1 x vss x vss sky130_fd_pr__nfet_01v8 w=3.5 l=3.5 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd2 y vss y vss sky130_fd_pr__nfet_01v8 w=3.5 l=3.5 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58

* mirror load
* W/L=5 keeps Vsg3 at 0.97 V at ss, 1.62 V, 0 C, so the input range reaches 1.1 V
* 20 um2: 1.85 mV sigma, 1.4 mV at the input (gm3/gm1 = 0.76); mirror pole near 1 MHz
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 y x vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail
* 10 bias units, 100 nA for 0.1 V/us on 1 pF; Vdsat 0.1 V against 0.35 V at ss, 1.62 V, 0 C
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=3 m=10 mult=10 ad=0.348 as=0.348 pd=2.98 ps=2.98

* second stage
* The kit's pfet reaches only 17.5/V of gm/Id (n = 2.2), so gm6 = 10 gm1 = 13 uS takes M7's current.
* W=30 L=2 holds that with 0.2 pF of gate on y; 500 nA left 54 deg at ff_hot.
xm6 out y vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 70 bias units, 755 nA at Vds 0.9 V (DIBL adds 8% to the diode's 700 nA); Vdsat 0.1 V
xm7 out vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=3 m=70 mult=70 ad=0.348 as=0.348 pd=2.98 ps=2.98

* compensation
* Cc 1.0 pF, above 0.22 CL; bottom plate (c1) on the resistor side
xcc y cz sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* Rz 91 kOhm, 1.2/gm6 at tt: left half-plane zero near 11 MHz. At ff_hot the resistor is
* 10% low and gm6 9% low, so the zero goes to the right half-plane near 100 MHz (0.1 deg).
xrz cz out vss sky130_fd_pr__res_high_po w=0.35 l=90

* offset trim
xdac vdd vss x y vbn t0 t1 t2 t3 t4 t5 rnd rb_trimdac

.ends rb_opamp
