* model_caps_sleep_two_cells, rb_caps edited by hand
.subckt rb_caps cin_t cin_b cfb_t cfb_b c3_t c3_b cq_t cq_b cia_t cia_b cib_t cib_b cia_sleep_b cib_sleep_b vss

* unit cell 6.92 um square, 100 fF with the 0.15 um edge term
* mult sets the mismatch of the whole bank, m the number of cells
xcin cin_t cin_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=5 m=5
xcfb cfb_t cfb_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=5 m=5
xc3 c3_t c3_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=5 m=5
xcq cq_t cq_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=7 m=7
xcia cia_t cia_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=105 m=105
xcib cib_t cib_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=105 m=105
xcia_sleep cia_t cia_sleep_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=7.2 mult=5 m=5
xcib_sleep cib_t cib_sleep_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=5 m=5

* bottom plate to substrate, 1% of each capacitor
cw_cin cin_b vss 5f
cw_cfb cfb_b vss 5f
cw_c3 c3_b vss 5f
cw_cq cq_b vss 7f
cw_cia cia_b vss 105f
cw_cib cib_b vss 105f
cw_cia_sleep cia_sleep_b vss 5f
cw_cib_sleep cib_sleep_b vss 5f

.ends rb_caps
