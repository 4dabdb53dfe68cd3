* th in hold with the X top plate at the common mode, operating point of the devices on that plate
* benches/crosscheck.py writes kit.spice (the kit's models at tt, the standard cells and cells/th.spice)
* and probes.spice (the op analysis and what it prints) into the run folder
.include kit.spice

.param vdd=1.8 vcm={vdd / 2}

vdd vdd 0 {vdd}
vss vss 0 0
vp vinp 0 {vcm}
vn vinn 0 {vcm}
vtrk trk 0 0
vx topx 0 {vcm}
vy topy 0 {vcm}
xdut vinp vinn trk topx topy vdd vss th

.include probes.spice
.end
