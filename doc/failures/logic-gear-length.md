# The gear ran one edge longer than asked

**Tried:** acquisition counted from `acq_cyc` down to 0 before tracking.
**Seen:** the whole logic's ngspice smoke deck: with `acq_cyc` = 4 the integrator took six steps of the gear's
alpha (16) with `preset`, five in the product flow.
**Cause:** a count from N down to 0 spans N + 1 cycles, and the edge at which `rst` is first seen low applies
the gear's gains too (as the loop wrapper does).
**Fix:** acquisition lasts `acq_cyc` filter updates: entered with `acq_cyc` - 1 (`acq_cyc` - 2 from `preset`,
whose first edge counts); 0 and 1 go to tracking at once. Both benches check the steps edge by edge.
