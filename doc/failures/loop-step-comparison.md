# The 2 ps step's first comparison with a 1 ps run missed by 0.28 ps

**Tried:** the loop deck at a 2 ps largest step instead of 1 ps (review DR-12: the whole deck costs 0.61 of
the time at 2 ps), allowed only where one recorded comparison at typical shows the realigned-cycle figure
within 0.3 ps of the 1 ps run. `loop` at typical, N = 16, in copies of the tree on the blocks of that time
(refbuf of 86 MOS, the loop wrapper sasra_loop_cosim, tracking gains 2 and 14 unscaled), run at 2 ps and at
1 ps side by side.
**Seen:** both locked (counts 16, both decision signs, in band, steady). 2 ps: lock code 15.951, rl_err_noskew
11.74 ps, |delta| max 9.33 ps, 39.3 minutes. 1 ps: lock code 16.005, rl_err_noskew 12.32 ps, |delta| max
9.87 ps, 58.5 minutes (a loaded machine). The figures differ by 0.58 ps, over the 0.3 ps allowed.
**Cause:** not the step's error on one cycle: the ring at 2 ps runs 0.04 % fast (kit notes), so each run finds
its own lock code (0.054 code apart), and from there the bang-bang loop's limit cycle, a deterministic but
sensitive trajectory of decisions near zero, takes its own path; the largest of 40 realigned cycles follows
the limit cycle's peak (|delta| max 9.3 against 9.9 ps).
**Fix:** the comparison was repeated on the loop as it now stands (the whole logic, normalised tracking
gains, the 486-MOS blocks, and the reference's start mended: doc/failures, loop-reference-start-offset,
which was the walk behind the large limit cycle above). Typical, N = 16, 2026-12-21: rl_err_noskew 0.99 ps at
1 ps (35.2 minutes) and 1.22 ps at 2 ps (21.2 minutes), 0.23 ps apart, within the 0.3 ps. The 2 ps step is
therefore allowed; the sign-off still runs the loop at 1 ps, since the 1 ps run fits the 45-minute budget at
every corner (35 to 37 minutes) and the 2 ps runs were made at typical only.

**The 3 ps step (2026-12-21):** the +3 sigma hold deck alone (the deck with the larger figure at 2 ps), typical,
N = 16, skew 1.07 ps (CI's bbpd_offset_3sigma_ps), each step finding its own operating point (`loop.py
--hold-only pos --skew-ps 1.07 --step-ps 1` and `--step-ps 3`, signoff sim at tt, commit 2ff50ae). 3 ps: lock code 15.852, locked (lock bit,
counts 16, |delta| at most 2.28 ps, 28 of 48 early, steady), rl_err 1.85 ps, power 0.993 mW, 31 core-minutes.
1 ps: lock code 16.011, locked (counts 16, |delta| at most 2.01 ps, 26 of 48 early, steady), rl_err 2.04 ps,
power 0.994 mW (the deck stalled at 241 ns and the bench ran it again at 0.97 ps: loop-step-stall). 0.19 ps apart,
within the 0.3 ps, so the decks ran at 3 ps, until both ss hold decks stalled at 3 ps in CI's run of
8af5abd (loop-step-stall): they run at 2 ps again. The -3 sigma deck at 3 ps: locked, rl_err 1.84 ps, so 1.85 stays
the 3 ps figure (no -3 sigma deck at 1 ps: it was stopped to give the +3 sigma deck the core).
