The project's own layout checks: the ring query (rings.tcl), which is not built yet, and the capacitor-ratio check (capratio.py).

capratio.py holds the top plates of the extracted cdac (or of the caparray example cell) at 0 V in ngspice at tt, steps each bottom-plate line by 1 V in turn, and fails every line whose charge lies more than 0.5 unit from its binary weight, where the unit is the side's total over 2^bits. With `--crosscheck` each line's capacitance must also lie within 1 % of its MIM units and parasitic capacitors in the netlist, and `--report FILE` writes the capacitances for the sizing as Tcl.
