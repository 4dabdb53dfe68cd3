Planted faults, one patch each for patch -p1, whose first lines say that it is a deliberate test bug. None is written yet.
