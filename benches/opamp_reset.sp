* rb_opamp loop gain in the unity-gain reset of calibration, each op-amp with the filter's stopped switches
.include ../circuits/rb_bias.spice
.include ../circuits/rb_opamp.spice
.include ../circuits/rb_tgate.spice
.include ../circuits/rb_drv.spice
.include ../circuits/rb_caps.spice
.include ../circuits/rb_latch.spice

.option bypass=0

* 250 Hz mode at 0, sleep mode at 1: the switched units in each Cint and half the bias
.param sleep=0

* the filter around its op-amps while run is low
* The phases are stopped, so every phase switch is open and the clear switches hold both plates of each sampling
* capacitor at vcm. The latch clock is low and the next stage sits behind its open sampling switch.
.subckt stopped vdd vss vin v1 sa vout sb vcm on onb off offb fba fbab cma cmab fbb fbbb cmb cmbb
+ sela selab selb selbb sl slb
xcaps nin_t nin_b nfb_t nfb_b n3_t n3_b nq_t nq_b sa v1 sb vout nia_b nib_b vss rb_caps

* switched units of CintA and CintB, set by the mode
xsw_ia_out vdd vss v1 nia_b sl slb rb_tgate
xsw_ia_cm vdd vss vcm nia_b slb sl rb_tgate
xsw_ib_out vdd vss vout nib_b sl slb rb_tgate
xsw_ib_cm vdd vss vcm nib_b slb sl rb_tgate

* phase switches
xsw_in1 vdd vss vin nin_b off offb rb_tgate
xsw_in2 vdd vss vcm nin_b off offb rb_tgate
xsw_in3 vdd vss vcm nin_t off offb rb_tgate
xsw_in4 vdd vss sa nin_t off offb rb_tgate
xsw_fb1 vdd vss vout nfb_b off offb rb_tgate
xsw_fb2 vdd vss vcm nfb_b off offb rb_tgate
xsw_fb3 vdd vss vcm nfb_t off offb rb_tgate
xsw_fb4 vdd vss sa nfb_t off offb rb_tgate
xsw_q1 vdd vss v1 nq_b off offb rb_tgate
xsw_q2 vdd vss vcm nq_b off offb rb_tgate
xsw_q3 vdd vss vcm nq_t off offb rb_tgate
xsw_q4 vdd vss sa nq_t off offb rb_tgate
xsw_31 vdd vss v1 n3_b off offb rb_tgate
xsw_32 vdd vss vcm n3_b off offb rb_tgate
xsw_33 vdd vss vcm n3_t off offb rb_tgate
xsw_34 vdd vss sb n3_t off offb rb_tgate

* clear state
xclr_in_b vdd vss vcm nin_b on onb rb_tgate
xclr_in_t vdd vss vcm nin_t on onb rb_tgate
xclr_fb_b vdd vss vcm nfb_b on onb rb_tgate
xclr_fb_t vdd vss vcm nfb_t on onb rb_tgate
xclr_q_b vdd vss vcm nq_b on onb rb_tgate
xclr_q_t vdd vss vcm nq_t on onb rb_tgate
xclr_3_b vdd vss vcm n3_b on onb rb_tgate
xclr_3_t vdd vss vcm n3_t on onb rb_tgate

* calibration switches, latch and its mux
xfba vdd vss v1 sa fba fbab rb_tgate
xcma vdd vss vcm sa cma cmab rb_tgate
xfbb vdd vss vout sb fbb fbbb rb_tgate
xcmb vdd vss vcm sb cmb cmbb rb_tgate
xmux_a vdd vss v1 latin sela selab rb_tgate
xmux_b vdd vss vout latin selb selbb rb_tgate
xlatch vdd vss latin vcm off q rb_latch

* next stage
xnext_sample vdd vss vout next_in off offb rb_tgate
xnext_dump vdd vss vcm next_in off offb rb_tgate
xnext_cap next_in vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated wire loads, as in rb_biquad
cw_sa sa vss 5f
cw_sb sb vss 5f
cw_v1 v1 vss 20f
cw_vout vout vss 20f
cw_latin latin vss 5f
cw_nin_b nin_b vss 5f
cw_nin_t nin_t vss 5f
cw_nfb_b nfb_b vss 5f
cw_nfb_t nfb_t vss 5f
cw_nq_b nq_b vss 5f
cw_nq_t nq_t vss 5f
cw_n3_b n3_b vss 5f
cw_n3_t n3_t vss 5f
cw_nia_b nia_b vss 5f
cw_nib_b nib_b vss 5f
.ends stopped

* supplies and references
vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 1k

* switch drives through the filter's own drivers
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k
xdrv_on vdd 0 hi on onb rb_drv
xdrv_off vdd 0 lo off offb rb_drv
vmode mode_src 0 {sleep*vdd}
rmode mode_src mode 1k
xdrv_mode vdd 0 mode sl slb rb_drv

* trial code 100000 of the first reset period, rounding unit off
rt5 hi t5 1k
rt4 lo t4 1k
rt3 lo t3 1k
rt2 lo t2 1k
rt1 lo t1 1k
rt0 lo t0 1k
rrnd lo rnd 1k

* The loop is broken at the op-amp's inverting pin as in opamp_ac. sa and sb are copies of the summing nodes,
* reached from the output through the closed fb switch and CintA or CintB, and each copy carries a capacitor
* that takes the op-amp's own input capacitance read at its pin. The inductor closes the loop at DC only, so the
* loop gain is -v(copy)/v(inn).
vac ac 0 dc 0 ac 1

* op-amp A in its reset period, while A is tested: fb_a on, cm_a off, the mux on v1
* B sits in unity gain meanwhile, so its nodes are taken at vcm.
vmeas_a vdd vdd_a 0
iref_a vdd iref_a 100n
rref_a vdd iref_a 1G
xbias_a vdd 0 iref_a vbn_a sl rb_bias
xopa vdd_a 0 vcm pin_a out_a vbn_a t0 t1 t2 t3 t4 t5 rnd rb_opamp
vpin_a inn_a pin_a 0
lfb_a sa inn_a 1e12
cinj_a inn_a ac 1
xstop_a vdd 0 vcm out_a sa vcm vcm vcm on onb off offb on onb off offb on onb off offb
+ on onb off offb sl slb stopped
csa_gate sa 0 0

* op-amp B in its reset period, while B is tested: fb_b on, cm_b off, the mux on vout
* A sits in unity gain meanwhile, so its nodes are taken at vcm.
vmeas_b vdd vdd_b 0
iref_b vdd iref_b 100n
rref_b vdd iref_b 1G
xbias_b vdd 0 iref_b vbn_b sl rb_bias
xopb vdd_b 0 vcm pin_b out_b vbn_b t0 t1 t2 t3 t4 t5 rnd rb_opamp
vpin_b inn_b pin_b 0
lfb_b sb inn_b 1e12
cinj_b inn_b ac 1
xstop_b vdd 0 vcm vcm vcm out_b sb vcm on onb off offb on onb off offb on onb off offb
+ off offb on onb sl slb stopped
csb_gate sb 0 0

.control
set num_threads=1
op
let vos_a = (v(out_a)-v(vcm))*1000
let vos_b = (v(out_b)-v(vcm))*1000
echo "reset_vos_a_signed_mv = $&vos_a"
echo "reset_vos_b_signed_mv = $&vos_b"

* input capacitance of each op-amp at its unity-gain frequency, with the copies still bare
ac dec 50 1m 100meg
let cpin_a = imag(i(vpin_a)/v(pin_a))/(2*pi*frequency)
let cpin_b = imag(i(vpin_b)/v(pin_b))/(2*pi*frequency)
let bare_a = db(v(out_a)/v(inn_a))
let bare_b = db(v(out_b)/v(inn_b))
meas ac bare_ugf_a when bare_a=0 fall=1 > /dev/null
meas ac bare_ugf_b when bare_b=0 fall=1 > /dev/null
meas ac cgate_a find cpin_a at=bare_ugf_a > /dev/null
meas ac cgate_b find cpin_b at=bare_ugf_b > /dev/null
let cgate_a_ff = 1e15*cgate_a
let cgate_b_ff = 1e15*cgate_b
echo "reset_cgate_a_ff = $&cgate_a_ff"
echo "reset_cgate_b_ff = $&cgate_b_ff"
let value = cgate_a
alter csa_gate = $&value
let value = cgate_b
alter csb_gate = $&value

* loop gains through the fb switch, with the op-amps' own gates on the copies
ac dec 50 1m 100meg
let loop_a = -v(sa)/v(inn_a)
let loopdb_a = db(loop_a)
let loopph_a = 180/pi*cph(loop_a)
let loop_b = -v(sb)/v(inn_b)
let loopdb_b = db(loop_b)
let loopph_b = 180/pi*cph(loop_b)
meas ac reset_gain_a_db find loopdb_a at=0.01
meas ac ugf_a_hz when loopdb_a=0 fall=1
meas ac phase_a_deg find loopph_a at=ugf_a_hz
meas ac reset_gain_b_db find loopdb_b at=0.01
meas ac ugf_b_hz when loopdb_b=0 fall=1
meas ac phase_b_deg find loopph_b at=ugf_b_hz
let pm_a = 180 + phase_a_deg
let pm_b = 180 + phase_b_deg
let ugf_a = ugf_a_hz/1000
let ugf_b = ugf_b_hz/1000
echo "reset_pm_a_deg = $&pm_a"
echo "reset_pm_b_deg = $&pm_b"
echo "reset_ugf_a_khz = $&ugf_a"
echo "reset_ugf_b_khz = $&ugf_b"
.endc

.end
