# Phase-step study

The step and window of row model_match (issue 14; review DR-9, DR-19), chosen on the model alone.

## The scenario (the loop bench's step deck, and model/step.py)

- Edges k = 0, 1, ... after the logic's release; tracking gains from release (acq_cyc 0), preset at the deck's
  closed-loop equilibrium; held window edges 16 to 64.
- Half a cycle before edge 65 the logic's alpha_trk and beta_trk lines take the gear's settings (alpha_acq,
  beta_acq, scaled); gain_norm registers them at edge 65, the filter uses them from edge 66.
- Half a cycle before edge 66 the step: the detector's reference input later by step_ps. Compared: `window`
  cycles from edge 66.
- Signs: a step or skew > 0 is the detector's reference input later. The detector then says early while
  delta < offset + skew + step, the loop slows the ring, and delta's lock point moves by +step_ps. The
  -3 sigma hold deck (a load on the divider's fbb) has skew < 0.
- The model applies the skew from time 0 as a step of that size. Its ring law is scaled by one factor so that
  at the preload each realigned cycle ends offset + skew late (f = N fref (1 - delta / Tref)). Both loops then
  sit at their equilibrium through the held window.
- Figures: step_err_pct as the specification's limit words it (the largest gap of the integrators, each from
  the cycle before the step, over the window, as a share of the transistors' excursion); step_floor_pct, the
  same between the model with seed 1 and seed 2; step_err_dac_pct, the same between the model and the model
  with its DAC step 1.3 or 0.7 times (the smaller); the noise at the architecture's allocations (ring 0.6 ps,
  detector and reference leg 0.36 ps rms a cycle).

## Runs

model/step.py at commit fcd212c, N = 16, 2026-12-21. The fits come from fit_step at each corner, on fresh
block runs in the environment that a `signoff sim` run of the model bench wrote. They read:

| corner | K (% a code) | DAC step | poles | detector offset |
|---|---|---|---|---|
| tt_0p70v_25c | 0.8435 | 9.737 mV | 6.19, 11.61 MHz | -0.898 ps |
| ss_0p665v_100c | 0.6139 | 9.133 mV | 4.98, 7.62 MHz | -0.508 ps |
| ff_0p735v_0c | 0.9158 | 9.912 mV | 8.58, 17.67 MHz | -1.172 ps |

The operating point was the loop bench's (signoff sim at 2 ps, N = 16, commit 6f00b69):

| corner | band, preset | tracking settings | gear settings | -3 sigma skew |
|---|---|---|---|---|
| tt | 8, 15.961 code | 2, 14 | 9, 18 | -1.082 ps |
| ss | 12, 19.109 code | 2, 16 | 10, 21 | -1.517 ps |
| ff | 5, 16.096 code | 2, 13 | 8, 17 | -0.881 ps |

Each run starts at delta = -12 ps. The "transistor" is the model with seed 3. The floor is the largest gap
over 16 seed pairs (1 and 2, ..., 31 and 32). The contrast is the smallest over seeds 1, 3, 5 and 7. Each corner
took 308 model runs (7 steps × 44 runs) of about 0.2 s of CPU each. The study's scripts are outside the
product.

## Results

The largest floor over the three corners, then the smallest contrast over them (%):

| step | 50 cycles | 65 cycles | 80 cycles | 90 cycles | 95 cycles | 100 cycles |
|---|---|---|---|---|---|---|
| 20 ps | 17.8 / 0.0 | 22.2 / 29.3 | 29.3 / 29.3 | 29.3 / 29.3 | 29.3 / 29.3 | 28.6 / 29.6 |
| 25 ps | 8.5 / 0.0 | 15.7 / 3.1 | 16.3 / 31.2 | 26.9 / 31.2 | 26.9 / 31.2 | 26.9 / 31.2 |
| 28 ps | 4.1 / 0.0 | 10.3 / 0.0 | 17.2 / 22.5 | 17.2 / 31.4 | 17.2 / 31.4 | 17.2 / 31.4 |
| 30 ps | 4.1 / 0.0 | 10.2 / 0.0 | 13.6 / 13.3 | 16.9 / 35.1 | 16.9 / 35.1 | 20.3 / 35.1 |
| 32 ps | 4.1 / 0.0 | 9.8 / 0.0 | 12.9 / 2.5 | 12.9 / 27.8 | 12.9 / 36.1 | 12.9 / 36.1 |
| 35 ps | 4.1 / 0.0 | 3.1 / 0.0 | 9.1 / 0.0 | 11.8 / 11.9 | 14.7 / 23.8 | 14.7 / 30.3 |
| 40 ps | 4.1 / 0.0 | 3.1 / 0.0 | 10.1 / 0.0 | 10.1 / 0.0 | 10.7 / 0.0 | 10.7 / 10.5 |

**Recommended: a 32 ps step and a 95-cycle window.** The deck then runs 66 + 95 + 1 = 162 cycles. By corner
(tt / ss / ff):

| figure | tt | ss | ff |
|---|---|---|---|
| model against the "transistor" | 9.8 | 2.6 | 6.7 |
| the row's floor (seeds 1 and 2) | 9.4 | 7.9 | 9.8 |
| floor, largest of 16 pairs | 12.9 | 7.9 | 12.9 |
| floor, mean of 16 pairs | 8.5 | 4.2 | 8.6 |
| contrast at seed 1: DAC 1.3 times | 43.8 | 39.5 | 36.1 |
| contrast at seed 1: DAC 0.7 times | 56.2 | 44.7 | 55.7 |
| contrast, smallest of 4 seeds | 39.3 | 38.5 | 36.1 |

The floor is below 20 % everywhere but is not at most 10 %: the largest of 16 pairs is 12.9 % at tt and ff.
Each flipped pair of decisions moves the integrator by two gear alphas, which is about 3.3 % of a 32 ps
excursion. No step and window met a floor of at most 10 % with a contrast above 20 % at every corner.

What limits the choice:

- **A window that ends inside the slew reads no contrast.** While the decisions stay one-sided, the
  integrator ramps at alpha a cycle whatever the DAC's gain. The ramp is about 0.59 / 0.48 / 0.57 ps a cycle
  at the detector (tt / ss / ff), so a 32 ps step turns around near 63 / 77 / 62 cycles after it. Slow ss
  sets the window, and 40 ps with 100 cycles gives only 10.5 % there.
- **The floor grows after the turnaround.** The gear's limit cycle makes the gap between seeds grow with the
  cycles after it. A smaller step has a smaller excursion, so the same gap is a larger share: 20 ps reads 22
  to 29 % from 65 cycles on.
- **Tolerance of the step.** With 95 cycles, 30 ps gives a floor of 16.9 % and a contrast of at least 35.1 %,
  and 35 ps gives 14.7 % and 23.8 %. The deck's step may land 2 to 3 ps off the target.

Skew check (32 ps, 95 cycles): the "transistor" with its skew moved by ±0.5 ps.

- **Preset at its own equilibrium:** the same figure to the digit at every corner.
- **Preset at the nominal skew's equilibrium** (0.014 to 0.020 code off): 9.8 to 13.3 % at tt, 2.6 % at ss,
  and 6.8 to 13.3 % at ff. That is at most 6.6 points, within the floor's spread.

Start check (32 ps, 95 cycles, both loops released at the same start): at -4 ps the floor's largest of 16
pairs was 16.1 / 7.9 / 12.9 % and the contrast at least 38.1 / 38.5 / 36.1 %. At 0 ps they were 13.6 / 10.4 /
9.8 % and 33.9 / 38.5 / 32.8 %.

Held window: the model's mean integrator over edges 16 to 64 lies -0.009 to +0.022 code from the preload (48
runs a corner). The ring law's scaling moved the model's own lock code by +0.85 / +1.25 / +0.72 code. That
is the gap between the ring fitted alone and the loop's lock code, as before.
