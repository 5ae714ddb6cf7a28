* redbiquad filter: power-up, calibration, settling and a 200 mV step
.include rig.inc

.param period=30.517578125u
.param tstep={324.75*period}
.param tstop={528*period}

* Between clock edges the circuit settles within a few microseconds, so the step may grow to 2 us there,
* which still leaves points inside the 7 us windows of the offset measurements.
.tran 0.5u {tstop} 0 2u

.control
* ngspice drops the truncation-error tolerance to 1 for the whole circuit when it holds XSPICE devices, and the
* bridges and the co-simulated logic need no such care. 18 gives Gear the error tolerance that the usual trtol of 7
* gives the trapezoidal rule, whose error constant (1/12) is 2.7 times smaller than Gear's (2/9).
set xtrtol=18
save v(vdd) i(vsup) v(clk) v(rstn) v(run) v(vin) v(vout) v(vcm) v(xbq.v1)
+ v(trim_a5) v(trim_a4) v(trim_a3) v(trim_a2) v(trim_a1) v(trim_a0)
+ v(trim_b5) v(trim_b4) v(trim_b3) v(trim_b2) v(trim_b1) v(trim_b0)
run

* edges
meas tran supply_v find v(vdd) at=100u
let half = supply_v/2
let period = 30.517578125e-6
meas tran t_release when v(rstn)=$&half rise=1
meas tran t_run when v(run)=$&half rise=1
meas tran t_step when v(vin)=1.0 rise=1
let cal_periods = (t_run - t_release)/period
print cal_periods

* offsets after trim, in the last quarter of each hold period
let out_a = v(xbq.v1) - v(vcm)
let out_b = v(vout) - v(vcm)
let from = t_run - 109.25*period
let to = t_run - 109*period - 200n
meas tran vos_a avg out_a from=$&from to=$&to
let from = t_run - 0.25*period
let to = t_run - 200n
meas tran vos_b avg out_b from=$&from to=$&to
let vos_a_signed_mv = 1000*vos_a
let vos_b_signed_mv = 1000*vos_b
let vos_a_mv = abs(vos_a_signed_mv)
let vos_b_mv = abs(vos_b_signed_mv)
print vos_a_signed_mv vos_b_signed_mv vos_a_mv vos_b_mv

* offsets before trim, code 100000 at the end of the first reset period
let from = t_run - 217.25*period
let to = t_run - 217*period - 200n
meas tran vos0_a avg out_a from=$&from to=$&to
let from = t_run - 108.25*period
let to = t_run - 108*period - 200n
meas tran vos0_b avg out_b from=$&from to=$&to
let vos_a_untrimmed_mv = 1000*vos0_a
let vos_b_untrimmed_mv = 1000*vos0_b
print vos_a_untrimmed_mv vos_b_untrimmed_mv

* trim codes
let at = t_run + 10*period
meas tran a5 find v(trim_a5) at=$&at
meas tran a4 find v(trim_a4) at=$&at
meas tran a3 find v(trim_a3) at=$&at
meas tran a2 find v(trim_a2) at=$&at
meas tran a1 find v(trim_a1) at=$&at
meas tran a0 find v(trim_a0) at=$&at
meas tran b5 find v(trim_b5) at=$&at
meas tran b4 find v(trim_b4) at=$&at
meas tran b3 find v(trim_b3) at=$&at
meas tran b2 find v(trim_b2) at=$&at
meas tran b1 find v(trim_b1) at=$&at
meas tran b0 find v(trim_b0) at=$&at
let code_a = 32*(a5 gt half) + 16*(a4 gt half) + 8*(a3 gt half) + 4*(a2 gt half) + 2*(a1 gt half) + (a0 gt half)
let code_b = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
print code_a code_b

* power over 32 periods ending 8 before the step
let supply_w = -v(vdd)*i(vsup)
let from = t_run + 60*period
let to = t_run + 92*period
meas tran supply_avg avg supply_w from=$&from to=$&to
let power_uw = 1e6*supply_avg
print power_uw

* output excursion in the first 100 periods after run
* vout is read where the step measurement reads it, 100 ns ahead of each rising clock edge, so the switching
* glitches inside a period are left out.
let first = floor(t_run/period) + 1
let run_excursion_mv = 0
let k = 0
while k < 100
  let at = (first + k)*period - 100n
  meas tran excursion_sample find out_b at=$&at
  let sample_mv = 1000*abs(excursion_sample)
  let run_excursion_mv = 0.5*(run_excursion_mv + sample_mv + abs(run_excursion_mv - sample_mv))
  let k = k + 1
end
print run_excursion_mv

* waveform for the step measurement
set wr_singlescale
set wr_vecnames
wrdata filter_wave.txt v(clk) v(vin) v(vout)
.endc
.end
