# The reference-rate model's one-shot left vctl 45 mV off at some hops

**Tried:** the one-shot's switches (10 ohm on the poles' 200 fF) driven through real_to_v, which steps
without a breakpoint, in the model stepped at the reference rate.
**Seen:** at tt, N = 12, one of the ramp's two hops ran its hop cycle at -105 ps (-90, -54, -30 ... after),
the other at -16 ps; within the one-shot p1 and vctl swung 0.4 mV either side of vo from point to point, and
over the step in which the switches opened vctl jumped to 0.543 V and p1 to 0.476 V against vo at 0.498 V.
**Cause:** trap: with steps of 20 to 300 ps on a 2 ps time constant the closed switch's stiff mode is not
damped, and the step in which the switch opened (no breakpoint there) reused the closed switch's current at
its start, a charge of that swing over 10 ohm times half the step.
**Fix:** the one-shot's line reaches the switches through a dac_bridge (1 ps edges): its breakpoints at both
ends make the steps there backward Euler, which drops the old current. A 20 ps switch (100 ohm) also landed
cleanly but put 40 ps of lag into every hop (2.6 ps in the hop cycle); the breakpoints cost points only at
the one-shots (hops and search trials).
