* redbiquad sleep mode: the 250 Hz filter, a sleep edge, the 40 Hz filter with a 200 mV step, and the return
.include rig.inc

.param period=30.517578125u
* sleep rises 20 periods after run, the step comes 100 fclk periods after run in sleep mode, in the middle of
* fclk's low half, and sleep falls once the 201 output samples after the step are taken
.param tsleep={244.6*period}
.param tstep={1081.5*period}
.param twake={2290.6*period}
.param tstop={2515*period}

* Between clock edges the circuit settles within a few microseconds, so the step may grow to 2 us there.
.tran 0.5u {tstop} 0 2u

.control
* ngspice drops the truncation-error tolerance to 1 for the whole circuit when it holds XSPICE devices, so Gear
* gets 18, the error tolerance that the usual trtol of 7 gives the trapezoidal rule.
set xtrtol=18
save v(vdd) i(vsup) v(clk) v(rstn) v(sleep) v(run) v(sel_b) v(mode) v(fclk) v(vin) v(vout) v(vcm) v(xbq.v1)
run

* edges
meas tran supply_v find v(vdd) at=100u
let half = supply_v/2
let period = 30.517578125e-6
meas tran t_sleep when v(sleep)=$&half rise=1
meas tran t_wake when v(sleep)=$&half fall=1
meas tran t_run_sleep when v(run)=$&half rise=2
meas tran t_run_wake when v(run)=$&half rise=3
meas tran t_test_sleep when v(sel_b)=$&half rise=2
meas tran t_test_wake when v(sel_b)=$&half rise=3
meas tran t_step when v(vin)=1.0 rise=1
let recal_sleep_periods = (t_run_sleep - t_sleep)/period
let recal_wake_periods = (t_run_wake - t_wake)/period
print recal_sleep_periods recal_wake_periods

* offsets after trim, in the last quarter of each hold period
* A's hold period ends where sel_b rises for B's search, and B's where run rises.
let out_a = v(xbq.v1) - v(vcm)
let out_b = v(vout) - v(vcm)
let from = t_test_sleep - 0.25*period
let to = t_test_sleep - 200n
meas tran vos_a_sleep avg out_a from=$&from to=$&to
let from = t_run_sleep - 0.25*period
let to = t_run_sleep - 200n
meas tran vos_b_sleep avg out_b from=$&from to=$&to
let from = t_test_wake - 0.25*period
let to = t_test_wake - 200n
meas tran vos_a_wake avg out_a from=$&from to=$&to
let from = t_run_wake - 0.25*period
let to = t_run_wake - 200n
meas tran vos_b_wake avg out_b from=$&from to=$&to
let vos_a_sleep_signed_mv = 1000*vos_a_sleep
let vos_b_sleep_signed_mv = 1000*vos_b_sleep
let vos_a_wake_signed_mv = 1000*vos_a_wake
let vos_b_wake_signed_mv = 1000*vos_b_wake
let vos_a_sleep_mv = abs(vos_a_sleep_signed_mv)
let vos_b_sleep_mv = abs(vos_b_sleep_signed_mv)
let vos_a_wake_mv = abs(vos_a_wake_signed_mv)
let vos_b_wake_mv = abs(vos_b_wake_signed_mv)
print vos_a_sleep_signed_mv vos_b_sleep_signed_mv vos_a_wake_signed_mv vos_b_wake_signed_mv
print vos_a_sleep_mv vos_b_sleep_mv vos_a_wake_mv vos_b_wake_mv

* power over 8 fclk periods ending 8 before the step
let supply_w = -v(vdd)*i(vsup)
let to = t_step - 48*period
let from = to - 48*period
meas tran supply_avg avg supply_w from=$&from to=$&to
let power_sleep_uw = 1e6*supply_avg
print power_sleep_uw

* waveform for the step measurement
set wr_singlescale
set wr_vecnames
wrdata sleep_wave.txt v(fclk) v(vin) v(vout)
.endc
.end
