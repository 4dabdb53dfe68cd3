The project's own layout checks: the ring query (rings.tcl), which is not built yet, and the capacitor-ratio check (capratio.py).

capratio.py holds the top plates of an extracted cdac, or of the caparray example cell, at 0 V in ngspice at tt and steps each bottom-plate line by 1 V in turn. A line whose charge on its top plate is more than 0.5 unit away from its binary weight fails, with the unit taken as the side's total over 2^bits. `--crosscheck` also compares each line's capacitance with the netlist's MIM units and parasitic capacitors to its top plate (1 % at most), and `--report FILE` writes the capacitances for the sizing as Tcl.
