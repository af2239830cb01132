# bbpd (lean core): early had not settled 150 ps after the reference edge at the slow corner

**Tried.** The lean detector with the master's later clock (cm about 55 ps after ckg at typical, 1.8 fF on
the slow inverter) and both latches on weak unclocked feedback (58 MOS).

**Seen.** Typical, N = 12: hysteresis back to 0, settle 102 ps. Slow corner (ss, 0.665 V, 100 C), N = 12:
the bench stopped: at the low end of the last bracket early was still 0 at +100 ps and 0.80 of vdd at
+150 ps (the bench asks 0.9), so the window could not be bounded.

**Cause.** The decision waits for cm, and cm had been pushed late to cover the weak-feedback master's slow
write (the master fought its own feedback); at the slow corner the wait, the fight in the slave and the
slave's output ran past the bench's reading time.

**Fix.** The master's feedback clocked (inverter and pass gate, 2 MOS more: the buffer then charges m1 with
nothing to overpower, and the master settles about 20 ps after ckg), cm back to about 42 ps after ckg
(1.2 fF), the slave kept on its weak feedback: 60 MOS.
