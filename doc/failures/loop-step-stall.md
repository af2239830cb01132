# Transient stalls at the logic's bridges

**Tried:** the loop deck with every output of the logic through a dac_bridge, observation bits included.
**Seen:** "Timestep too small ... trouble with node alg_out#branch_1_20" (or another bridge) at a time that
moved with the run's stop time: the same deck ran clean with another stop time.
**Cause:** the breakpoints of many bridges falling within a hair of each other and of the circuit's own
edges (a numerical stall, not the circuit's).
**Fix:** only the lines that the blocks take are bridged; the integrator, the decision and the code stay
digital and are recorded with `eprvcd`. A transient that still stalls is run again with its largest step 3 %
smaller (at most twice), which the bench says on standard error and keeps in the run folder.

**Again (the 1 ps step comparison, typical, N = 16, 2026-12-21):** the +3 sigma hold deck at 1 ps stalled at
241.2 ns of 264 ("trouble with node bh_fast#branch", the B-source of the logic's fast line) after 59 core-minutes;
the bench ran it again at 0.97 ps from the start, as it should. The same deck with another stop time (the
decks' new end, 262.6 ns), run beside it at 1 ps by hand, stalled at the same 241.159 ns: at this deck the stall
follows the step, not the stop time, so the bench's rerun with a smaller step is the remedy.
