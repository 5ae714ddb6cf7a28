phases bench: rb_phases at 32.768 kHz, enabled after two periods and disabled after five
.include ../circuits/rb_tgate.spice
.include ../circuits/rb_phases.spice

.param period=30.517578125u
.param start=2u

vdd vdd 0 {vdd}
vss vss 0 0
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 1k

* clock and enable through 1 kOhm, 20 ns edges
* en rises 200 ns after the third rising clock edge and falls 200 ns after the sixth
vclk clk_src 0 pulse(0 {vdd} {start} 20n 20n {period/2-20n} {period})
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 {start+2*period+200n} 0 {start+2*period+220n} {vdd} {start+5*period+200n} {vdd} {start+5*period+220n} 0)
ren en_src en 1k

xdut vdd vss clk en ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db clr clrb rb_phases

* twelve switches on each phase, eight on clr
xload_ph1_1 vdd vss vcm vcm ph1 ph1b rb_tgate
xload_ph1_2 vdd vss vcm vcm ph1 ph1b rb_tgate
xload_ph1_3 vdd vss vcm vcm ph1 ph1b rb_tgate
xload_ph1_4 vdd vss vcm vcm ph1 ph1b rb_tgate
xload_ph1_5 vdd vss vcm vcm ph1 ph1b rb_tgate
xload_ph1_6 vdd vss vcm vcm ph1 ph1b rb_tgate
xload_ph1_7 vdd vss vcm vcm ph1 ph1b rb_tgate
xload_ph1_8 vdd vss vcm vcm ph1 ph1b rb_tgate
xload_ph1_9 vdd vss vcm vcm ph1 ph1b rb_tgate
xload_ph1_10 vdd vss vcm vcm ph1 ph1b rb_tgate
xload_ph1_11 vdd vss vcm vcm ph1 ph1b rb_tgate
xload_ph1_12 vdd vss vcm vcm ph1 ph1b rb_tgate
xload_ph2_1 vdd vss vcm vcm ph2 ph2b rb_tgate
xload_ph2_2 vdd vss vcm vcm ph2 ph2b rb_tgate
xload_ph2_3 vdd vss vcm vcm ph2 ph2b rb_tgate
xload_ph2_4 vdd vss vcm vcm ph2 ph2b rb_tgate
xload_ph2_5 vdd vss vcm vcm ph2 ph2b rb_tgate
xload_ph2_6 vdd vss vcm vcm ph2 ph2b rb_tgate
xload_ph2_7 vdd vss vcm vcm ph2 ph2b rb_tgate
xload_ph2_8 vdd vss vcm vcm ph2 ph2b rb_tgate
xload_ph2_9 vdd vss vcm vcm ph2 ph2b rb_tgate
xload_ph2_10 vdd vss vcm vcm ph2 ph2b rb_tgate
xload_ph2_11 vdd vss vcm vcm ph2 ph2b rb_tgate
xload_ph2_12 vdd vss vcm vcm ph2 ph2b rb_tgate
xload_ph1d_1 vdd vss vcm vcm ph1d ph1db rb_tgate
xload_ph1d_2 vdd vss vcm vcm ph1d ph1db rb_tgate
xload_ph1d_3 vdd vss vcm vcm ph1d ph1db rb_tgate
xload_ph1d_4 vdd vss vcm vcm ph1d ph1db rb_tgate
xload_ph1d_5 vdd vss vcm vcm ph1d ph1db rb_tgate
xload_ph1d_6 vdd vss vcm vcm ph1d ph1db rb_tgate
xload_ph1d_7 vdd vss vcm vcm ph1d ph1db rb_tgate
xload_ph1d_8 vdd vss vcm vcm ph1d ph1db rb_tgate
xload_ph1d_9 vdd vss vcm vcm ph1d ph1db rb_tgate
xload_ph1d_10 vdd vss vcm vcm ph1d ph1db rb_tgate
xload_ph1d_11 vdd vss vcm vcm ph1d ph1db rb_tgate
xload_ph1d_12 vdd vss vcm vcm ph1d ph1db rb_tgate
xload_ph2d_1 vdd vss vcm vcm ph2d ph2db rb_tgate
xload_ph2d_2 vdd vss vcm vcm ph2d ph2db rb_tgate
xload_ph2d_3 vdd vss vcm vcm ph2d ph2db rb_tgate
xload_ph2d_4 vdd vss vcm vcm ph2d ph2db rb_tgate
xload_ph2d_5 vdd vss vcm vcm ph2d ph2db rb_tgate
xload_ph2d_6 vdd vss vcm vcm ph2d ph2db rb_tgate
xload_ph2d_7 vdd vss vcm vcm ph2d ph2db rb_tgate
xload_ph2d_8 vdd vss vcm vcm ph2d ph2db rb_tgate
xload_ph2d_9 vdd vss vcm vcm ph2d ph2db rb_tgate
xload_ph2d_10 vdd vss vcm vcm ph2d ph2db rb_tgate
xload_ph2d_11 vdd vss vcm vcm ph2d ph2db rb_tgate
xload_ph2d_12 vdd vss vcm vcm ph2d ph2db rb_tgate
xload_clr_1 vdd vss vcm vcm clr clrb rb_tgate
xload_clr_2 vdd vss vcm vcm clr clrb rb_tgate
xload_clr_3 vdd vss vcm vcm clr clrb rb_tgate
xload_clr_4 vdd vss vcm vcm clr clrb rb_tgate
xload_clr_5 vdd vss vcm vcm clr clrb rb_tgate
xload_clr_6 vdd vss vcm vcm clr clrb rb_tgate
xload_clr_7 vdd vss vcm vcm clr clrb rb_tgate
xload_clr_8 vdd vss vcm vcm clr clrb rb_tgate

.option bypass=0

.control
set num_threads=1
tran 2n 172u

let per = 30.517578125e-6
let t0 = 2e-6
let vh = v(vdd)[0] / 2

* Three ph2 pulses (from 2.5 periods) and three ph1 pulses (from 3 periods) are expected,
* edges taken at half supply. Helper measures go to /dev/null, so that only the figures are printed.
meas tran ph2_rise1 when v(ph2)=$&vh rise=1 > /dev/null
meas tran ph2_fall1 when v(ph2)=$&vh fall=1 > /dev/null
meas tran ph2_rise2 when v(ph2)=$&vh rise=2 > /dev/null
meas tran ph2_fall2 when v(ph2)=$&vh fall=2 > /dev/null
meas tran ph1_rise2 when v(ph1)=$&vh rise=2 > /dev/null
meas tran ph1_fall2 when v(ph1)=$&vh fall=2 > /dev/null
meas tran ph1_rise3 when v(ph1)=$&vh rise=3 > /dev/null
meas tran ph1_fall3 when v(ph1)=$&vh fall=3 > /dev/null
meas tran ph1d_fall3 when v(ph1d)=$&vh fall=3 > /dev/null
meas tran clr_fall when v(clr)=$&vh fall=1 > /dev/null
meas tran clr_rise when v(clr)=$&vh rise=1 > /dev/null

* gaps, both orders, at two clock edges each
meas tran gap12_a trig v(ph1) val=$&vh fall=1 targ v(ph2) val=$&vh rise=2 > /dev/null
meas tran gap12_b trig v(ph1) val=$&vh fall=2 targ v(ph2) val=$&vh rise=3 > /dev/null
meas tran gap21_a trig v(ph2) val=$&vh fall=1 targ v(ph1) val=$&vh rise=1 > /dev/null
meas tran gap21_b trig v(ph2) val=$&vh fall=3 targ v(ph1) val=$&vh rise=3 > /dev/null
meas tran gap12d_a trig v(ph1d) val=$&vh fall=1 targ v(ph2d) val=$&vh rise=2 > /dev/null
meas tran gap12d_b trig v(ph1d) val=$&vh fall=2 targ v(ph2d) val=$&vh rise=3 > /dev/null
meas tran gap21d_a trig v(ph2d) val=$&vh fall=1 targ v(ph1d) val=$&vh rise=1 > /dev/null
meas tran gap21d_b trig v(ph2d) val=$&vh fall=3 targ v(ph1d) val=$&vh rise=3 > /dev/null
meas tran cross12 trig v(ph1d) val=$&vh fall=1 targ v(ph2) val=$&vh rise=2 > /dev/null
meas tran cross21 trig v(ph2d) val=$&vh fall=1 targ v(ph1) val=$&vh rise=1 > /dev/null
meas tran delay1 trig v(ph1) val=$&vh fall=2 targ v(ph1d) val=$&vh fall=2 > /dev/null
meas tran delay2 trig v(ph2) val=$&vh fall=2 targ v(ph2d) val=$&vh fall=2 > /dev/null

* supply current over two whole periods of running
let ta = t0 + 3 * per
let tb = t0 + 5 * per
meas tran ivdd avg i(vdd) from=$&ta to=$&tb > /dev/null

* and over one period stopped, with the clock running
let tc = t0 + 0.5 * per
let td = t0 + 1.5 * per
meas tran iidle avg i(vdd) from=$&tc to=$&td > /dev/null

* every phase low before the first phase and after the last
let tw = t0 + 2.5 * per - 1e-6
let tz = t0 + 5.5 * per + 1e-6
meas tran before1 max v(ph1) from=0 to=$&tw > /dev/null
meas tran before2 max v(ph2) from=0 to=$&tw > /dev/null
meas tran before1d max v(ph1d) from=0 to=$&tw > /dev/null
meas tran before2d max v(ph2d) from=0 to=$&tw > /dev/null
meas tran after1 max v(ph1) from=$&tz to=172u > /dev/null
meas tran after2 max v(ph2) from=$&tz to=172u > /dev/null
meas tran after1d max v(ph1d) from=$&tz to=172u > /dev/null
meas tran after2d max v(ph2d) from=$&tz to=172u > /dev/null

let gaps = vector(8)
let gaps[0] = gap12_a
let gaps[1] = gap12_b
let gaps[2] = gap21_a
let gaps[3] = gap21_b
let gaps[4] = gap12d_a
let gaps[5] = gap12d_b
let gaps[6] = gap21d_a
let gaps[7] = gap21d_b
let nonoverlap_ns = vecmin(gaps) * 1e9
let crosses = vector(2)
let crosses[0] = cross12
let crosses[1] = cross21
let cross_ns = vecmin(crosses) * 1e9
let delays = vector(2)
let delays[0] = delay1
let delays[1] = delay2
let delay_ns = vecmin(delays) * 1e9

* the first ph2 and the last ph1 against whole ones
let width2 = ph2_fall2 - ph2_rise2
let width1 = ph1_fall2 - ph1_rise2
let first_ns = abs(width2 - (ph2_fall1 - ph2_rise1)) * 1e9
let last_ns = abs(width1 - (ph1_fall3 - ph1_rise3)) * 1e9
let width_us = width2 * 1e6
let clr_lead_ns = (ph2_rise1 - clr_fall) * 1e9
let clr_lag_ns = (clr_rise - ph1d_fall3) * 1e9

let idles = vector(8)
let idles[0] = before1
let idles[1] = before2
let idles[2] = before1d
let idles[3] = before2d
let idles[4] = after1
let idles[5] = after2
let idles[6] = after1d
let idles[7] = after2d
let idle_mv = vecmax(idles) * 1e3
let ivdd_na = abs(ivdd) * 1e9
let iidle_na = abs(iidle) * 1e9

echo nonoverlap_ns = $&nonoverlap_ns
echo cross_ns = $&cross_ns
echo delay_ns = $&delay_ns
echo first_ns = $&first_ns
echo last_ns = $&last_ns
echo width_us = $&width_us
echo clr_lead_ns = $&clr_lead_ns
echo clr_lag_ns = $&clr_lag_ns
echo idle_mv = $&idle_mv
echo ivdd_na = $&ivdd_na
echo iidle_na = $&iidle_na
.endc

.end
