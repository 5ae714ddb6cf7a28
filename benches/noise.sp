* redbiquad noise: each op-amp in its integrating configuration, B also holding, and the capacitors of the array
.include ../circuits/rb_bias.spice
.include ../circuits/rb_opamp.spice
.include ../circuits/rb_tgate.spice
.include ../circuits/rb_drv.spice
.include ../circuits/rb_caps.spice
.include ../circuits/rb_latch.spice
.include loads.inc

* KLU gives wrong .noise results, so the sparse solver
.option bypass=0 sparse

* 250 Hz mode at 0, sleep mode at 1: the switched units in each Cint and half the bias
.param sleep=0

* supplies and references
vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 1k

* switch drives, as in the filter's running state
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k
xdrv_on vdd 0 hi on onb rb_drv
xdrv_off vdd 0 lo off offb rb_drv
vmode mode_src 0 {sleep*vdd}
rmode mode_src mode 1k
xdrv_mode vdd 0 mode sl slb rb_drv

* trim code 100000, rounding unit off
rt5 hi t5 1k
rt4 lo t4 1k
rt3 lo t3 1k
rt2 lo t2 1k
rt1 lo t1 1k
rt0 lo t0 1k
rrnd lo rnd 1k

* op-amp A integrating in phase 2
* The integrator has no DC path of its own. The inductor sets the operating point and is open above 0.1 Hz.
iref_a vdd iref_a 100n
rref_a vdd iref_a 1G
xbias_a vdd 0 iref_a vbn_a sl rb_bias
vna inp_a vcm dc 0 ac 1
xopa vdd 0 inp_a sa v1 vbn_a t0 t1 t2 t3 t4 t5 rnd rb_opamp
xload_a vdd 0 v1 sa vcm on onb off offb sl slb load_a
lfb_a v1 sa 1e15

* op-amp B integrating in phase 1
iref_b vdd iref_b 100n
rref_b vdd iref_b 1G
xbias_b vdd 0 iref_b vbn_b sl rb_bias
vnb inp_b vcm dc 0 ac 1
xopb vdd 0 inp_b sb vout vbn_b t0 t1 t2 t3 t4 t5 rnd rb_opamp
xload_b vdd 0 vout sb vcm on onb off offb sl slb load_b
lfb_b vout sb 1e15

* op-amp B holding in phase 2, while the next stage samples vout
iref_h vdd iref_h 100n
rref_h vdd iref_h 1G
xbias_h vdd 0 iref_h vbn_h sl rb_bias
vnh inp_h vcm dc 0 ac 1
xoph vdd 0 inp_h sh vout_h vbn_h t0 t1 t2 t3 t4 t5 rnd rb_opamp
xload_h vdd 0 vout_h sh vcm on onb off offb sl slb load_b_hold
lfb_h vout_h sh 1e15

* capacitors of the array, each driven on its top plate with the bottom plate grounded
* The switched units count in each Cint only in sleep mode. In the 250 Hz mode their bottom plates follow the
* top plate, so they draw none of the current that is read.
xcaps c_in 0 c_fb 0 c_3 0 c_q 0 c_ia 0 c_ib 0 c_ia_sleep c_ib_sleep 0 rb_caps
vc_in c_in 0 dc 0 ac 1
vc_fb c_fb 0 dc 0 ac 1
vc_3 c_3 0 dc 0 ac 1
vc_q c_q 0 dc 0 ac 1
vc_ia c_ia 0 dc 0 ac 1
vc_ib c_ib 0 dc 0 ac 1
vc_ia_sleep c_ia_sleep 0 dc 0 ac {1-sleep}
vc_ib_sleep c_ib_sleep 0 dc 0 ac {1-sleep}

.control
set num_threads=1
op
let vos_a_mv = 1000*(v(v1) - v(vcm))
let vos_b_mv = 1000*(v(vout) - v(vcm))
print vos_a_mv vos_b_mv

ac lin 1 1k 1k
let scale = 1e15/(2*pi*1e3)
let cin_ff = scale*mag(i(vc_in))
let cfb_ff = scale*mag(i(vc_fb))
let c3_ff = scale*mag(i(vc_3))
let cq_ff = scale*mag(i(vc_q))
let cinta_ff = scale*mag(i(vc_ia))
let cintb_ff = scale*mag(i(vc_ib))
print cin_ff cfb_ff c3_ff cq_ff cinta_ff cintb_ff

set wr_singlescale
set wr_vecnames
noise v(v1) vna dec 20 0.1 100meg
setplot noise1
wrdata noise_a.txt onoise_spectrum inoise_spectrum
noise v(vout) vnb dec 20 0.1 100meg
setplot noise3
wrdata noise_b.txt onoise_spectrum inoise_spectrum
noise v(vout_h) vnh dec 20 0.1 100meg
setplot noise5
wrdata noise_b_hold.txt onoise_spectrum inoise_spectrum
.endc

.end
