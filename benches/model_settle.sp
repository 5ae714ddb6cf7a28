* rb_opamp slewing and settling as an integrator on the filter's capacitors in the 250 Hz mode, at a preset trim code
.include ../circuits/rb_bias.spice
.include ../circuits/rb_opamp.spice
.include ../circuits/rb_tgate.spice
.include ../circuits/rb_drv.spice
.include ../circuits/rb_caps.spice

* The small step is settled when 17 uV are left, which the default tolerances would not resolve.
.option bypass=0 method=gear reltol=1e-6

.param code=29
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
* Unity-gain reset until topen. Then a 400 mV step into each integrator and back, first the slewing one.
.param topen=20u
.param tdown=30u
.param tup=70u
.param tsmall=110u
.param tback=150u
.param tstop=190u
.tran 20n {tstop} 0 50n

* supplies, references and the preset code
vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 1k
vt5 t5_src 0 {vdd*bit(code, 5)}
vt4 t4_src 0 {vdd*bit(code, 4)}
vt3 t3_src 0 {vdd*bit(code, 3)}
vt2 t2_src 0 {vdd*bit(code, 2)}
vt1 t1_src 0 {vdd*bit(code, 1)}
vt0 t0_src 0 {vdd*bit(code, 0)}
rt5 t5_src t5 1k
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k
vrnd rnd_src 0 0
rrnd rnd_src rnd 1k

* reset switches through the filter's own drivers
vfb fb_src 0 pwl(0 {vdd} {topen} {vdd} {topen+20n} 0)
rfb fb_src fb_in 1k
xdrv vdd 0 fb_in fb fbb rb_drv

* slewing integrator
* CintA integrates from the output onto the summing node and CintB takes the step, so the output swings by as
* much as the input. The other capacitors sit on vcm. Both switched banks hang from sum_s to vcm, as in the 250 Hz
* mode, because CintB's top plate is on sum_s as well.
iref_s vdd iref_s 100n
rref_s vdd iref_s 1G
xbias_s vdd 0 iref_s vbn_s 0 rb_bias
xop_s vdd 0 vcm sum_s out_s vbn_s t0 t1 t2 t3 t4 t5 rnd rb_opamp
xcaps_s vcm vcm vcm vcm vcm vcm vcm vcm sum_s out_s sum_s drive_s vcm vcm 0 rb_caps
vdrive_s drive_s_src 0 pwl(0 0.9 {tdown} 0.9 {tdown+20n} 1.3 {tup} 1.3 {tup+20n} 0.9)
rdrive_s drive_s_src drive_s 1k
xfb_s vdd 0 out_s sum_s fb fbb rb_tgate
cw_sum_s sum_s 0 5f
cw_out_s out_s 0 20f

* integrator A as it stands in phase 2
* CintA and CQ from the output, Cin taking the step and Cfb from vcm on the summing node, CintA's switched bank
* from the summing node to vcm, and C3 loading the output
iref_i vdd iref_i 100n
rref_i vdd iref_i 1G
xbias_i vdd 0 iref_i vbn_i 0 rb_bias
xop_i vdd 0 vcm sum_i out_i vbn_i t0 t1 t2 t3 t4 t5 rnd rb_opamp
xcaps_i sum_i drive_i sum_i vcm vcm out_i sum_i out_i sum_i out_i vcm vcm vcm vcm 0 rb_caps
vdrive_i drive_i_src 0 pwl(0 0.9 {tsmall} 0.9 {tsmall+20n} 1.3 {tback} 1.3 {tback+20n} 0.9)
rdrive_i drive_i_src drive_i 1k
xfb_i vdd 0 out_i sum_i fb fbb rb_tgate
cw_sum_i sum_i 0 5f
cw_out_i out_i 0 20f

.control
save v(out_s) v(out_i)
run
set wr_singlescale
set wr_vecnames
wrdata model_settle_wave.txt v(out_s) v(out_i)
.endc
.end
