rb_latch: trip point, decision time at 1 mV and idle supply current

.param vcm=0.9 period=30.52u trf=20n
.param vstart=-16m vstep=1m valt=0
.csparam period={period}
.csparam vhalf={vdd/2}

* supplies
vdd vdd 0 {vdd}
vsense vdd vdd_latch 0

* vcm through the bench's 1 kOhm
vcm vcm_src 0 {vcm}
rcm vcm_src inn 1k

* op-amp output stand-in on its 2.5 pF load, through the on mux switch
* One level a clock period, changed half a period before each decision: a staircase of vstep,
* plus valt alternating -valt, +valt, ...
bop op_src 0 v={vcm} + {vstart} + {vstep}*floor(time/{period}) + {valt}*(2*(floor(time/{period}) - 2*floor(time/(2*{period}))) - 1)
rop op_src op 10k
cop op 0 2.5p
xmn op vdd inp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp op 0 inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock through 1 kOhm, 20 ns edges
vclk clk_src 0 pulse(0 {vdd} {period/2} {trf} {trf} {period/2-trf} {period})
rclk clk_src clk 1k

xdut vdd_latch 0 inp inn clk q rb_latch

* rb_drv stand-in
xl1n qb1 q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1p qb1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2n cmp qb1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2p cmp qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cload cmp 0 5f

* A 1 mV difference on 0.9 V is at the default reltol, so it is tightened here.
.option reltol=1e-5
.option bypass=0

.control
set num_threads=1
save v(clk) v(q) i(vsense)
let t1 = 0.6 * period
let t2 = 33 * period
let t3 = 21 * period
let t4 = 3 * period
let t5 = 2 * period
let t6 = 2.95 * period
let t7 = 1.5 * period + 2u
let t8 = 2 * period - 2u
let t9 = 2 * period + 2u
let t10 = 2.5 * period - 2u
set half = "$&vhalf"
set period = "$&period"
set t1 = "$&t1"
set t2 = "$&t2"
set t3 = "$&t3"
set t4 = "$&t4"
set t5 = "$&t5"
set t6 = "$&t6"
set t7 = "$&t7"
set t8 = "$&t8"
set t9 = "$&t9"
set t10 = "$&t10"

* coarse staircase, 1 mV steps from -16 mV
tran 50n $t2
meas tran t_coarse when v(q)=$half rise=1 td=$t1
let start = -16m + (floor(t_coarse / $period) - 1.5) * 1m
set start = "$&start"

* fine staircase, 0.1 mV steps
alterparam vstart = $start
alterparam vstep = 0.1m
reset
tran 50n $t3
meas tran t_fine when v(q)=$half rise=1 td=$t1
let trip = $start + (floor(t_fine / $period) - 0.5) * 0.1m
let trip_signed_mv = trip * 1e3
let offset_mv = abs(trip_signed_mv)
print trip_signed_mv offset_mv
set trip = "$&trip"

* -1 mV, +1 mV, -1 mV about the trip point
alterparam vstart = $trip
alterparam vstep = 0
alterparam valt = 1m
reset
tran 20n $t4
meas tran q_low1 find v(q) at=$period
meas tran q_high find v(q) at=$t5
meas tran q_low2 find v(q) at=$t6
meas tran t_rise trig v(clk) val=$half td=$period rise=1 targ v(q) val=$half td=$period rise=1
meas tran t_fall trig v(clk) val=$half td=$t5 rise=1 targ v(q) val=$half td=$t5 fall=1
meas tran i_high avg i(vsense) from=$t7 to=$t8
meas tran i_low avg i(vsense) from=$t9 to=$t10

let tdec_rise_ns = t_rise * 1e9
let tdec_fall_ns = t_fall * 1e9
let tdec_ns = max(tdec_rise_ns, tdec_fall_ns)
let idle_low_pa = abs(i_low) * 1e12
let idle_high_pa = abs(i_high) * 1e12
let idle_pa = max(idle_low_pa, idle_high_pa)
let q_ok = (q_low1 lt 0.1 * $half) * (q_high gt 1.9 * $half) * (q_low2 lt 0.1 * $half)
print tdec_rise_ns tdec_fall_ns tdec_ns idle_low_pa idle_high_pa idle_pa q_ok
.endc

.end
