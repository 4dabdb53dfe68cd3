The project's own layout checks: the ring query (rings.tcl) and the capacitor-ratio check (capratio). The capacitor-ratio check is not built yet.

rings.tcl is a Magic query that walks each named cell of build/mag down to every pair, mirror and capacitor array, and requires a closed tap ring of the right type around their devices, a dummy at each end of every row and a full dummy ring around every array. It is run from the project root as `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/rings.tcl CELL ...`, and it ends with `N passed, N failed` and exits with 1 on any failure.
