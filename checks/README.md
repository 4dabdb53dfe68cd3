The project's own layout checks: the ring query (rings.tcl) and the capacitor-ratio check (capratio). Neither is built yet.
