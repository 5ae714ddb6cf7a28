* redbiquad model bench: the filter in the 250 Hz mode at preset trim codes, from zero state through a 200 mV step
.include ../circuits/rb_biquad.spice

* Numerics of the filter deck: bypass off, Gear at the truncation tolerance that 7 gives the trapezoidal rule.
* No XSPICE device is present, so trtol itself applies.
.option bypass=0 method=gear trtol=18

.param period=30.517578125u
.param code_a=29
.param code_b=29
* run is seen on the falling edge of period 2, so phase 2 of that period is the first one that runs. The step
* falls 0.75 period ahead of the 17th input sample, and the last output sample is taken before the edge at 219.
.param trun={2.25*period}
.param tstep={17.75*period}
.param tstop={219*period+1u}
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* The circuit starts from its operating point, with both op-amps in unity gain and every sampling capacitor
* cleared, which is the model's zero state.
.tran 0.5u {tstop} 0 2u

* supply, references and inputs
vsup vdd 0 {vdd}
vcmsrc vcm_src 0 0.9
rcm vcm_src vcm 1k
vinsrc vin_src 0 pwl(0 0.9 {tstep} 0.9 {tstep+1u} 1.1)
rin vin_src vin 10k
iref vdd iref_n 100n
rref vdd iref_n 1g
vclk clk_src 0 pulse(0 {vdd} {period} 20n 20n {period/2-20n} {period})
rclk clk_src clk 1k

* logic pins
vfb fb_src 0 pwl(0 {vdd} {trun} {vdd} {trun+20n} 0)
rfb_a fb_src fb_a 1k
rfb_b fb_src fb_b 1k
vrun run_src 0 pwl(0 0 {trun} 0 {trun+20n} {vdd})
rrun run_src run 1k
vlow low_src 0 0
rcm_a low_src cm_a 1k
rcm_b low_src cm_b 1k
rrnd_a low_src rnd_a 1k
rrnd_b low_src rnd_b 1k
rsel_b low_src sel_b 1k
rlatch_clk low_src latch_clk 1k
rmode low_src mode 1k

* trim codes
vta5 ta5_src 0 {vdd*bit(code_a, 5)}
vta4 ta4_src 0 {vdd*bit(code_a, 4)}
vta3 ta3_src 0 {vdd*bit(code_a, 3)}
vta2 ta2_src 0 {vdd*bit(code_a, 2)}
vta1 ta1_src 0 {vdd*bit(code_a, 1)}
vta0 ta0_src 0 {vdd*bit(code_a, 0)}
rta5 ta5_src trim_a5 1k
rta4 ta4_src trim_a4 1k
rta3 ta3_src trim_a3 1k
rta2 ta2_src trim_a2 1k
rta1 ta1_src trim_a1 1k
rta0 ta0_src trim_a0 1k
vtb5 tb5_src 0 {vdd*bit(code_b, 5)}
vtb4 tb4_src 0 {vdd*bit(code_b, 4)}
vtb3 tb3_src 0 {vdd*bit(code_b, 3)}
vtb2 tb2_src 0 {vdd*bit(code_b, 2)}
vtb1 tb1_src 0 {vdd*bit(code_b, 1)}
vtb0 tb0_src 0 {vdd*bit(code_b, 0)}
rtb5 tb5_src trim_b5 1k
rtb4 tb4_src trim_b4 1k
rtb3 tb3_src trim_b3 1k
rtb2 tb2_src trim_b2 1k
rtb1 tb1_src trim_b1 1k
rtb0 tb0_src trim_b0 1k

* device under test
* In the 250 Hz mode the phases run on clk itself.
xbq vdd 0 vin vout vcm iref_n clk mode
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ rnd_a rnd_b fb_a cm_a fb_b cm_b sel_b latch_clk run cmp ph1 ph1b ph2 ph2b rb_biquad

* next stage: 1 pF sampled on phase 2 and dumped on phase 1, as in the filter bench
xnext_sample vdd 0 vout next_in ph2 ph2b rb_tgate
xnext_dump vdd 0 vcm next_in ph1 ph1b rb_tgate
xnext_cap next_in 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
save v(clk) v(vin) v(vcm) v(vout)
run
meas tran t_step when v(vin)=1.0 rise=1
set wr_singlescale
set wr_vecnames
wrdata model_filter_wave.txt v(clk) v(vin) v(vcm) v(vout)
.endc
.end
