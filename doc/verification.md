# Sasra verification

How the benches measure; the figures are in the README and the datasheet.

## Loop bench

The whole MDLL in transistors (`benches/loop.py`), the loop logic `sasra_ctrl` through d_cosim, one corner and
one N a run. Every deck starts from its operating point (review DR-11): only the ring's two outputs and the
divider's flop outputs by `.ic`; the lines the logic drives come from sources that give its reset values through the operating point and the
first 400 ps, then the logic's bridges.

1. **Operating point.** Short open-loop runs (logic in reset, realignment off) find the band nearest N·fref,
   the open-loop lock code and the gain per code K; every tolerance is in ps from K (review DR-13, DR-17).
2. **Preset at the mean (review DR-26).** The integrator is preset at a mean code; while the logic is held the
   DAC stands at that mean: line t<c> is held at the share of vdd that puts vctl at the mean's level (found on
   the bias cell's and DAC's operating point), and goes to the logic 100 ps after the first reference edge after
   release, when the modulator runs. Row quiet_start: the DAC's slow nodes and vctl hold still through the reset.
3. **Pass 1** (logic held, free-running): the ring's Nth edges, and the calibration of the loads that make the
   skews and the step (0.5 fF joined to the detector's gn, and to the divider's fbb).
4. **Landing passes (review DR-26).** The reference buffer's delay depends on the sine's starting phase, so the
   start is run again at the phase found, to the first realigned edge (the second after release: the first comes
   with the logic's first clock, before its rl_en), and the phase moved by what is left (at most two passes).
   Each deck reads its own phase error there (start_delta_ps; row start_phase, within 2 ps of the asked 12 ps).
5. **Mismatch runs.** 200 seeds of the detector and its replicas (benches/bbpd_mc.py) give the 3-sigma offset,
   applied as a skew with each sign: +3 sigma a load on gn (the reference input later), -3 sigma on fbb.
6. **Decks, side by side.** Each preset at its own closed-loop equilibrium: a skew s moves the lock point to a
   per-cycle error of s, so the code by s / (K·Tref) from the open-loop lock code (review DR-26); its phase moved
   by what that code does to the ring's edges up to the first realigned edge. 16 cycles to settle, 48 held:
   lock (the logic's lock bit and the bench's own checks), the realigned-cycle error, power. The larger of the
   two decks' errors is the row's.
7. **The phase step (review DR-9, DR-19).** The -3 sigma deck goes on: the logic's alpha_trk and beta_trk
   inputs take the gear's values half a cycle before edge 65, a load joins gn before edge 66 (about 32 ps,
   sized linearly from pass 1 and measured in the deck; step_linear_pct says how far from linear), then the
   response. The model (model/step.py), fitted at the corner from its own block runs, takes the same preset,
   start, skew, gear and step; the row model_match is the integrators' largest gap from the cycle before the
   step, as a share of the transistors' excursion. Beside it: the floor (the model against itself with another
   noise seed) and the DR-9 contrast (the model against itself with its DAC step 1.3 and 0.7 times, row
   step_dac_contrast), and doc/plots/step_response_*.png.
