The project's own layout checks: the ring query (rings.tcl) and the capacitor-ratio check (capratio.py).

rings.tcl is a Magic query that walks each named cell of build/mag down to every pair, mirror and capacitor array, and requires a closed tap ring of the right type around their devices, a dummy at each end of every row and a full dummy ring around every array. It is run from the project root as `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/rings.tcl CELL ...`, and it ends with `N passed, N failed` and exits with 1 on any failure.

capratio.py holds the top plates of the extracted cdac (or of the caparray example cell) at 0 V in ngspice at tt, steps each bottom-plate line by 1 V in turn, and fails every line whose charge lies more than 0.5 unit from its binary weight, where the unit is the side's total over 2^bits. With `--crosscheck` each line's capacitance must also lie within 1 % of its MIM units and parasitic capacitors in the netlist, and `--report FILE` writes the capacitances for the sizing as Tcl.
