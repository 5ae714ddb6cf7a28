* rb_opamp loop gain at unity feedback into its switched load
.include ../circuits/rb_bias.spice
.include ../circuits/rb_opamp.spice
.include ../circuits/rb_tgate.spice

* supplies and references
vdd vdd 0 {vdd}
vmeas vdd vdda 0
vcm vcm0 0 0.9
rcm vcm0 vcm 1k
iref vdd iref 100n
rref vdd iref 1G
xbias vdd 0 iref vbn rb_bias

* trim code 100000, rounding unit off
vhi hi 0 {vdd}
rt5 hi t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
rrnd 0 rnd 1k

* op-amp under test
xdut vdda 0 vcm inn out vbn t0 t1 t2 t3 t4 t5 rnd rb_opamp

* loop closed at DC only
* the inductor shorts out to inn at DC and is open at every frequency of interest, while
* the capacitor drives inn with the test signal, so the loop gain is -v(out)/v(inn)
lfb out inn 1e12
cinj inn ac 1
vac ac 0 dc 0 ac 1

* switched load of the integrating phase, the filter's own switches held on, about 2.4 pF in all
* next integrator's sampling capacitor (5 units) between two switches
xsw1 vdd 0 out c3t vdd 0 rb_tgate
xc3 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=5
xsw2 vdd 0 c3b vcm vdd 0 rb_tgate
cb3 c3b 0 5f
* damping capacitor (7 units) to signal ground
xsw3 vdd 0 out cqt vdd 0 rb_tgate
xcq cqt cqb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=7
xsw4 vdd 0 cqb vcm vdd 0 rb_tgate
cbq cqb 0 7f
* integrating capacitor (105 units) in series with the summing node side
* the summing node carries the input and feedback capacitors (10 units), their switch and the pair's gate
xcint out sn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=105
xcsn sn snb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=10
xsw5 vdd 0 snb vcm vdd 0 rb_tgate
csn sn 0 0.15p
* DC path for the node between two capacitors
rsn sn vcm 1e12
cbsn snb 0 10f
* latch mux input and wiring
xsw6 vdd 0 out lat vdd 0 rb_tgate
clat lat 0 20f
cwire out 0 0.15p

.option bypass=0

.control
set num_threads=1
op
let ivdd = i(vmeas)*1e9
let vos = (v(out)-v(vcm))*1000
let vosabs = abs(vos)
echo "ivdd_na = $&ivdd"
echo "vos_mv = $&vosabs"
echo "vos_signed_mv = $&vos"

ac dec 50 1m 100meg
let loop = -v(out)/v(inn)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac gain_db find loopdb at=0.01
meas ac ugf_hz when loopdb=0 fall=1
meas ac loop_phase_deg find loopph at=ugf_hz
let pm = 180 + loop_phase_deg
let ugf = ugf_hz/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf"
.endc

.end
