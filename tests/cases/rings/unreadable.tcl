# a folder where the pair's file should be
draw::device dev_n_case n
draw::write
file mkdir [file join $draw::folder pair_n_case_d1.mag]
