* rb_opamp loop gain at unity feedback into the switched load of each integrator
.include ../circuits/rb_bias.spice
.include ../circuits/rb_opamp.spice
.include ../circuits/rb_tgate.spice
.include ../circuits/rb_drv.spice
.include ../circuits/rb_caps.spice
.include ../circuits/rb_latch.spice

.option bypass=0

* supplies and references
vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 1k

* switch drives through the filter's own drivers
* Op-amp A integrates in phase 2 and op-amp B in phase 1. The filter is running, so the clear switches, the
* calibration switches and the latch clock are off and the latch mux passes v1.
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k
xdrv_on vdd 0 hi on onb rb_drv
xdrv_off vdd 0 lo off offb rb_drv

* trim code 100000, rounding unit off
rt5 hi t5 1k
rt4 lo t4 1k
rt3 lo t3 1k
rt2 lo t2 1k
rt1 lo t1 1k
rt0 lo t0 1k
rrnd lo rnd 1k

* Each loop is closed at DC only. The inductor shorts out to inn at DC and is open at every frequency of
* interest, while the capacitor drives inn with the test signal, so the loop gain is -v(out)/v(inn).
vac ac 0 dc 0 ac 1

* op-amp A under test, with its own bias
vmeas_a vdd vdd_a 0
iref_a vdd iref_a 100n
rref_a vdd iref_a 1G
xbias_a vdd 0 iref_a vbn_a rb_bias
xopa vdd_a 0 vcm inn_a v1 vbn_a t0 t1 t2 t3 t4 t5 rnd rb_opamp
lfb_a v1 inn_a 1e12
cinj_a inn_a ac 1

* load of A in phase 2
* sa is a copy of A's summing node: CintA and CQ from v1, Cin from vcm, Cfb from vout, which sits still at
* vcm in this phase. The pair's gate in weak inversion is an estimate.
xcaps_a nin_t nin_b nfb_t nfb_b n3_t n3_b nq_t nq_b sa v1 vcm vcm 0 rb_caps
xsw_in1 vdd 0 vcm nin_b off offb rb_tgate
xsw_in2 vdd 0 vcm nin_b on onb rb_tgate
xsw_in3 vdd 0 vcm nin_t off offb rb_tgate
xsw_in4 vdd 0 sa nin_t on onb rb_tgate
xsw_fb1 vdd 0 vcm nfb_b on onb rb_tgate
xsw_fb2 vdd 0 vcm nfb_b off offb rb_tgate
xsw_fb3 vdd 0 vcm nfb_t off offb rb_tgate
xsw_fb4 vdd 0 sa nfb_t on onb rb_tgate
xsw_q1 vdd 0 v1 nq_b on onb rb_tgate
xsw_q2 vdd 0 vcm nq_b off offb rb_tgate
xsw_q3 vdd 0 vcm nq_t off offb rb_tgate
xsw_q4 vdd 0 sa nq_t on onb rb_tgate
xsw_31 vdd 0 v1 n3_b on onb rb_tgate
xsw_32 vdd 0 vcm n3_b off offb rb_tgate
xsw_33 vdd 0 vcm n3_t on onb rb_tgate
xsw_34 vdd 0 vcm n3_t off offb rb_tgate
xclr_in_b vdd 0 vcm nin_b off offb rb_tgate
xclr_in_t vdd 0 vcm nin_t off offb rb_tgate
xclr_fb_b vdd 0 vcm nfb_b off offb rb_tgate
xclr_fb_t vdd 0 vcm nfb_t off offb rb_tgate
xclr_q_b vdd 0 vcm nq_b off offb rb_tgate
xclr_q_t vdd 0 vcm nq_t off offb rb_tgate
xclr_3_b vdd 0 vcm n3_b off offb rb_tgate
xclr_3_t vdd 0 vcm n3_t off offb rb_tgate
xfba vdd 0 v1 sa off offb rb_tgate
xcma vdd 0 vcm sa off offb rb_tgate
xmux_a vdd 0 v1 latin on onb rb_tgate
xmux_b vdd 0 vcm latin off offb rb_tgate
xlatch vdd 0 latin vcm off q rb_latch
csa_gate sa 0 0.15p
rsa sa vcm 1e12
cw_sa sa 0 5f
cw_v1 v1 0 20f
cw_latin latin 0 5f
cw_nin_b nin_b 0 5f
cw_nin_t nin_t 0 5f
cw_nfb_b nfb_b 0 5f
cw_nfb_t nfb_t 0 5f
cw_nq_b nq_b 0 5f
cw_nq_t nq_t 0 5f
cw_n3_b n3_b 0 5f
cw_n3_t n3_t 0 5f

* op-amp B under test, with its own bias
vmeas_b vdd vdd_b 0
iref_b vdd iref_b 100n
rref_b vdd iref_b 1G
xbias_b vdd 0 iref_b vbn_b rb_bias
xopb vdd_b 0 vcm inn_b vout vbn_b t0 t1 t2 t3 t4 t5 rnd rb_opamp
lfb_b vout inn_b 1e12
cinj_b inn_b ac 1

* load of B in phase 1
* sb is a copy of B's summing node: CintB from vout and C3 from vcm. v1 sits still at vcm in this phase.
* vout also drives the next stage, 1 pF sampled on phase 1.
xcaps_b vcm vcm mfb_t mfb_b m3_t m3_b vcm vcm vcm vcm sb vout 0 rb_caps
xsw_b_fb1 vdd 0 vout mfb_b off offb rb_tgate
xsw_b_fb2 vdd 0 vcm mfb_b on onb rb_tgate
xsw_b_fb3 vdd 0 vcm mfb_t on onb rb_tgate
xsw_b_fb4 vdd 0 vcm mfb_t off offb rb_tgate
xsw_b_31 vdd 0 vcm m3_b off offb rb_tgate
xsw_b_32 vdd 0 vcm m3_b on onb rb_tgate
xsw_b_33 vdd 0 vcm m3_t off offb rb_tgate
xsw_b_34 vdd 0 sb m3_t on onb rb_tgate
xclr_b_fb_b vdd 0 vcm mfb_b off offb rb_tgate
xclr_b_fb_t vdd 0 vcm mfb_t off offb rb_tgate
xclr_b_3_b vdd 0 vcm m3_b off offb rb_tgate
xclr_b_3_t vdd 0 vcm m3_t off offb rb_tgate
xfbb vdd 0 vout sb off offb rb_tgate
xcmb vdd 0 vcm sb off offb rb_tgate
xmux_b_b vdd 0 vout latin_b off offb rb_tgate
xmux_b_a vdd 0 vcm latin_b on onb rb_tgate
xnext_sample vdd 0 vout next_in on onb rb_tgate
xnext_dump vdd 0 vcm next_in off offb rb_tgate
xnext_cap next_in 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
csb_gate sb 0 0.15p
rsb sb vcm 1e12
cw_sb sb 0 5f
cw_vout vout 0 20f
cw_latin_b latin_b 0 5f
cw_mfb_b mfb_b 0 5f
cw_mfb_t mfb_t 0 5f
cw_m3_b m3_b 0 5f
cw_m3_t m3_t 0 5f

.control
set num_threads=1
op
let ivdd_a = i(vmeas_a)*1e9
let ivdd_b = i(vmeas_b)*1e9
let vos_a = (v(v1)-v(vcm))*1000
let vos_b = (v(vout)-v(vcm))*1000
echo "ivdd_a_na = $&ivdd_a"
echo "ivdd_b_na = $&ivdd_b"
echo "vos_a_signed_mv = $&vos_a"
echo "vos_b_signed_mv = $&vos_b"

ac dec 50 1m 100meg
let loop_a = -v(v1)/v(inn_a)
let loopdb_a = db(loop_a)
let loopph_a = 180/pi*cph(loop_a)
let loop_b = -v(vout)/v(inn_b)
let loopdb_b = db(loop_b)
let loopph_b = 180/pi*cph(loop_b)
meas ac gain_a_db find loopdb_a at=0.01
meas ac ugf_a_hz when loopdb_a=0 fall=1
meas ac phase_a_deg find loopph_a at=ugf_a_hz
meas ac gain_b_db find loopdb_b at=0.01
meas ac ugf_b_hz when loopdb_b=0 fall=1
meas ac phase_b_deg find loopph_b at=ugf_b_hz
let pm_a = 180 + phase_a_deg
let pm_b = 180 + phase_b_deg
let ugf_a = ugf_a_hz/1000
let ugf_b = ugf_b_hz/1000
echo "pm_a_deg = $&pm_a"
echo "pm_b_deg = $&pm_b"
echo "ugf_a_khz = $&ugf_a"
echo "ugf_b_khz = $&ugf_b"
.endc

.end
