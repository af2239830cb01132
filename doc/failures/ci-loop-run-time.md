# CI ran out of time in the loop bench

**Tried:** the first whole CI run with the transistor loop bench at the three corners (pass 1 of 8 reference
cycles, then 20 cycles to settle and 40 held: about 290 ns of simulated time a corner).
**Seen:** CI stopped at its 7,200 s limit inside `signoff run`, after the tests and the lock check had
passed; no loop figure was printed.
**Cause:** the whole deck (562 MOS devices) takes about 21 s of one core a simulated nanosecond here
(`rusage`: 3.1 Newton iterations a 1 ps time point, 90 % of the time in the devices' load; KLU and looser
tolerances changed nothing), against the 8 s the plan's run-time budget assumed; and pass 1 was long because
the reference buffer's self-bias started from 0 V and took tens of cycles to settle (see
`loop-refbuf-self-bias-drift.md`).
**Fix:** every slow node starts settled, so pass 1 needs 2 reference cycles and pass 2 releases the loop
after about one; 16 cycles to settle and 40 held (about 235 ns a corner, about 95 minutes at typical with
other runs beside it). signoff starts its runs in the order of the rows, the ring's six first, so `.ci/run`
gives it nine slots and the three loop runs start at once. Still open: the loop bench alone is near
95 minutes a corner, over the 90 minutes wanted for the whole of CI; fewer MOS in the detector, the
reference buffer and the mux (their device budgets) would cut it.

**Again (CI's run of 21d15ed, 2026-12-21):** with the flow (58.5 minutes, two threads), the ripple bench (about 21
minutes a corner) and the bring-up (about 5 a corner) added, `.ci/run` took 109.6 minutes (822 minutes of CPU on
8 cores) against 90, and each loop run 81 to 82 minutes against 45. **Cause:** the runs start in the order of
the specification's rows, so the flow waits behind the model's six runs and the bring-up's three, and the loop's
three decks a corner (about 25 core-minutes each at 2 ps) share the cores with everything else for the first
hour. **Fixes made:** the model's DAC takes the logic's five code lines (the model bench at half its CPU, the
same figures), and the tests run beside the sign-off. **Still open:** the decks' cost (the loop's device count)
and the flow's router (signoff/pending, ci_run_time).
