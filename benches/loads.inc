* switched loads of the two op-amps, built from the filter's own parts
* sl and slb are the driven mode lines. The switched units of each Cint follow the mode as in rb_biquad: from
* the summing node to the op-amp output in sleep mode, to vcm otherwise.

* op-amp A in phase 2
* sa is A's summing node: CintA and CQ from v1, Cin from vcm, Cfb from vout, which sits still at vcm in this phase.
.subckt load_a vdd vss v1 sa vcm on onb off offb sl slb
xcaps_a nin_t nin_b nfb_t nfb_b n3_t n3_b nq_t nq_b sa v1 vcm vcm nia_b vcm vss rb_caps
xsw_ia_out vdd vss v1 nia_b sl slb rb_tgate
xsw_ia_cm vdd vss vcm nia_b slb sl rb_tgate
xsw_in1 vdd vss vcm nin_b off offb rb_tgate
xsw_in2 vdd vss vcm nin_b on onb rb_tgate
xsw_in3 vdd vss vcm nin_t off offb rb_tgate
xsw_in4 vdd vss sa nin_t on onb rb_tgate
xsw_fb1 vdd vss vcm nfb_b on onb rb_tgate
xsw_fb2 vdd vss vcm nfb_b off offb rb_tgate
xsw_fb3 vdd vss vcm nfb_t off offb rb_tgate
xsw_fb4 vdd vss sa nfb_t on onb rb_tgate
xsw_q1 vdd vss v1 nq_b on onb rb_tgate
xsw_q2 vdd vss vcm nq_b off offb rb_tgate
xsw_q3 vdd vss vcm nq_t off offb rb_tgate
xsw_q4 vdd vss sa nq_t on onb rb_tgate
xsw_31 vdd vss v1 n3_b on onb rb_tgate
xsw_32 vdd vss vcm n3_b off offb rb_tgate
xsw_33 vdd vss vcm n3_t on onb rb_tgate
xsw_34 vdd vss vcm n3_t off offb rb_tgate
xclr_in_b vdd vss vcm nin_b off offb rb_tgate
xclr_in_t vdd vss vcm nin_t off offb rb_tgate
xclr_fb_b vdd vss vcm nfb_b off offb rb_tgate
xclr_fb_t vdd vss vcm nfb_t off offb rb_tgate
xclr_q_b vdd vss vcm nq_b off offb rb_tgate
xclr_q_t vdd vss vcm nq_t off offb rb_tgate
xclr_3_b vdd vss vcm n3_b off offb rb_tgate
xclr_3_t vdd vss vcm n3_t off offb rb_tgate
xfba vdd vss v1 sa off offb rb_tgate
xcma vdd vss vcm sa off offb rb_tgate
xmux_a vdd vss v1 latin on onb rb_tgate
xmux_b vdd vss vcm latin off offb rb_tgate
xlatch vdd vss latin vcm off q rb_latch
cw_sa sa vss 5f
cw_v1 v1 vss 20f
cw_latin latin vss 5f
cw_nin_b nin_b vss 5f
cw_nin_t nin_t vss 5f
cw_nfb_b nfb_b vss 5f
cw_nfb_t nfb_t vss 5f
cw_nq_b nq_b vss 5f
cw_nq_t nq_t vss 5f
cw_n3_b n3_b vss 5f
cw_n3_t n3_t vss 5f
cw_nia_b nia_b vss 5f
.ends load_a

* op-amp B in phase 1
* sb is B's summing node: CintB from vout and C3 from vcm. v1 sits still at vcm in this phase, and the next stage,
* which samples on phase 2, hangs on vout through its open switch.
.subckt load_b vdd vss vout sb vcm on onb off offb sl slb
xcaps_b vcm vcm mfb_t mfb_b m3_t m3_b vcm vcm vcm vcm sb vout vcm mib_b vss rb_caps
xsw_ib_out vdd vss vout mib_b sl slb rb_tgate
xsw_ib_cm vdd vss vcm mib_b slb sl rb_tgate
xsw_b_fb1 vdd vss vout mfb_b off offb rb_tgate
xsw_b_fb2 vdd vss vcm mfb_b on onb rb_tgate
xsw_b_fb3 vdd vss vcm mfb_t on onb rb_tgate
xsw_b_fb4 vdd vss vcm mfb_t off offb rb_tgate
xsw_b_31 vdd vss vcm m3_b off offb rb_tgate
xsw_b_32 vdd vss vcm m3_b on onb rb_tgate
xsw_b_33 vdd vss vcm m3_t off offb rb_tgate
xsw_b_34 vdd vss sb m3_t on onb rb_tgate
xclr_b_fb_b vdd vss vcm mfb_b off offb rb_tgate
xclr_b_fb_t vdd vss vcm mfb_t off offb rb_tgate
xclr_b_3_b vdd vss vcm m3_b off offb rb_tgate
xclr_b_3_t vdd vss vcm m3_t off offb rb_tgate
xfbb vdd vss vout sb off offb rb_tgate
xcmb vdd vss vcm sb off offb rb_tgate
xmux_b_b vdd vss vout latin_b off offb rb_tgate
xmux_b_a vdd vss vcm latin_b on onb rb_tgate
xnext_sample vdd vss vout next_in off offb rb_tgate
xnext_dump vdd vss vcm next_in on onb rb_tgate
xnext_cap next_in vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_sb sb vss 5f
cw_vout vout vss 20f
cw_latin_b latin_b vss 5f
cw_mfb_b mfb_b vss 5f
cw_mfb_t mfb_t vss 5f
cw_m3_b m3_b vss 5f
cw_m3_t m3_t vss 5f
cw_mib_b mib_b vss 5f
.ends load_b

* op-amp B in phase 2
* B holds on CintB alone, while vout drives Cfb into A's summing node and the next stage samples it. sa is A's
* summing node with every capacitor that reaches it in this phase, and A's output v1 sits still at vcm, so A's
* switched units go to vcm in either mode.
.subckt load_b_hold vdd vss vout sb vcm on onb off offb sl slb
xcaps_h nin_t nin_b nfb_t nfb_b n3_t n3_b nq_t nq_b sa vcm sb vout nia_b nib_b vss rb_caps
xsw_ia_out vdd vss vcm nia_b sl slb rb_tgate
xsw_ia_cm vdd vss vcm nia_b slb sl rb_tgate
xsw_ib_out vdd vss vout nib_b sl slb rb_tgate
xsw_ib_cm vdd vss vcm nib_b slb sl rb_tgate
xsw_in1 vdd vss vcm nin_b off offb rb_tgate
xsw_in2 vdd vss vcm nin_b on onb rb_tgate
xsw_in3 vdd vss vcm nin_t off offb rb_tgate
xsw_in4 vdd vss sa nin_t on onb rb_tgate
xsw_fb1 vdd vss vout nfb_b on onb rb_tgate
xsw_fb2 vdd vss vcm nfb_b off offb rb_tgate
xsw_fb3 vdd vss vcm nfb_t off offb rb_tgate
xsw_fb4 vdd vss sa nfb_t on onb rb_tgate
xsw_q1 vdd vss vcm nq_b on onb rb_tgate
xsw_q2 vdd vss vcm nq_b off offb rb_tgate
xsw_q3 vdd vss vcm nq_t off offb rb_tgate
xsw_q4 vdd vss sa nq_t on onb rb_tgate
xsw_31 vdd vss vcm n3_b on onb rb_tgate
xsw_32 vdd vss vcm n3_b off offb rb_tgate
xsw_33 vdd vss vcm n3_t on onb rb_tgate
xsw_34 vdd vss sb n3_t off offb rb_tgate
xclr_in_b vdd vss vcm nin_b off offb rb_tgate
xclr_in_t vdd vss vcm nin_t off offb rb_tgate
xclr_fb_b vdd vss vcm nfb_b off offb rb_tgate
xclr_fb_t vdd vss vcm nfb_t off offb rb_tgate
xclr_q_b vdd vss vcm nq_b off offb rb_tgate
xclr_q_t vdd vss vcm nq_t off offb rb_tgate
xclr_3_b vdd vss vcm n3_b off offb rb_tgate
xclr_3_t vdd vss vcm n3_t off offb rb_tgate
xfba vdd vss vcm sa off offb rb_tgate
xcma vdd vss vcm sa off offb rb_tgate
xfbb vdd vss vout sb off offb rb_tgate
xcmb vdd vss vcm sb off offb rb_tgate
xmux_b_b vdd vss vout latin_b off offb rb_tgate
xmux_b_a vdd vss vcm latin_b on onb rb_tgate
xnext_sample vdd vss vout next_in on onb rb_tgate
xnext_dump vdd vss vcm next_in off offb rb_tgate
xnext_cap next_in vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_sa sa vss 5f
cw_sb sb vss 5f
cw_vout vout vss 20f
cw_latin_b latin_b vss 5f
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
.ends load_b_hold
