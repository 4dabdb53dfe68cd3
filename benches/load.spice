* array stand-in on one top plate, until the extracted cdac exists: 256 kit MIM units of the
* sized unit, which follow the corner, the range capacitor as an ideal capacitor, and ideal
* capacitors for the wiring and comparator allowances
.subckt plateload top bottom vss
xarray top bottom sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=256
crange top vss {c_range}
cextra top vss {c_extra}
.ends plateload
