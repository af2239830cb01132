# Sasra review table

The plan's design review (Design review of the Sasra plan, DR-1 to DR-10) named ten faults and their fixes,
the review of the first transistor loop (same document, DR-11 to DR-17) seven more, and the review of the
built loop (same document, DR-18 to DR-29) twelve more.
This table names, for each, the run that shows whether the fix holds in the blocks as built, and its status.
"Not yet run" marks the findings whose run belongs to a later part (the model, the hop bench, the mismatch
runs). Runs are `signoff sim signoff/sasra.toml BENCH --corner NAME` unless said otherwise; the figures are
those that the run printed.

| ID | Fault | Run that shows it | Status |
|---|---|---|---|
| DR-1 | band plan does not close | `ring` at every corner, 0 and 100 °C (rows range_low, range_high, band_overlap) | fixed: 15 thermometer loads in equal ratio steps (largest step 6.7 %), fine span 15.7 to 26.3 % over codes 2..29, least overlap 9.3 % (limit 5), range 1.67 to 7.77 GHz; all three rows met |
| DR-2 | the detector's zero is not the mux's zero | `bbpd` at every corner, N = 12 and 18 (rows bbpd_skew, bbpd_hysteresis, bbpd_window), on the ring block itself (DR-16) | fixed: the detector's clock passes replicas of the mux's reference leg and of the fb gate; with the reference buffer's replica of the built ring's last stage (DR-16) and the 60-MOS detector, skew -0.11 (tt, N = 12), -0.08/-0.03 (ss, N = 12/18), -0.43/-0.40 ps (ff, N = 12/18) against 1.5 ps; hysteresis at most 0.043 ps, window at most 0.043 ps (`bbpd`, 2026-12-21; tt at N = 18 in signoff/pending until run) |
| DR-3 | the reference buffer can't feed the mux as planned | `refbuf` at every corner | fixed: `rp rn` and `dp` come from one replica of the built ring's last stage with op's loop loads, `clk` has its own buffer; rp's rise/fall 6.65/12.87 ps against the ring's op 6.60/12.76 ps (tt), ratios 0.97 to 1.05 over the corners, the mux leg's delay after rp against after op within 0.02 to 0.11 ps, duty 49.4 to 49.8 % (`refbuf`, 2026-12-20); added jitter not measured (signoff/pending, refbuf_jitter) |
| DR-4 | one RC pole leaves the modulator's error in every cycle | `dac` at each corner (pole figures) | fixed in the DAC: poles 6.9/12.6 MHz (tt), 5.3/8.1 (ss), 10.4/19.8 (ff); the long-run peak (model.rl_err_ps) waits for the model |
| DR-5 | `early` is sampled on the edge where it changes | `logic` (`tb/run.sh`): the capture-latency case; `flow` | fixed in the RTL and the d_cosim wrapper (capture on the falling reference edge; 0 failures in 119 cases); the flow times the capture flop on the falling edge: setup 1576 / 1519 ps, hold 1840 / 1923 ps (slow / fast Liberty; `flow`, 2026-12-21) |
| DR-6 | a band hop copies the modulator's sample into the control | `hop` (transistor hop bench) | not fixed at ss: the hop bench (`hop`, N = 16, 1 ps, 2026-12-21; the logic's lines given by the bench as sasra_ctrl issues them, the landing code from open-loop runs) gives 9.94 / 23.0 / 8.19 ps (tt / ss / ff) against 16; after every hop the DAC's one-shot leaves vctl 0.13 to 0.44 code past the landing code (3 to 12 ps); signoff/pending, hop |
| DR-7 | step calibration by relocking in neighbour bands | rows lock_time, ramp_* (model); `logic` (step table cases) | fixed in the logic: bands k-1 and k+1 are counted open-loop before realignment and the step is refined after each hop (RTL cases: steps within 0.13 code of the synthetic ring); the model on the whole logic locks from a cold start in 2,170 cycles (8.68 us at tt and ss, 7.79 us at ff, N = 12; limit 10 us) and holds lock through the 1 ms ramp with two hops and 15.3 to 21.5 ps at every corner and N but ff, N = 12, where the ramp's start band reaches no threshold (CI's run of 2026-12-21; signoff/pending, ramp_hops); each hop lands 15 to 20 ps early (signoff/pending, hop_step_error); a loss's relock within 4 bands of the table's band counts the new band at its two thresholds only and scales the table by its relative gain (RTL cases within 0.3 code of the synthetic ring's steps, 10 % gain change included; on the ring's measured bands at tt within 0.27 code over 4 bands), farther relocks measure |
| DR-8 | the select window closes on the reference edge | `div` (DR-8 case, a late and an early reference edge) | fixed at typical: with the reference edge late and early against the Nth ring edge the mux makes no runt and the divider counts no extra or missed edge (dr8_runts = 0, dr8_extra_counts = 0, dr8_missed = 0, N = 16); the window opens 88 ps before the Nth edge and closes 75 ps after it, 45 ps before the next falling edge (`div`, typical, on the committed lean divider); at ss and ff (N = 16, `div` on 2026-12-20): 0 runts, 0 extra, 0 missed at both; the reference may come 82/97 ps early/late at ss and 90/62 ps at ff (56 ps needed), with 35/22 ps and 30/59 ps to the ring leg's falling edges; not yet run at N = 12 and 18 |
| DR-9 | the phase-step comparison can't fail | rows model_match, step_dac_contrast | built: the step after the -3 sigma deck's held window with the gear's gains, about 32 ps on the detector's cr, 95 response cycles; the model takes the same preset, start, skew, gear and step; its floor (another noise seed) and its DAC-30 %-off contrast printed beside the row (figures: README, CI's run of 2d88202, 2026-12-22; records before: doc/failures, model-step-metric, loop-step-on-gn-latch-clock) |
| DR-10 | a 20-cycle window hides the worst realigned cycle | `loop` (40 held cycles); `model` (rl_err_ps, row model_rl_peak) | fixed: the loop bench holds 40 cycles after 8 to settle (48 after 16 until 2026-12-22); the model's long-run peak is the own row model_rl_peak (1.13 to 3.01 ps (worst ff, N = 18), `model` in CI's run of 2026-12-21) |
| DR-11 | the loop bench's own start kicks the DAC | `loop` at every corner (own row quiet_start) | fixed: every loop deck starts from its operating point (only the ring's two outputs by `.ic`; the logic's lines held at their reset values by B-sources through the operating point and the first 400 ps), the integrator preset at the found lock code; over the held reset the DAC's slow nodes and vctl's cycle mean drift 0.0027 / 0.0035 / 0.028 code (tt / ss / ff, limit 0.05); locked = 1 at every corner (`loop`, 1 ps, 2026-12-21). Two more faults of such a start were found and mended on the way: d_cosim's first events (doc/failures, loop-dcosim-first-event) and the reference's coupling capacitor charged at the sine's value at time 0, which walked the reference's edges (loop-reference-start-offset; the reference's periods now depart at most 0.3 to 1.1 ps from 4 ns) |
| DR-12 | the transistor loop does not fit CI | `loop` at every corner; the minutes that CI prints (`benches/run_minutes.py`, wall and CPU a run) | not met: `.ci/run` took 53.5 minutes on a clean clone of 8af5abd with the decks at 3 ps (3 ps against 1 ps at typical: 1.85 against 2.04 ps, within 0.3), loop runs 39.5 / 53.4 / 40.6 minutes (tt / ss / ff) against 45, but both ss hold decks stalled at 3 ps and the run gave no value (signoff/pending, loop_step_3ps); the decks are back at 2 ps (1.22 against 0.99 ps at 1 ps), about 1.4 times the 3 ps decks' CPU (signoff/pending, ci_run_time); the detector's seeds take about 5 trials a seed against 8; bbpd 60 and refbuf 46 MOS within budget, rmux 46 of 30 and the divider 121 of 120 not |
| DR-13 | the ring's gain per code is twice the plan's | `logic` (gain normalisation cases); `loop` | the logic's gain_norm scales alpha and beta by the measured gain per code (RTL cases: the beta kick 0.516 to 0.536 ps over 0.49 to 0.97 % a code); the loop bench hands the logic the gains scaled from its own measured gain (settings 3 and 24 at the reference gain give alpha 2, beta 13 to 16); lock tolerances in ps from the measured gain (0.85 / 0.74 / 0.93 % a code); the model, on the whole logic with the same settings, gives a bandwidth of 1.38 to 2.51 MHz over the corners and N = 12, 18 (row bandwidth, CI's run of 2026-12-21); realigned_cycle met at every corner with the 3-sigma skew (2.16 / 2.75 / 1.90 ps) |
| DR-14 | the jitter budget leaves out the control lines | `model` (rj_ps by source; phase-noise plot) | the model's budget carries vctl and vfix as frequency-modulating sources from .noise; at typical, N = 12, they dominate (0.96 and 0.93 ps of 1.41 ps; rj 1.16 to 1.47 ps at every corner, N = 12 and 18, `model`, 2026-12-21); the control lines are not yet redesigned |
| DR-15 | a band hop cannot meet 30 ps as planned | `hop` (transistor hop bench) | not fixed: the hop bench with the band line at the hop edge (as built) misses at ss, 23.0 ps; with the bench's stand-in moving the band line to the DAC's settling midpoint (`benches/hop.py --stand-in`, not a row) 11.1 / 12.4 / 10.4 ps; the band line's delay is not built (signoff/pending, hop_band_delay), and the one-shot's midpoint comes 221 / 417 / 129 ps after the lines (dac_fast_settle) |
| DR-16 | the reference buffer and the detector bench copy a ring that no longer exists | `refbuf` and `bbpd` at every corner, N = 12 and 18 | fixed: refbuf's replica is the built ring's last stage with op's loop loads (DR-3 above); the detector bench's ring leg is the ring block itself; skew within 0.43 ps at every corner and N |
| DR-17 | part of the bench's lock test cannot fail | `loop` | fixed in the bench: locked needs the logic's own lock bit (lock_detect; a 16-cycle window set for the bench, read 1 ns after the clock edge that closes its fourth window, signoff/pending loop_lock_window), 16 output cycles in every held period, every held cycle within half a code in ps from the gain measured in the same run, both decisions, and the integrator's halves within a quarter of that; each part is printed with its verdict; locked = 1 at every corner (`loop`, CI's run of 21d15ed; the bit read at ss before this fix came 20 ps too early: doc/failures, loop-lock-window-read) |
| DR-18 | CI has no room, and the model is not stepped at the reference rate | `model` at every corner (points_per_cycle, bench_cpu_s; README, Model stepping: old against new deck); the minutes that CI prints (`benches/run_minutes.py`, wall and CPU a run) | fixed in the model: 7.4 to 7.8 time points a cycle over the 1 ms ramp (at most 16), every figure within 10 % of the old deck's at tt, ss and ff, N = 12 (signoff sim, 2026-12-21), the bench 206 to 260 s of CPU a run and 4.4 to 5.6 minutes in CI's run of 8af5abd against about 1,500 s and 36 to 42 minutes; CI 53.5 minutes in that run (388 minutes of CPU in the bench runs), the flow 31.8 minutes (17.5 in signoff sim), the ripple bench 3 to 4; CI's verdict in that run: see DR-12 |
| DR-19 | the phase-step comparison cannot pass at 5 ps | `loop` (model_match, step_dac_contrast) | fixed as DR-9 says: the step and window from the model alone (Sasra step study: 32 ps over 95 cycles; 40 ps over 100 gave a 10.5 % contrast at ss); the step on cr, not gn, so that the latch clock moves with it (a 36 ps step on gn moved the lock point about 10 ps); figures: README, CI's run of 2d88202, 2026-12-22 |
| DR-20 | the model's DAC has no temperature law | `model` at every corner and N = 12, 18 (ramp_error, ramp_hops, ramp_lock); tests/test_model_deck.py (the interpolation at both ends and the middle) | fixed in the model: the DAC's law at 0 °C, the corner's temperature and 100 °C (vctl at code 16 falls 27.50 / 25.69 / 28.22 mV, tt / ss / ff), linear in the model's temperature node; the ramps rerun on the repaired model: ramp_error 19.2 / 36.9 / 20.5 ps at N = 12 and 18.6 / 39.9 / 21.4 at N = 18, missed at ss (signoff/pending, sasra:spec:ramp_error: the hop's band line, DR-15, DR-21); ramp_hops 2 to 3, ramp_lost 0 (model, signoff sim of d41696c) |
| DR-21 | the model's hop is ideal; the hop row measures less than a hop | `model` (the deck's DAC step against the DAC block's, printed by the bench); `hop` | model: fixed: the deck's hop step crosses its midpoint 234 / 424 / 148 ps after the lines (block 227 / 417 / 141) and leaves +0.53 / +0.53 / +0.40 code 4 ns on (block +0.50 / +0.45 / +0.37), falling, tt / ss / ff; the band line at the logic's edge, as the circuit's; the circuit's band-line delay and the hop bench on the logic's step table: not yet run (the tracking issue) |
| DR-22 | the DAC's poles are fitted on the wrong load | `model` (pole1_mhz, pole2_mhz); `dac` | fixed: the poles fitted on the ring's measured vctl capacitance (6.17 / 4.90 / 7.93 fF at mid-code): 6.19 / 11.61 MHz at tt (6.87 / 12.62 on 2 fF), 4.98 / 7.62 at ss, 8.58 / 17.67 at ff; blocks/dac.sp's comment corrected; model_match with them: not yet run (the phase-step issue) |
| DR-23 | the jitter budget leaves out the mux and the sample-and-hold's images | `model` (rj_ps, rj_mux_ps; doc/budget.md); tests/test_budget.py | fixed: the mux's ring leg and output inverter kicked and in the .noise (rj_mux_ps 0.19 / 0.30 / 0.14 ps), the images in every frequency-modulating term; rj 1.48 / 1.41 / 1.54 ps (tt / ss / ff, N = 12, signoff sim, 2026-12-21), row jitter met |
| DR-24 | parts of the specification are neither built nor listed | `flow` (the 5 % derate); the faults; `make crossings` | the derate: fixed (the flow's SDC at both Liberty corners, measured by its report); the faults: three [[fault]] entries (a DAC pole resistor typo caught by bandwidth in `model`, an output-buffer fin count caught by outbuf_duty, a drift register out of reset caught by the RTL bench's new reset test on every output of sasra_top), the layout's listed as having no layout to plant in; the crossings: 24 runs, 21 met every row, 3 not measured (signoff/pending, crossing_*; doc/crossings.md) |
| DR-25 | some size reasons are not true | reading blocks/*.sp against the benches | mended: the ring's fine span, refbuf's fins and edges and the DAC's load now cite the bench runs they come from (Sasra block interfaces); not done: the fine search's error at the code and corner of the largest gain per code |
| DR-26 | the loop bench's start is not the start it states | `loop` (start_phase, quiet_start); tests/test_loop_start.py | fixed: the DAC at the preset's mean through the held reset (one thermometer line held at a share of vdd), each deck preset at its own equilibrium (the skew over the gain per code), two landing passes steer the phase error at the first realigned edge to the asked 12 ps (row start_phase, at most 2 ps); the deck's start converges at 0 to 100 C in 10 C steps, every corner's devices, 0.665 and 0.735 V (66 points: the divider's flop outputs held by .ic with the ring's; refbuf's dummy on rnc); figures: README, CI's run of 2d88202, 2026-12-22 |
| DR-27 | the detector's zero follows its own wire loads | `bbpd` under the wire-load variants (signoff sim of b388fcd, 2026-12-22) | the copies carry the copied nets' loads: under bbpd_rmux +0.68 ps at tt, -0.36 at ff (N = 12; +4.44 / +1.55 before); under double +0.22 / +0.34 at ss (the bench now settles) and -1.62 / -1.54 ps at ff, missed (signoff/pending, wire_double_bbpd); tt under double and ss under bbpd_rmux not run |
| DR-28 | the tracking loop cannot follow a frequency step | a frequency-step case on the model and the loop; `ripple` | the run gear built (RUN_LEN 96, ALPHA_RUN 16, BETA_RUN 32; RTL cases in `logic`); on the model (`model`, fstep_*; tests/test_model_fstep.py) a 1 % step holds lock but recentres in 135 to 150 cycles and peaks at 37.0 to 39.2 ps (every corner; against 40 cycles and 30 ps: signoff/pending freq_step); ramp_lock met at ss, N = 18; the transistor case not run; the supply's paths: the ripple bench separates the ring's own, vfix's and vctl's at a third of its cost |
| DR-29 | the detector's skew row cannot see the mux's own legs | `bbpd` (skew at the mux's output; signoff sim of b388fcd, 2026-12-22) | row bbpd_skew now reads bbpd_skew_out_ps: -0.12 / -0.07 (tt), +0.04 / +0.16 (ss), -0.47 / -0.47 ps (ff) at N = 12 / 18, met; the input figure beside it; the mux-leg mismatch loop is not built (signoff/pending, bbpd_mux_mismatch) |
