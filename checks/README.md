The project's own layout checks: the ring query (rings.tcl) and the capacitor-ratio check (capratio). The capacitor-ratio check is not built yet.

rings.tcl runs in Magic on the .mag files that `make adc` writes to build/mag, and walks each named cell down to every pair, mirror and capacitor array. It requires that their devices (transistor diffusion, or the MIM shapes of an array) lie in a hole of a closed tap ring of the right type, found by an exact flood fill over the ring's rectangles, that every pair and mirror has a dummy at each end of its row, and that every array fills a regular grid whose outer ring holds only dummies. It prints one line for each instance checked or failed and ends with `N passed, N failed`, for example:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/rings.tcl ex_pair comparator
