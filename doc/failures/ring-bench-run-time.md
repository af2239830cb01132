# Ring bench: over its share of CI's time

**Tried.** The ring bench as landed: all 32 cases (16 bands, codes 2 and 29) in one deck at a 1 ps largest
step, each case's stop time from one static guess (the band plan's nominal law, a slow guess of the corner,
less 15 %), 3 cycles dropped and 8 counted, plus 2 cycles of margin.

**Seen.** About 25 minutes a run in CI, as CI's own script states it (six runs: three corners at 0 and 100 C);
with 8 slots the loop's third corner waited for a ring run to end (review DR-12 asks for about 10 minutes a
ring run). At typical here: 827 s of CPU for the two runs (7 min 15 s wall, the two side by side), 144 and 158
ns simulated.

**Cause.** Three things, each measured at typical against that run:
- The step. At 2 ps the ring runs between 0.08 % slower (band 15) and 0.04 % faster (band 0) than at 1 ps
  (same cases and cycles), in 0.56 of the CPU time (463 against 827 s).
- Cycles spent where the period does not move, and cycles missing where it does. The period is not steady from
  the first edge: the ring's start kicks vfix (the bias cell's 100 fF node) up by about 1.2 mV, which then
  decays with about 0.6 ns, so the first cycle runs 0.11 to 0.30 % fast and the period still moves by a few
  0.01 % after 2 ns. The decay is fixed in time, so 3 dropped cycles cover it at band 0 (1.3 ns) and not at
  band 15 (0.45 ns); what the counted mean keeps of it was measured instead. At 2 ps the period of single
  cycles also alternates by up to 0.05 % (seen over 22 cycles at band 15, code 29), so the count must be even.
  Reading the 1 ps run's own edges again with fewer cycles (worst band and code): 1 dropped and 4 counted is
  0.10 % off the 3 + 8 figure, 2 + 4 0.06 %, 3 + 4 0.03 %, 4 + 4 0.01 %.
- The static guess. At typical it lay 15 to 30 % below the ring, and 2 cycles of margin on 11 needed; the
  cases ran about 1.4 times the time that their 3 + 8 cycles needed (144 against 101 ns at 0 C).

**Weighed and left.** A smaller deck: the bias cell (10 of the deck's 164 devices) replaced by an ideal vfix
at its operating point. The period is then steady from the first cycle (no kick to decay), but every frequency
moves by -0.05 % (band 15, code 29: 151.070 against 150.991 ps; band 0, code 2: 441.68 against 441.43 ps, 0 C,
2 ps, 20 cycles each): the ring's kicks on vfix are part of the period, and the loop has them. The mux and the
loads stay as they are (the mux's delay is part of the period).

**Fix.** A 2 ps largest step (64 steps a cycle at the fastest ring, 7.8 GHz at ff and 0 C), 3 cycles dropped
and 4 counted, and each case's stop counted in periods of the same code one band down (the slower band): the
bands run from band 0 up, one deck a band, one ngspice process at a time; band 0 keeps the static guess; a
case short of cycles runs again three times as long. Means of power, vctl and vfix over the counted cycles now
interpolate both ends (at 2 ps and 4 cycles the ends' partial steps were up to 0.7 % of the power). Against
the bench as it was, run at each corner (figures at 0 / 100 C, new minus old):

| corner | f_lo_ghz | f_hi_ghz | overlap_pct | step_max_pct | span_min_pct | span_max_pct | power_4g_mw | CPU, both runs |
|---|---|---|---|---|---|---|---|---|
| tt | +0.05 / +0.04 % | -0.06 / -0.04 % | +0.001 / -0.010 | +0.004 / -0.012 | -0.024 / -0.027 | -0.004 / -0.007 | +0.01 / +0.03 % | 827 -> 259 s |
| ss | +0.03 / +0.04 % | -0.06 / -0.03 % | -0.012 / -0.019 | +0.004 / +0.004 | -0.037 / -0.026 | -0.018 / -0.013 | +0.01 / +0.05 % | 1094 -> 329 s |
| ff | +0.06 / +0.05 % | -0.09 / -0.06 % | +0.030 / +0.012 | -0.024 / -0.014 | -0.010 / -0.016 | +0.016 / +0.014 | +0.01 / +0.04 % | 746 -> 236 s |

Every band's two frequencies within 0.09 % (band 15 at ff and 0 C; within 0.07 % at tt and ss), each band's
power within 0.12 %; 79 and 90 ns simulated at typical (144 and 158 before). Wall time with the two runs side
by side: 7:15 -> 2:22 (tt), 10:49 -> 3:02 (ss), 8:12 -> 2:21 (ff); about 0.3 of before, so about 8 of CI's 25
minutes a run (an estimate from these runs; not yet run in CI).
