* redbiquad trim: power-up and the search of op-amp A alone
.include rig.inc

.param period=30.517578125u
.param tstep=1
* The run stops where op-amp B's search begins (sel_b rising). tstop only bounds a run in which it never does.
* The stop level lies above half of the highest supply and below the lowest, so the measure of the edge at half
* the supply always has its crossing inside the run.
.param tstop={140*period}

* Between clock edges the circuit settles within a few microseconds, so the step may grow to 2 us there,
* which still leaves points inside the 7 us windows of the offset measurements.
.tran 0.5u {tstop} 0 2u

.control
* ngspice drops the truncation-error tolerance to 1 for the whole circuit when it holds XSPICE devices, and the
* bridges and the co-simulated logic need no such care. 18 gives Gear the error tolerance that the usual trtol of 7
* gives the trapezoidal rule, whose error constant (1/12) is 2.7 times smaller than Gear's (2/9).
set xtrtol=18
save v(vdd) v(rstn) v(vcm) v(cm_a) v(sel_b) v(xbq.v1) v(trim_a5) v(trim_a4) v(trim_a3) v(trim_a2) v(trim_a1) v(trim_a0)
stop when v(sel_b) > 1.3
run

* edges
* cm_a rises at the start of each open-loop test and falls where the next bit's reset period starts, so its first
* rise ends the reset period at code 100000 and its sixth fall starts the hold period at the final code.
meas tran supply_v find v(vdd) at=100u
let half = supply_v/2
let period = 30.517578125e-6
meas tran t_release when v(rstn)=$&half rise=1
meas tran t_test when v(cm_a)=$&half rise=1
meas tran t_hold when v(cm_a)=$&half fall=6
meas tran t_next when v(sel_b)=$&half rise=1
let hold_periods = (t_next - t_hold)/period
let search_periods = (t_hold - t_test)/period
print hold_periods search_periods

* offsets before and after the search, in the last quarter of a period in unity gain
let out_a = v(xbq.v1) - v(vcm)
let from = t_test - 0.25*period
let to = t_test - 200n
meas tran vos0_a avg out_a from=$&from to=$&to
let from = t_hold + 0.75*period
let to = t_hold + period - 200n
meas tran vos_a avg out_a from=$&from to=$&to
let trim_untrimmed_mv = 1000*vos0_a
let trim_signed_mv = 1000*vos_a
let trim_vos_mv = abs(trim_signed_mv)
print trim_untrimmed_mv trim_signed_mv trim_vos_mv

* code in the hold period
let at = t_hold + 0.5*period
meas tran a5 find v(trim_a5) at=$&at
meas tran a4 find v(trim_a4) at=$&at
meas tran a3 find v(trim_a3) at=$&at
meas tran a2 find v(trim_a2) at=$&at
meas tran a1 find v(trim_a1) at=$&at
meas tran a0 find v(trim_a0) at=$&at
let trim_code = 32*(a5 gt half) + 16*(a4 gt half) + 8*(a3 gt half) + 4*(a2 gt half) + 2*(a1 gt half) + (a0 gt half)
print trim_code
.endc
.end
