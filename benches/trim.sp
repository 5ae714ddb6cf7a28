* redbiquad trim: power-up and the search of op-amp A alone
.include rig.inc

.param period=30.517578125u
.param tstep=1
.param tstop={115*period}

* Between clock edges the circuit settles within a few microseconds, so the step may grow to 2 us there,
* which still leaves points inside the 7 us windows of the offset measurements.
.tran 0.5u {tstop} 0 2u

.control
* ngspice drops the truncation-error tolerance to 1 for the whole circuit when it holds XSPICE devices, and the
* bridges and the co-simulated logic need no such care. 18 gives Gear the error tolerance that the usual trtol of 7
* gives the trapezoidal rule, whose error constant (1/12) is 2.7 times smaller than Gear's (2/9).
set xtrtol=18
save v(vdd) v(rstn) v(vcm) v(xbq.v1) v(trim_a5) v(trim_a4) v(trim_a3) v(trim_a2) v(trim_a1) v(trim_a0)
run

* Period k of the count starts k + 0.25 periods after the release, which falls in a low half-period.
meas tran supply_v find v(vdd) at=100u
let half = supply_v/2
let period = 30.517578125e-6
meas tran t_release when v(rstn)=$&half rise=1
let out_a = v(xbq.v1) - v(vcm)

let from = t_release + 2*period
let to = t_release + 2.25*period - 200n
meas tran vos0_a avg out_a from=$&from to=$&to
let from = t_release + 110*period
let to = t_release + 110.25*period - 200n
meas tran vos_a avg out_a from=$&from to=$&to
let trim_untrimmed_mv = 1000*vos0_a
let trim_signed_mv = 1000*vos_a
let trim_vos_mv = abs(trim_signed_mv)
print trim_untrimmed_mv trim_signed_mv trim_vos_mv

let at = t_release + 110.2*period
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
