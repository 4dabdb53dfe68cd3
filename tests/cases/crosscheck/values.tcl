set sizing(vfs) 1.8
set sizing(lsb_mv) 14.0625
set sizing(c_side_low_pf) 0.8366
set sizing(c_par_pf) 0.1816
set sizing(pedestal_hand_mv) 15.76
