set sizing(vfs) 1.8
set sizing(lsb_mv) 14.0625
