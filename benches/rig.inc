* redbiquad bench rig: sources with real impedance, the filter, its next stage and the logic
.include ../circuits/rb_biquad.spice

* Device bypass stays off: at fs, 1.62 V, 0 C it flipped the enable flip-flop of rb_phases on a clock edge and
* dropped a phase. Gear integration, because the trapezoidal rule at the steps that trtol 7 allows rang on the
* 10 kOhm input node and, at ss_cold, flipped the same flip-flop on a 3.5 ns step across a clock edge.
.option bypass=0 method=gear

* supply, references and inputs
vsup vdd 0 pwl(0 0 20u {vdd})
vcmsrc vcm_src 0 pwl(0 0 20u 0.9)
rcm vcm_src vcm 1k
vinsrc vin_src 0 pwl(0 0 20u 0.9 {tstep} 0.9 {tstep+1u} 1.1)
rin vin_src vin 10k
iref vdd iref_n pwl(0 0 20u 100n)
rref vdd iref_n 1g
vclk clk_src 0 pulse(0 {vdd} {period} 20n 20n {period/2-20n} {period})
rclk clk_src clk 1k
* Reset is released in the low half of the fourth period, clear of any clock edge.
vrst rst_src 0 pwl(0 0 {3.75*period} 0 {3.75*period+20n} {vdd})
rrst rst_src rstn 1k
* sleep is high from power-up when the deck sets sleep=1, and a deck may raise it at tsleep and lower it at twake
.param sleep=0 tsleep=1 twake=2
vsleep sleep_src 0 pwl(0 0 20u {vdd*sleep} {tsleep} {vdd*sleep} {tsleep+20n} {vdd} {twake} {vdd} {twake+20n} {vdd*sleep})
rsleep sleep_src sleep 1k

* device under test
xbq vdd 0 vin vout vcm iref_n fclk mode
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ rnd_a rnd_b fb_a cm_a fb_b cm_b sel_b latch_clk run cmp ph1 ph1b ph2 ph2b rb_biquad

* next stage: 1 pF sampled on phase 2, while vout holds, and dumped on phase 1
* It takes its own supply, so that only the filter is in the power figure.
vnext vdd_next 0 pwl(0 0 20u {vdd})
xnext_sample vdd_next 0 vout next_in ph2 ph2b rb_tgate
xnext_dump vdd_next 0 vcm next_in ph1 ph1b rb_tgate
xnext_cap next_in 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* calibration logic
abridge_in [clk rstn sleep cmp] [clk_d rstn_d sleep_d cmp_d] to_logic
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
acal [clk_d rstn_d sleep_d cmp_d] [fclk_d mode_d done_d run_d latch_clk_d sel_b_d cm_b_d fb_b_d cm_a_d fb_a_d
+ rnd_b_d rnd_a_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d ta5_d ta4_d ta3_d ta2_d ta1_d ta0_d] cal
.model cal d_cosim simulation="$ROOT/build/rb_cal_cosim.so"
abridge_out [fclk_d mode_d run_d latch_clk_d sel_b_d cm_b_d fb_b_d cm_a_d fb_a_d rnd_b_d rnd_a_d
+ tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d ta5_d ta4_d ta3_d ta2_d ta1_d ta0_d]
+ [fclk mode run latch_clk sel_b cm_b fb_b cm_a fb_a rnd_b rnd_a
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=5n t_fall=5n)
