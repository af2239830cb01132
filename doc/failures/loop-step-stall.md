# Transient stalls at the logic's bridges

**Tried:** the loop deck with every output of the logic through a dac_bridge, observation bits included.
**Seen:** "Timestep too small ... trouble with node alg_out#branch_1_20" (or another bridge) at a time that
moved with the run's stop time: the same deck ran clean with another stop time.
**Cause:** the breakpoints of many bridges falling within a hair of each other and of the circuit's own
edges (a numerical stall, not the circuit's).
**Fix:** only the lines that the blocks take are bridged; the integrator, the decision and the code stay
digital and are recorded with `eprvcd`. A transient that still stalls is run again with its largest step 3 %
smaller (at most twice), which the bench says on standard error and keeps in the run folder.
