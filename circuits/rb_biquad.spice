* redbiquad: switched-capacitor Butterworth biquad with offset calibration
.include rb_opamp.spice
.include rb_bias.spice
.include rb_latch.spice
.include rb_phases.spice
.include rb_tgate.spice
.include rb_caps.spice
.include rb_drv.spice

.subckt rb_biquad vdd vss vin vout vcm iref fclk mode
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ rnd_a rnd_b fb_a cm_a fb_b cm_b sel_b latch_clk run cmp ph1 ph1b ph2 ph2b

* logic inputs
xdta5 vdd vss trim_a5 ta5 ta5b rb_drv
xdta4 vdd vss trim_a4 ta4 ta4b rb_drv
xdta3 vdd vss trim_a3 ta3 ta3b rb_drv
xdta2 vdd vss trim_a2 ta2 ta2b rb_drv
xdta1 vdd vss trim_a1 ta1 ta1b rb_drv
xdta0 vdd vss trim_a0 ta0 ta0b rb_drv
xdtb5 vdd vss trim_b5 tb5 tb5b rb_drv
xdtb4 vdd vss trim_b4 tb4 tb4b rb_drv
xdtb3 vdd vss trim_b3 tb3 tb3b rb_drv
xdtb2 vdd vss trim_b2 tb2 tb2b rb_drv
xdtb1 vdd vss trim_b1 tb1 tb1b rb_drv
xdtb0 vdd vss trim_b0 tb0 tb0b rb_drv
xdrnda vdd vss rnd_a rnda rndab rb_drv
xdrndb vdd vss rnd_b rndb rndbb rb_drv
xdfba vdd vss fb_a fba fbab rb_drv
xdcma vdd vss cm_a cma cmab rb_drv
xdfbb vdd vss fb_b fbb fbbb rb_drv
xdcmb vdd vss cm_b cmb cmbb rb_drv
xdsel vdd vss sel_b selb selbb rb_drv
xdlat vdd vss latch_clk latclk latclkb rb_drv
xdrun vdd vss run runi runib rb_drv
xdmode vdd vss mode modei modeib rb_drv

* bias and clocks
xbias vdd vss iref vbn modei rb_bias
xphases vdd vss fclk runi ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db clr clrb rb_phases

* integrator A: input, feedback from vout, damping
xopa vdd vss vcm sa v1 vbn ta0 ta1 ta2 ta3 ta4 ta5 rnda rb_opamp
xsw_in1 vdd vss vin nin_b ph1d ph1db rb_tgate
xsw_in2 vdd vss vcm nin_b ph2d ph2db rb_tgate
xsw_in3 vdd vss vcm nin_t ph1 ph1b rb_tgate
xsw_in4 vdd vss sa nin_t ph2 ph2b rb_tgate
xsw_fb1 vdd vss vout nfb_b ph2d ph2db rb_tgate
xsw_fb2 vdd vss vcm nfb_b ph1d ph1db rb_tgate
xsw_fb3 vdd vss vcm nfb_t ph1 ph1b rb_tgate
xsw_fb4 vdd vss sa nfb_t ph2 ph2b rb_tgate
xsw_q1 vdd vss v1 nq_b ph2d ph2db rb_tgate
xsw_q2 vdd vss vcm nq_b ph1d ph1db rb_tgate
xsw_q3 vdd vss vcm nq_t ph1 ph1b rb_tgate
xsw_q4 vdd vss sa nq_t ph2 ph2b rb_tgate

* integrator B: input from v1
xopb vdd vss vcm sb vout vbn tb0 tb1 tb2 tb3 tb4 tb5 rndb rb_opamp
xsw_31 vdd vss v1 n3_b ph2d ph2db rb_tgate
xsw_32 vdd vss vcm n3_b ph1d ph1db rb_tgate
xsw_33 vdd vss vcm n3_t ph2 ph2b rb_tgate
xsw_34 vdd vss sb n3_t ph1 ph1b rb_tgate

* clear state
* While the phases are stopped every switch above is open, so these hold both plates of each sampling
* capacitor at vcm to keep leakage from charging them during calibration.
xclr_in_b vdd vss vcm nin_b clr clrb rb_tgate
xclr_in_t vdd vss vcm nin_t clr clrb rb_tgate
xclr_fb_b vdd vss vcm nfb_b clr clrb rb_tgate
xclr_fb_t vdd vss vcm nfb_t clr clrb rb_tgate
xclr_q_b vdd vss vcm nq_b clr clrb rb_tgate
xclr_q_t vdd vss vcm nq_t clr clrb rb_tgate
xclr_3_b vdd vss vcm n3_b clr clrb rb_tgate
xclr_3_t vdd vss vcm n3_t clr clrb rb_tgate

* capacitor array
xcaps nin_t nin_b nfb_t nfb_b n3_t n3_b nq_t nq_b sa v1 sb vout nia_b nib_b vss rb_caps

* switched units of CintA and CintB
* Static while the filter runs: in sleep mode the bottom plates join the op-amp outputs, otherwise they sit on
* vcm. Only bottom plates are switched, so mode injects no charge into a summing node.
xsw_ia_out vdd vss v1 nia_b modei modeib rb_tgate
xsw_ia_cm vdd vss vcm nia_b modeib modei rb_tgate
xsw_ib_out vdd vss vout nib_b modei modeib rb_tgate
xsw_ib_cm vdd vss vcm nib_b modeib modei rb_tgate

* calibration switches
xfba vdd vss v1 sa fba fbab rb_tgate
xcma vdd vss vcm sa cma cmab rb_tgate
xfbb vdd vss vout sb fbb fbbb rb_tgate
xcmb vdd vss vcm sb cmb cmbb rb_tgate

* comparator and its input mux
xmux_a vdd vss v1 latin selbb selb rb_tgate
xmux_b vdd vss vout latin selb selbb rb_tgate
xlatch vdd vss latin vcm latclk q rb_latch
xdq vdd vss q cmp cmpb rb_drv

* estimated wire loads
cw_sa sa vss 5f
cw_sb sb vss 5f
cw_v1 v1 vss 20f
cw_vout vout vss 20f
cw_vcm vcm vss 20f
cw_vbn vbn vss 20f
cw_latin latin vss 5f
cw_ph1 ph1 vss 20f
cw_ph1b ph1b vss 20f
cw_ph2 ph2 vss 20f
cw_ph2b ph2b vss 20f
cw_ph1d ph1d vss 20f
cw_ph1db ph1db vss 20f
cw_ph2d ph2d vss 20f
cw_ph2db ph2db vss 20f
cw_clr clr vss 20f
cw_clrb clrb vss 20f
cw_modei modei vss 20f
cw_modeib modeib vss 20f
cw_nin_b nin_b vss 5f
cw_nin_t nin_t vss 5f
cw_nfb_b nfb_b vss 5f
cw_nfb_t nfb_t vss 5f
cw_nq_b nq_b vss 5f
cw_nq_t nq_t vss 5f
cw_n3_b n3_b vss 5f
cw_n3_t n3_t vss 5f
cw_nia_b nia_b vss 5f
cw_nib_b nib_b vss 5f
.ends rb_biquad
