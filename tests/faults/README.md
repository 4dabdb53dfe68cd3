Planted faults, one patch each for patch -p1, whose first lines say that it is a deliberate test bug.
signoff applies each to a copy of the project, as its [[fault]] entry says:

| Patch | Fault | Caught by |
|---|---|---|
| dummy_deleted.patch | th without its dummy switch | spec:pedestal |
| tail_halved.patch | the comparator's tail halved | spec:decision_budget (a listed miss) |
| ring_cut.patch | 0.5 um of the tap ring of ex_pair erased | the ring query on ex_pair |
| msb_unit_short.patch | one unit of xbh7 left out of the cdac | the capacitor-ratio check |
| top_plate_short.patch | topx of the cdac shorted to vss | lvs on cdac |
