* rb_opamp loop gain at unity feedback into the switched load of each integrator
.include ../circuits/rb_bias.spice
.include ../circuits/rb_opamp.spice
.include ../circuits/rb_tgate.spice
.include ../circuits/rb_drv.spice
.include ../circuits/rb_caps.spice
.include ../circuits/rb_latch.spice
.include loads.inc

.option bypass=0

* 250 Hz mode at 0, sleep mode at 1: the switched units in each Cint and half the bias
.param sleep=0

* supplies and references
vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 1k

* switch drives through the filter's own drivers
* Op-amp A integrates in phase 2 and op-amp B in phase 1. The filter is running, so the clear switches, the
* calibration switches and the latch clock are off and the latch mux passes v1.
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

* Each loop is closed at DC only. The inductor shorts out to inn at DC and is open at every frequency of
* interest, while the capacitor drives inn with the test signal, so the loop gain is -v(out)/v(inn). The
* source between inn and the op-amp's pin carries the op-amp's own input current, from which its input
* capacitance is read.
vac ac 0 dc 0 ac 1

* op-amp A under test, with its own bias
vmeas_a vdd vdd_a 0
iref_a vdd iref_a 100n
rref_a vdd iref_a 1G
xbias_a vdd 0 iref_a vbn_a sl rb_bias
xopa vdd_a 0 vcm pin_a v1 vbn_a t0 t1 t2 t3 t4 t5 rnd rb_opamp
vpin_a inn_a pin_a 0
lfb_a v1 inn_a 1e12
cinj_a inn_a ac 1

* load of A in phase 2
* sa is a copy of A's summing node. Its gate capacitor takes the value read from op-amp A's pin.
xload_a vdd 0 v1 sa vcm on onb off offb sl slb load_a
csa_gate sa 0 0
rsa sa vcm 1e12

* op-amp B under test, with its own bias
vmeas_b vdd vdd_b 0
iref_b vdd iref_b 100n
rref_b vdd iref_b 1G
xbias_b vdd 0 iref_b vbn_b sl rb_bias
xopb vdd_b 0 vcm pin_b vout vbn_b t0 t1 t2 t3 t4 t5 rnd rb_opamp
vpin_b inn_b pin_b 0
lfb_b vout inn_b 1e12
cinj_b inn_b ac 1

* load of B in phase 1
xload_b vdd 0 vout sb vcm on onb off offb sl slb load_b
csb_gate sb 0 0
rsb sb vcm 1e12

* op-amp B holding in phase 2, while the next stage samples vout
iref_h vdd iref_h 100n
rref_h vdd iref_h 1G
xbias_h vdd 0 iref_h vbn_h sl rb_bias
xoph vdd 0 vcm pin_h vout_h vbn_h t0 t1 t2 t3 t4 t5 rnd rb_opamp
vpin_h inn_h pin_h 0
lfb_h vout_h inn_h 1e12
cinj_h inn_h ac 1
xload_h vdd 0 vout_h sh vcm on onb off offb sl slb load_b_hold
csh_gate sh 0 0
rsh sh vcm 1e12

* the Cin bank alone, for the size of one unit cell at this corner
xunit c_unit 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rb_caps
vunit c_unit 0 dc 0 ac 1

.control
set num_threads=1
op
let ivdd_a = i(vmeas_a)*1e9
let ivdd_b = i(vmeas_b)*1e9
let vos_a = (v(v1)-v(vcm))*1000
let vos_b = (v(vout)-v(vcm))*1000
echo "ivdd_a_na = $&ivdd_a"
echo "ivdd_b_na = $&ivdd_b"
echo "vos_a_signed_mv = $&vos_a"
echo "vos_b_signed_mv = $&vos_b"

* input capacitance of each op-amp at its unity-gain frequency, with the copies still bare
ac dec 50 1m 100meg
let cpin_a = imag(i(vpin_a)/v(pin_a))/(2*pi*frequency)
let cpin_b = imag(i(vpin_b)/v(pin_b))/(2*pi*frequency)
let cpin_h = imag(i(vpin_h)/v(pin_h))/(2*pi*frequency)
let bare_a = db(v(v1)/v(inn_a))
let bare_b = db(v(vout)/v(inn_b))
let bare_h = db(v(vout_h)/v(inn_h))
meas ac bare_ugf_a when bare_a=0 fall=1 > /dev/null
meas ac bare_ugf_b when bare_b=0 fall=1 > /dev/null
meas ac bare_ugf_h when bare_h=0 fall=1 > /dev/null
meas ac cgate_a find cpin_a at=bare_ugf_a > /dev/null
meas ac cgate_b find cpin_b at=bare_ugf_b > /dev/null
meas ac cgate_b_hold find cpin_h at=bare_ugf_h > /dev/null
let cunit_all = imag(i(vunit))/(2*pi*frequency)
meas ac cin_bank find cunit_all at=1e3 > /dev/null
let cgate_a_ff = 1e15*cgate_a
let cgate_b_ff = 1e15*cgate_b
let cgate_b_hold_ff = 1e15*cgate_b_hold
let cin_ff = -1e15*cin_bank
echo "cgate_a_ff = $&cgate_a_ff"
echo "cgate_b_ff = $&cgate_b_ff"
echo "cgate_b_hold_ff = $&cgate_b_hold_ff"
echo "cin_ff = $&cin_ff"
let value = cgate_a
alter csa_gate = $&value
let value = cgate_b
alter csb_gate = $&value
let value = cgate_b_hold
alter csh_gate = $&value

* loop gains with the op-amps' own gates on the copies
ac dec 50 1m 100meg
let loop_a = -v(v1)/v(inn_a)
let loopdb_a = db(loop_a)
let loopph_a = 180/pi*cph(loop_a)
let loop_b = -v(vout)/v(inn_b)
let loopdb_b = db(loop_b)
let loopph_b = 180/pi*cph(loop_b)
let loop_h = -v(vout_h)/v(inn_h)
let loopdb_h = db(loop_h)
let loopph_h = 180/pi*cph(loop_h)
meas ac gain_a_db find loopdb_a at=0.01
meas ac ugf_a_hz when loopdb_a=0 fall=1
meas ac phase_a_deg find loopph_a at=ugf_a_hz
meas ac gain_b_db find loopdb_b at=0.01
meas ac ugf_b_hz when loopdb_b=0 fall=1
meas ac phase_b_deg find loopph_b at=ugf_b_hz
meas ac gain_b_hold_db find loopdb_h at=0.01
meas ac ugf_b_hold_hz when loopdb_h=0 fall=1
meas ac phase_b_hold_deg find loopph_h at=ugf_b_hold_hz
let pm_a = 180 + phase_a_deg
let pm_b = 180 + phase_b_deg
let pm_h = 180 + phase_b_hold_deg
let ugf_a = ugf_a_hz/1000
let ugf_b = ugf_b_hz/1000
let ugf_h = ugf_b_hold_hz/1000
echo "pm_a_deg = $&pm_a"
echo "pm_b_deg = $&pm_b"
echo "pm_b_hold_deg = $&pm_h"
echo "ugf_a_khz = $&ugf_a"
echo "ugf_b_khz = $&ugf_b"
echo "ugf_b_hold_khz = $&ugf_h"
.endc

.end
