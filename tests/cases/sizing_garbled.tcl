set sizing(th_n_dev) nfet_01v8_lvt
set sizing(th_fingers {2
