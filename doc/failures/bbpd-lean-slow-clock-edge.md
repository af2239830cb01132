# bbpd (lean core): near a tie, early still moving 150 ps after the reference edge at the slow corner

**Tried.** The 60-device detector with the master's feedback clocked, cm about 42 ps after ckg (1.2 fF on the
slow inverter) and cmb made by a 1-fin, 42 nm inverter.

**Seen.** Typical: settle 91 ps, hysteresis 0, window 0.04 ps at N = 12 and 18. Slow corner, N = 12: settle
139 ps, all figures read. Slow corner, N = 18: the bench stopped: after an early decision, at the late end of
the last bracket early was still at 0.49 of vdd 150 ps after rp's edge (0.1 asked).

**Cause.** Three slow links in series after the arbiter: cm's delay, kept long though the clocked master no
longer needed it; cmb from a 1-fin, 42 nm inverter driving all the pass gates and cm's inverter, so both latch
clocks had slow edges and the slave opened late; and, near a tie, the arbiter's own resolution on top.

**Fix.** cmb from a 2-fin, 21 nm inverter (the delay stays in the slow inverter and its capacitor), the
capacitor cut to 0.8 fF: cm about 30 ps after ckg at typical and 49 ps at the slow corner, early about 17 ps
sooner (unit deck with ideal ck and d edges: 72 ps after ck at typical, 105 ps at the slow corner).
