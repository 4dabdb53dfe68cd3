# a block with a device and a kit cell but no pair, mirror or array
draw::device dev_n_case n
draw::start plain_case
draw::place dev_n_case switch 1000 1000
draw::place sky130_fd_sc_hd__inv_1 kit 3000 1000
draw::write
