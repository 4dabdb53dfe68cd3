Planted faults, one patch each for patch -p1, whose first lines say that it is a deliberate test bug.
signoff applies each to a copy of the project, as its [[fault]] entry says: dummy_deleted.patch (th
without its dummy switch, spec:pedestal) and tail_halved.patch (the comparator's tail halved,
spec:decision_budget).
