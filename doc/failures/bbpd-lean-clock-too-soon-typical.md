# bbpd (lean core): cm 30 ps after ckg is too soon at typical

**Tried.** The 60-device detector with cmb from a 2-fin inverter and 0.8 fF on the slow inverter (cm about
30 ps after ckg at typical, 49 ps at the slow corner), to let early settle in time at the slow corner.

**Seen.** Slow corner: settle 111 ps, hysteresis 0, at N = 12 and 18. Typical: hysteresis 0.079 ps (N = 12)
and 0.040 ps (N = 18), and the skew 0.5 ps lower than with cm 42 ps after ckg (2.41 against 2.97 ps at N = 12);
the skew against the mux's output zero went from 0.46 to -0.03 ps.

**Cause.** Near a tie the NOR arbiter takes 10 to 15 ps to resolve at typical, the buffer and the master a few
more; with cm 30 ps after ckg the master sometimes closed on an unfinished decision, which leans to the
arbiter's reset state (late) and lets the slave's kick reach it: the same race as the first lean trial, smaller.
Both the flip point and the hysteresis then come from the race, not from the balance of the two paths.

**Fix (to run).** Keep the sharp cmb driver and put the slow inverter's capacitor back to 1.2 fF (cm about
38 to 40 ps after ckg at typical, about 60 ps at the slow corner), then check the slow corner's settling near a
tie (150 ps, the bench's reading time) and the typical corner's hysteresis at N = 12 and 18.
