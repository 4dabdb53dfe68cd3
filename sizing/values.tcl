# provisional values, to be replaced by the output of sizing/size.tcl
set sizing(unit_w) 1.2
set sizing(unit_l) 1.2
set sizing(th_n_dev) nfet_01v8_lvt
set sizing(th_p_dev) pfet_01v8_lvt
set sizing(th_fingers) 4
set sizing(th_s1_n_w) 20
set sizing(th_s1_n_l) 0.15
set sizing(th_s1_p_w) 40
set sizing(th_s1_p_l) 0.35
set sizing(th_s2_n_w) 20
set sizing(th_s2_n_l) 0.25
set sizing(th_s2_p_w) 40
set sizing(th_s2_p_l) 0.5
set sizing(th_clamp_dev) nfet_01v8
set sizing(th_clamp_w) 1
set sizing(th_clamp_l) 0.15
set sizing(th_inv) sky130_fd_sc_hd__inv_4
