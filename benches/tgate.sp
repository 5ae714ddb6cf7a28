tgate bench: on-resistance, off leakage and charge injection of rb_tgate
.include ../circuits/rb_drv.spice
.include ../circuits/rb_tgate.spice

* The default gmin (1e-12 S) would add about 1 pA at every junction.
.option gmin=1e-15
.option bypass=0

vdd vdd 0 {vdd}
vss vss 0 0

* gate drive through rb_drv
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k
xdrv_on vdd vss hi on onb rb_drv
xdrv_off vdd vss lo off offb rb_drv

* on-resistance: 5 mV across the switch, at the level of vcm_src
vcm_src cm_src 0 0.9
rcm cm_src ra 1k
vprobe ra rloop 5m
rloop rloop rb 1k
xon vdd vss ra rb on onb rb_tgate

* off leakage from vcm to each rail
vleak_lo_src la_src 0 0.9
rleak_lo la_src la 1k
vrail_lo lb_src 0 0
rrail_lo lb_src lb 1k
xoff_lo vdd vss la lb off offb rb_tgate
vleak_hi_src ha_src 0 0.9
rleak_hi ha_src ha 1k
vrail_hi hb_src 0 {vdd}
rrail_hi hb_src hb 1k
xoff_hi vdd vss ha hb off offb rb_tgate

* off leakage from vcm to the far ends of a 0.5 V swing
vswing_lo_src sla_src 0 0.9
rswing_lo sla_src sla 1k
vend_lo slb_src 0 0.4
rend_lo slb_src slb 1k
xswing_lo vdd vss sla slb off offb rb_tgate
vswing_hi_src sha_src 0 0.9
rswing_hi sha_src sha 1k
vend_hi shb_src 0 1.4
rend_hi shb_src shb 1k
xswing_hi vdd vss sha shb off offb rb_tgate

* injection onto a 0.5 pF sampling capacitor, opened at 2 us
* the driver carries eight switches, its full load
vsw sw_src 0 pulse(0 {vdd} 100n 20n 20n 1.9u 10u)
rsw sw_src sw 1k
xdrv_sw vdd vss sw ph phb rb_drv
vcs_src cs_src 0 0.9
rcs cs_src cs_in 1k
xsample vdd vss cs_in cs ph phb rb_tgate
xcs cs vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=5 m=5
xdummy1 vdd vss cs_in cs_in ph phb rb_tgate
xdummy2 vdd vss cs_in cs_in ph phb rb_tgate
xdummy3 vdd vss cs_in cs_in ph phb rb_tgate
xdummy4 vdd vss cs_in cs_in ph phb rb_tgate
xdummy5 vdd vss cs_in cs_in ph phb rb_tgate
xdummy6 vdd vss cs_in cs_in ph phb rb_tgate
xdummy7 vdd vss cs_in cs_in ph phb rb_tgate

.control
set num_threads=1

op
let ron = (v(ra) - v(rb)) / abs(i(vprobe)) / 1e3
let leak_lo = abs(i(vleak_lo_src)) * 1e12
let leak_hi = abs(i(vleak_hi_src)) * 1e12
let leak = leak_lo
if leak_hi > leak_lo
  let leak = leak_hi
end
echo ron_kohm = $&ron
echo leak_lo_pa = $&leak_lo
echo leak_hi_pa = $&leak_hi
echo leak_pa = $&leak
let swing_lo = abs(i(vswing_lo_src)) * 1e12
let swing_hi = abs(i(vswing_hi_src)) * 1e12
let swing = swing_lo
if swing_hi > swing_lo
  let swing = swing_hi
end
echo leak_swing_pa = $&swing

* worst on-resistance over vcm +- 200 mV
dc vcm_src 0.7 1.1 0.01
let ron_sweep = (v(ra) - v(rb)) / abs(i(vprobe)) / 1e3
let ron_max = vecmax(ron_sweep)
echo ron_max_kohm = $&ron_max

tran 1n 3u
let v90 = v(vdd)[0] * 0.9
let v10 = v(vdd)[0] * 0.1
* helper measures go to /dev/null, so that only the figures are printed
meas tran t_rise trig v(ph) val=$&v10 rise=1 targ v(ph) val=$&v90 rise=1 > /dev/null
meas tran t_fall trig v(ph) val=$&v90 fall=1 targ v(ph) val=$&v10 fall=1 > /dev/null
meas tran v_on find v(cs) at=1.9u > /dev/null
meas tran v_off find v(cs) at=2.5u > /dev/null
let edge = t_rise
if t_fall > t_rise
  let edge = t_fall
end
let edge_ns = edge * 1e9
let inj = abs(v_off - v_on) * 1e3
echo drv_edge_ns = $&edge_ns
echo inj_mv = $&inj
.endc

.end
