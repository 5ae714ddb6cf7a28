* rb_trimdac transfer through rb_opamp in unity gain, all 64 codes
.include ../circuits/rb_bias.spice
.include ../circuits/rb_opamp.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 1k
iref vdd iref 100n
rref vdd iref 1G
xbias vdd 0 iref vbn mode rb_bias

* full bias at 0, the sleep mode's half bias at 1
.param sleep=0
vmode mode_src 0 {sleep*vdd}
rmode mode_src mode 1k

* code and rounding lines, set by the loop below
vt0 b0 0 0
vt1 b1 0 0
vt2 b2 0 0
vt3 b3 0 0
vt4 b4 0 0
vt5 b5 0 0
vrnd brnd 0 0
rt0 b0 t0 1k
rt1 b1 t1 1k
rt2 b2 t2 1k
rt3 b3 t3 1k
rt4 b4 t4 1k
rt5 b5 t5 1k
rrnd brnd rnd 1k

* op-amp in unity gain, loaded by the integrating capacitor's worth of load
xdut vdd 0 vcm out out vbn t0 t1 t2 t3 t4 t5 rnd rb_opamp
xload out vcm sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

.option bypass=0

.control
set num_threads=1
setplot const
let vout = vector(64)
let code = 0
let b = 0
let bit = 0
let vhigh = 0
let vrnd_on = 0
op
let const.vhigh = v(vdd)

* op results land in a new plot each time, so the sweep keeps its vectors in const
while const.code < 64
  let const.b = const.code
  let const.bit = const.b - 2*floor(const.b/2)
  alter vt0 dc = const.bit*const.vhigh
  let const.b = floor(const.b/2)
  let const.bit = const.b - 2*floor(const.b/2)
  alter vt1 dc = const.bit*const.vhigh
  let const.b = floor(const.b/2)
  let const.bit = const.b - 2*floor(const.b/2)
  alter vt2 dc = const.bit*const.vhigh
  let const.b = floor(const.b/2)
  let const.bit = const.b - 2*floor(const.b/2)
  alter vt3 dc = const.bit*const.vhigh
  let const.b = floor(const.b/2)
  let const.bit = const.b - 2*floor(const.b/2)
  alter vt4 dc = const.bit*const.vhigh
  let const.b = floor(const.b/2)
  let const.bit = const.b - 2*floor(const.b/2)
  alter vt5 dc = const.bit*const.vhigh
  op
  let const.vout[const.code] = v(out)
  let const.code = const.code + 1
end

* rounding unit at code 100000, where the search makes its first test and the DAC is balanced
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = const.vhigh
alter vrnd dc = const.vhigh
op
let const.vrnd_on = v(out)
setplot const

* steps, input-referred: a higher code lowers the output
let steps = vout[0,62] - vout[1,63]
let step = (vout[0] - vout[63])/63
let ratio = steps/step
let stepmv = step*1000
let rangemv = (vout[0] - vout[63])*1000
let maxstep = vecmax(ratio)
let dnl = vecmax(abs(ratio - 1))
let rndlsb = (vrnd_on - vout[32])/step
let carry = ratio[31]
let vosmid = (vrnd_on - 0.9)*1000
let vosmidabs = abs(vosmid)
echo "step_mv = $&stepmv"
echo "range_mv = $&rangemv"
echo "max_step_lsb = $&maxstep"
echo "dnl_lsb = $&dnl"
echo "carry_step_lsb = $&carry"
echo "rnd_lsb = $&rndlsb"
echo "vos_mid_mv = $&vosmidabs"
echo "vos_mid_signed_mv = $&vosmid"
.endc

.end
