# bbpd: a floating dummy drain stopped the operating point

**Tried.** The d input's dummy load, the twin of the reset NOR's ckg devices, was a lone PMOS and a
lone NMOS, each with its own drain node.

**Seen.** bbpd bench calibration run: "singular matrix: check node ...ndd2n", then no operating point.

**Cause.** The NMOS dummy's drain had no DC path when d was low (the models have no junction leakage).

**Fix.** The two dummies share one drain (an inverter on d), so that node always has a path. The bench
also sets `rshunt=1e12`, as the divider's own tests do, for the nodes of the copies' disabled legs.
