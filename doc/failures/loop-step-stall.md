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

**Again (CI's run of 8af5abd, decks at 3 ps, 2026-12-21):** at ss both hold decks stalled at bh_fast#branch
(238.7 and 262.7 ns) and were rerun at 2.91 ps, which completed with every figure; but the bench's note of the
stall ("Timestep too small ...") makes the sign-off give the run no value, so every loop row at ss read as not
measured and CI's verdict was FAIL. **Cause:** the fast line's hand-over B-source steps with edges the trap
step control cannot take at some steps; the rerun remedies the simulation, not the sign-off's reading of it.
**Fix for now:** the decks back at 2 ps and at their earlier end, as in CI's run of 21d15ed (no stall at any
corner there). **Still open:** a hand-over source for fast that steps without a stall, then 3 ps
(signoff/pending, loop_step_3ps).

**Again (the 162-cycle step deck, 2 ps, every corner, 2026-12-22):** all three -3 sigma decks stalled late in the
response, 477 to 496 ns in ("trouble with node bh_fast#branch", at ss "bh_b7#branch"), 52 to 57 cycles after the
step. **Tried:** a 200 ohm driver resistance after each hand-over source (the logic's output driver), so that
no source drives the blocks' gates straight. **Seen:** the same decks at tt and ss ran to their end with no
stall (signoff sim of d03ef23). The resistance moves the ring's period in pass 1 by 0.42 % at tt (0.08 % at ss):
ring edges couple into the driven lines, so the open-loop runs that find the lock code drive the lines through
the same resistance (378bd0b); with the search left on ideal lines the decks started 0.1 to 0.5 code off their
equilibrium and slewed through the held window (lock bit low at tt and ss in that run).

**3 ps with the lines' driver resistance (2026-12-22).** signoff sim of 89e95b2 with the largest step at 3 ps:
ss ran through (realigned cycle 2.67 ps, 2.44 at 2 ps), but at ff both hold decks stalled three times each
(timestep too small at 1.1 and 63 ns, then at the 3 % smaller steps too), and the bench stopped. The decks
stay at 2 ps.
