# The phase-step comparison's first metrics measured the bang-bang limit cycle's phase

**Tried:** metrics of the step response between two model runs (model/step.py, N = 16, the step deck's
start: preset at the lock code, released with a 12 ps phase error, 16 cycles, a 5 ps step at the detector's
reference input with the gear's gains, 40 cycles), each asked to exceed 20 % for the model against the same
model with its DAC step 1.3 and 0.7 times, and to stay well below 20 % for the detector's offset moved
0.5 ps or the noise seed changed (ring 0.6 ps and detector 0.36 ps rms a cycle, the architecture's
allocations). Runs from fits of each corner, three starts (the preset 0.05, 0.25 and 0.45 code above a whole
code), 12 seeds. In order:
1. the RMS gap of the two delta responses (each less its mean over the 8 cycles before the step, as a
   moving mean over 1 to 16 cycles), in percent of the step;
2. the ratio of the swings, sigma(delta) / sigma(integrator), over the 40 cycles;
3. the complex gain of delta over the integrator from their DFTs over the window;
4. the RMS gap between a response and the model's plant replayed on its own filter output.

**Seen:** (typical unless said) 1: DAC 1.3 / 0.7 gave 26 to 35 %, but the offset moved 0.5 ps 14 to 48 %
and two seeds up to 49 %; 2: DAC 12.5 % at ff (start 0.05), seeds up to 33 %; 3: DAC 5 % at one start;
4: a floor of 9 to 35 % between a run and itself (the modulator's dither that the filter's output leaves out).
**Cause:** with the gear's gains (alpha 9 to 13 LSB) and the DAC's two poles (about 9 cycles of lag) the
bang-bang loop answers the step with a limit cycle of about +-5 ps and a period near 28 cycles: as large as
the step, and only 1.5 periods long in the 40-cycle window. Any comparison of the two responses in time
measures where each run is in that cycle, which a 0.5 ps offset or one flipped decision moves.
**Fix:** the response's gain by least squares, delta[k] = c - G x[k], x the filter's output (integrator plus
beta times the decision) through the DAC's fitted poles, e = 100 |G_model - G_transistor| / G_transistor:
each response is fitted through its own decisions, so the limit cycle is the fit's excitation, not its
error. At tt, ss and ff and all three starts: DAC 1.3 / 0.7 gives 25.2 to 30.9 %; the offset moved 0.5 ps at
most 1.9 %; seed pairs (132 at each corner and start) at most 15.4 % (mean 2.4 to 5.2 %). Its limits: the
poles 1.3 times faster move it 0.8 to 18 %, 0.7 times 13.7 to 78 %; one more cycle of latency in the
detector's path at most 1.5 %; and the same runs with no step at most 14.5 % (the gain shows in the loop's
own limit cycle too).

**Then (the row's figure):** the specification's limit states model_match's figure as the largest gap of the
integrator trajectories, as a share of the transistors' excursion, so the row keeps that figure
(model/step.py, step_err_pct) and the gain above is printed beside it as a diagnostic (step_gain_err_pct).
In the loop bench (N = 16, 2 ps, 40 response cycles, 2026-12-21) the gap figure read 215 / 64 / 109 % (tt /
ss / ff) and its DR-9 contrast (the model against itself with the DAC step 30 % off) 9.1 / 18.2 / 23.5 %,
while the gain diagnostic read 5.2 / 28.5 / 6.8 %: both rows stay in signoff/pending (model_match,
step_dac_contrast) until a step deck whose response is not the gear's limit cycle is built.

**Third record (a step deck with the tracking gains, a scratch run at tt, N = 16, 2 ps, 2026-12-21):** the loop
bench with the step deck's logic at its tracking gains (acq_cyc 0, alpha 2 and beta 14 after scaling) and 48
response cycles, the rest of the bench as built (the hold decks and the seeds left out of the scratch run).
The step measured +4.99 ps. The gap figure read 64.3 % against 20; its DR-9 contrast (DAC 1.3 and 0.7 times)
32.6 and 23.3 %, both above 20, so this comparison can fail. **Cause of the miss:** the tracking loop had not
settled from its start when the step came: its decisions were one-sided for the first 44 cycles after release
(the integrator slewing from the preset 15.96 codes to about 15.79 at 0.0039 code a cycle: the closed loop's
equilibrium lies 0.17 code, about 5.7 ps a cycle, below the open-loop lock code that the preset takes), and the
model, whose start settles within a few cycles (its delta -4.6 then -1.1 ps, the transistors' -4.6, -5.7,
-3.2 ps), takes the step from another place on that slew. **What would serve:** a preset at the closed loop's
equilibrium (from the hold deck of the same corner, or the model's own lock code), or the step after the slew
(48 cycles more a deck, about 15 core-minutes a corner). The bench keeps the gear's deck that DR-9 names; the
row stays listed with its three records.
