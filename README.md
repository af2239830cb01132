# Sasra: a multiplying delay-locked loop for a 3.0 to 4.5 GHz fabric clock

Sasra is a multiplying delay-locked loop (MDLL) on ASAP7 low-threshold FinFETs. It multiplies a 250 MHz
reference by N = 12..18 to make a 3.0 to 4.5 GHz fabric clock for a network-switch die. A bang-bang digital
loop steers a current-starved pseudo-differential ring; a multiplexer inside the ring swaps every Nth ring edge
for the clean reference edge, so the jitter that the ring accumulates is cleared once per reference cycle.
It ships as transistor-level SPICE blocks, SystemVerilog logic with its register block and OpenROAD flow, a
phase-domain model with its jitter budget, a register map with C bring-up code, and a datasheet
(`doc/datasheet.md`, generated from a sign-off run).

```
        ┌ rp,rn (replica of the ring's last stage) ─► rmux ◄── fp,fn ─────────────┐
 xin ─► refbuf ─ dp ─► [replica mux leg + gate] ─ck─► bbpd ◄─ d = fb ── divider ◄─┤
 250 MHz  └ clk (logic clock)                          │ early (captured on the    │ ring clock
          ┌────────────────────────────────────────────▼─ falling reference edge) │
          │ logic, SystemVerilog (sasra_top): regs on the simple bus · seq ·       │
          │ freq_count · band_search · gain_norm · pi_filter · dsm2 · therm ·      │
          │ lock_detect · drift                                                    │
          └──┬──────────────┬────────────────┬───────────────┬──────────────┘     │
      therm[30:0], fast  bt[15:1]   rl_en, ndiv, restart  cnt (ring/4) ◄── divider │
             ▼              ▼                                                     │
   bias ─► dac (31 cells,   ring: 4 starved pseudo-diff stages, cross-coupled ────┴─► outbuf ─► 30 fF
           2-pole RC) ─vctl─►  inverters, 15 thermometer loads (geometric steps)
```

## Results

Status: every block and bench of the loop is built: the transistor loop at all three corners with the detector
skewed by its 3-sigma offset and the phase step after its held window, the phase-domain model stepped at the
reference rate, the register block with the C bring-up through DPI (relock from another band), the run gear on
one-sided runs (review DR-28), the logic's OpenROAD flow with the 5 % derate, the supply-ripple bench, three
planted faults and the crossings run. Not met yet: the hop at ss and the thermal ramp's error at ss (the hop's
band line, review DR-15), the stretch row supply_ripple at tt and ss, and the model's 1 % frequency step
(recentring and peak error: signoff/pending, freq_step). The wire-load study is run in part (its table holds
the earlier blocks' runs; the model, blocks and hop since, and not the loop); not built: the layout's planted
fault, which has no layout to plant it in on ASAP7 (review DR-24). The datasheet (`doc/datasheet.md`) holds every
row at every corner from one whole sign-off run, and the reference spur's estimate from the loop's held
realigned cycles. Every figure here names the run that made it; runs are `signoff sim signoff/sasra.toml BENCH
--corner NAME` on the blocks, logic and benches as committed, or CI's run (`.ci/run` on a clean clone), as the
row says. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off; the project is not signed off while
that line reads `SIGNOFF OPEN`, and `signoff/pending` lists every row not met and every part not built, each
with its reason.

| Specification row | Limit | Result | Run |
|---|---|---|---|
| range_low (ring.f_lo_ghz) | at most 3.0 GHz | met: 1.67 to 2.60 GHz | `ring`, all three corners at 0 and 100 °C |
| range_high (ring.f_hi_ghz) | at least 4.5 GHz | met: 4.96 to 7.76 GHz | `ring`, as above |
| band_overlap (ring.overlap_pct) | at least 5 % | met: 9.29 to 12.55 % | `ring`, as above |
| loop_lock (loop.locked), and the project's loop_lock_typical | 1 | met at every corner (both hold decks: the logic's lock bit read 1 ns after the clock edge that closes the held window, every held period 16 output cycles, every held cycle's error within half a code, both decisions, the integrator steady) | `loop`, N = 16, each corner, 2 ps, 8 settle and 40 held cycles (CI's run of 9740509, 2026-12-22) |
| power (loop.power_mw), typical, 4 GHz | at most 12 mW | met: 0.99 mW (0.69 at ss, 1.43 at ff); the ring 0.57, the DAC 0.23, the output buffer 0.08 mW at tt (the datasheet gives every block) | `loop`, as above |
| realigned_cycle (loop.rl_err_ps), the detector skewed by its 3-sigma offset | at most 8 ps | met: 2.02 / 2.30 / 3.00 ps (tt / ss / ff), the larger of the +3 and -3 sigma decks (the offset 1.10 / 1.51 / 0.87 ps) | `loop`, as above |
| model_match (loop.step_err_pct): a phase step of about 32 ps at the detector's reference input (a load on its cr: ckg and the latch clock together) after the -3 sigma deck's held window, the gear's gains from the edge before it, 95 response cycles, the run gear off in both; model against transistors | at most 20 % | met: 6.25 / 10.81 / 10.34 % at tt / ss / ff (floor, the model against itself with another noise seed, 12.9 / 5.3 / 17.9 %; Sasra verification, Loop bench; doc/step-study.md) | `loop`, N = 16, 2 ps (CI's run of 9740509, 2026-12-22) |
| jitter (model.rj_ps), an estimate | at most 3.0 ps (stretch 2.5) | met: 1.23 to 1.45 ps (worst ff, N = 12); vctl and vfix dominate; the mux's leg and output inverter and the sample-and-hold's images counted (doc/budget.md) | `model`, every corner, N = 12 and 18 (CI's run of 9740509, 2026-12-22) |
| bandwidth (model.bw_mhz) | 0.5 to 5 MHz | met: 1.37 to 2.41 MHz | `model`, as above |
| lock_time (model.lock_us), cold start with the band search | at most 10 us | met: 8.68 us (2,170 reference cycles) at every corner and N but ff, N = 12: 8.89 us | `model`, as above |
| ramp_error, ramp_lock (model.ramp_err_ps, ramp_lost): 0 to 100 °C in 1 ms | at most 30 ps; 0 | ramp_error missed at ss: 36.7 / 40.1 ps (N = 12 / 18), met at tt 22.7 / 22.2 and ff 24.1 / 21.3 ps: each hop cycle at ss runs a band fast until vctl's midpoint, 417 ps after the band line (signoff/pending, sasra:spec:ramp_error); 0 lost at every corner and N (the run gear shortens the one-sided run after a hop: ss, N = 18 lost lock once before it) | `model`, as above |
| ramp_hops (model.ramp_hops) | at least 1 | met: 2 at every corner and N but ss, N = 12: 3 | `model`, as above |
| bringup_lock, bringup_recover (bringup.locked, bringup.recovered) | 1, 1 | met at every corner: the C code read lock 8.88 us after the bus's reset, saw the forced loss (the ring's law stepped 3 bands out of the lock band's reach), cleared it and read lock again 8.23 us after the step (relock_us, row relock_time, at most 10; 6.49 us after the loss), the logic going to the band search at once with one loss and scaling its step table by the new band's gain (two counts instead of the four of the step measurement; before: 10.44 us, and 18.65 us with two losses on the logic before that, tt) | `bringup`, N = 16, each corner (signoff sim of 4c38e35, 2026-12-22) |
| logic_setup, logic_hold, logic_drc (flow.*), with the specification's 5 % derate | at least 0 ps, at least 0 ps, 0 | met: setup 115.15 ps (slow Liberty; 307.99 at fast), hold 22.75 ps (fast; 57.82 at slow), 0 routing violations; the report measures the derate, 1.05 / 0.95 at both corners | `flow` (ORFS on asap7, `sasra_top` with the run gear, slow and fast Liberty: 19,987 cells; CI's run of 9740509, 2026-12-22) |
| logic_bench (logic.failures) | 0 | met: 0 failures (119 cases of the loop wrapper, 218 of the whole logic sasra_ctrl with the run gear's, 35 of the register block through sasra_top, lint of both wrappers and of sasra_top, both d_cosim smoke decks) | `logic` (`tb/run.sh`; CI's run of 9740509, 2026-12-22) |
| supply_ripple (ripple.pj_ps), stretch: 20 mV peak of 1 MHz ripple | at most 2 ps | missed at tt 29.2 and ss 74.5 ps, met at ff 1.16 ps (its supply paths cancel); the bang-bang loop saturates and hardly suppresses it (doc/failures, ripple-supply-sensitivity; doc/regulated-ring.md); the same figures at the printed digits as before the run gear (whether the ripple bench's loop suppression takes the gear was not checked) | `ripple`, each corner, N = 16 (CI's run of 9740509, 2026-12-22) |

The project's own rows (limits from the architecture and the reviews):

| Row | Limit | Result | Run |
|---|---|---|---|
| quiet_start (loop.quiet_start): drift of the DAC's slow nodes and vctl's cycle mean over the held reset | at most 0.05 code | met: 0.013 / 0.0028 / 0.044 code (tt / ss / ff) | `loop`, as above |
| step_dac_contrast (loop.step_err_dac_pct), review DR-9: model_match's figure between the model and the model with its DAC step 30 % off | at least 20 % | met: 38.7 / 42.1 / 39.3 % | `loop`, N = 16, 2 ps (CI's run of 9740509, 2026-12-22) |
| start_phase (loop.start_err_ps), review DR-26: the phase error at the first realigned edge against the asked 12 ps | at most 2 ps | met: 0.65 / 1.54 / 0.84 ps (the deck farthest from it) | `loop`, as above |
| hop (hop.hop_err_ps): a band hop up and down on the transistor MDLL, the hop cycle and five after, less the landing code's static error (review DR-6, DR-15) | at most 16 ps | met at tt 10.34 and ff 8.31 ps; missed at ss: 23.07 ps (the band line steps before the DAC has settled; signoff/pending). The bench's decks now drive the logic's lines through the driver resistance its calibrating runs use (before: a 32 ps hold offset at ff, 44.35 ps; doc/failures, hop-bench-lines-without-driver) | `hop`, N = 16, each corner, 1 ps (signoff sim of d7ca8c6's bench on 90c6307's blocks, 2026-12-22) |
| model_rl_peak (model.rl_err_ps), review DR-10: the model's long-run realigned-cycle peak | at most 8 ps | met: 1.11 to 2.85 ps (worst ff, N = 12) | `model`, every corner, N = 12 and 18 (CI's run of 9740509, 2026-12-22) |
| div_fmax, div_window_early, div_window_late, dr8_runts, dr8_extra_counts, dr8_missed | at least 8.2 GHz; 56 ps; 56 ps; 0; 0; 0 | met: at least 16 / 12.6 / at least 16 GHz (tt / ss / ff; 16 GHz is the search's top); early 88 / 82 / 90 ps; late at least 168 / 182 / 161 ps; 0, 0, 0 at every corner | `div`, N = 16, each corner |
| restart_ok, restart_runts, restart_bad_counts, restart_missed (second review, case 2) | 1; 0; 0; 0 | met at every corner, N = 12 and 18: the ring's first edge after the restart 16.7 to 24.3 ps after the reference's (0.3 to 1.0 ps beyond the mux leg's delay); it waited 1.1 to 1.7 ns at the mux | `restart`, each corner, N = 12 and 18 |
| bbpd_skew (at the mux's output, review DR-27, DR-29), bbpd_hysteresis, bbpd_window (review DR-2, DR-16) | within 1.5 ps; at most 0.1 ps; at most 0.3 ps | met: skew at the mux's output -0.12 / -0.07 (tt, N = 12 / 18), +0.04 / +0.16 (ss), -0.47 / -0.47 ps (ff); at the mux's inputs -0.84 to -1.06 ps; hysteresis at most 0.035 ps, window at most 0.040 ps (the bench's resolution is 0.04 ps). The detector's copies carry the copied nets' wire loads and its master latch 2 fins: under double the skew is +0.22 / +0.34 at ss and -1.62 / -1.54 ps at ff (missed; signoff/pending, wire_double_bbpd) | `bbpd`, each corner, N = 12 and 18 (signoff sim of b388fcd, 2026-12-22) |
| bbpd_offset, bbpd_seeds | at most 2.0 ps; at least 200 | met: 1.10 / 1.51 / 0.87 ps (tt / ss / ff); 200 seeds each | the mismatch runs inside `loop`, as above |
| outbuf_rise, outbuf_fall, outbuf_duty, outbuf_power | at most 25 ps; 25 ps; 2 %; 0.4 mW | met: rise 10.8 / 19.0 / 6.5 ps, fall 10.4 / 16.9 / 6.5 ps (tt / ss / ff); duty error at most 0.49 %; 0.08 mW | `outbuf`, each corner (2026-12-20) |

Wire-load study (ASAP7's stand-in for layout; `doc/wireload.md`, generated by `benches/wireload_report.py` from
signoff sim runs of 2026-12-21, the nominal column from CI's earlier run of e843fab): with every wire load doubled
the detector of then missed at ff and its bench stopped at ss; doubling the detector's and the mux's nets alone
moved its zero +4.4 ps at tt. The detector's copies now carry the copied nets' loads: under double its skew is
+0.22 / +0.34 ps at ss and -1.62 / -1.54 ps at ff (missed), under bbpd_rmux +0.68 ps at tt and -0.36 ps at ff
(signoff sim of b388fcd, 2026-12-22). Run since and not yet in the table (signoff sim, 2026-12-22): the model
under both variants at every corner and N (jitter 1.21 to 1.46 ps, bandwidth 1.37 to 2.40 MHz, lock time at most
9.15 us, ramp_error at ss missed as at nominal), the ring, divider, restart and output buffer (all met but the
restart's stall at ff, N = 12 under double), and the hop (double 10.08 / 14.71 / 6.48 ps, bbpd_rmux 10.27 /
25.33 / 7.10 ps at tt / ss / ff). The loop was not run under the variants (signoff/pending, wire_load_study and
the wire_* rows).

Planted faults (review DR-24): `[[fault]]` entries in `signoff/sasra.toml`, each a patch in
`tests/cases/faults/` that the sign-off applies to a copy and whose row must then fail at every corner and N it
runs at. Checked by hand with `signoff sim` on a patched copy and on a clean one (2026-12-22, the tree of
6bc814a):

| Fault | The slip | Row | Clean | With the fault |
|---|---|---|---|---|
| dac_pole_resistor | the DAC's first pole resistor typed 90e6 for 90e3 | bandwidth (`model`, 6 runs) | 1.38 to 2.41 MHz | 0.00010 to 0.00015 MHz at every corner and N: the fitted first pole 3 to 6 kHz, the loop no longer holds lock (its per-cycle error 25 to 90 ns rms); the jitter row does not move (1.13 to 1.30 ps) |
| outbuf_driver_fins | the output buffer's spine driver PMOS with 16 fins for 46 | outbuf_duty (`outbuf`, 3 runs) | 0.04 / 0.49 / 0.21 % | 5.54 / 10.43 / 3.11 % (tt / ss / ff) |
| drift_hop_no_reset | the drift block's hop register left out of its reset | logic_bench (`logic`, 1 run) | 0 failures | 2: the RTL bench's reset test (every output of `sasra_top` known from the second clock edge in reset; its prdata checks alone pass) |
| the layout's | not built: nothing analog is drawn on ASAP7, so there is no layout to plant it in | | | `signoff/pending`, planted_fault_layout |

They add 25 to 30 minutes of CPU to CI: six model runs of 3.0 to 5.2 minutes (bench_cpu_s), three outbuf runs of
2 s and one logic run of 2 minutes. `signoff run signoff/sasra.toml --only faults -j 3` (2026-12-22) ran each
fault's row on its patched copy (bandwidth: 6 of 6 values outside, 0.00010 to 0.00015 MHz; outbuf_duty: 3 of 3,
3.11 to 10.43 %; logic_bench: 2) in 11.8 minutes, but it also started the whole of the specification's rows on a
clean copy, one run at a time (hours), which was stopped: its verdict was therefore ERROR for the three faults.

Crossings (`doc/crossings.md`, generated by `benches/crossings_report.py` from `make crossings`, 24 signoff sim
runs of 2026-12-22 on the blocks of 05c145a): each block's shortest bench (outbuf, refbuf, ring, div for the
divider and the mux, dac for the DAC and the bias cell, bbpd at N = 12) at ss with 0.665 V and 0 C, ff with
0.665 V and 100 C, ss with rscale and cscale 0.8 and ff with 1.2. All 24 met every row. Three were rerun after
their bench was mended: the div bench at ff with 0.665 V and 100 C and at ss with passives 0.8 (cnt's toggles now
preset, a4be9a9), and the dac bench at ss with passives 0.8 (its static sweep in quarter codes, 696ce16). The
thinnest margin met: band_overlap 5.59 % (limit 5) at ss with passives 0.8, 100 C.

Block figures (not sign-off rows):

| Block | Figure | Result | Run |
|---|---|---|---|
| ring | fine span over codes 2..29; band step; power at 4 GHz (typical) | 15.7 to 26.3 %; 6.2 to 6.7 %; 0.57 mW | `ring`, all corners |
| dac | step; worst DNL (static); poles on the ring's measured vctl load (6.17 / 4.90 / 7.93 fF at mid-code, review DR-22); vctl's fall at code 16 from 0 to 100 °C | 9.74 mV; 0.034 code; 6.19 and 11.61 / 4.98 and 7.62 / 8.58 and 17.67 MHz (tt / ss / ff); 27.50 / 25.69 / 28.22 mV | `dac` and the model's fits at each corner (2026-12-21) |
| refbuf | rp's rise/fall against the ring's op (review DR-3); the mux leg's delay after rp against after op; duty of dp and clk | 6.65/12.87 ps against 6.60/12.76 ps (tt; ratios 0.97 to 1.05 over the corners); 0.02 to 0.11 ps; 49.4 to 49.8 % | `refbuf` at each corner |
| loop | the largest step against 1 ps (review DR-12: within 0.3 ps) | 2 ps: 1.22 against 0.99 ps (typical, no skew); 3 ps: 1.85 against 2.04 ps (the +3 sigma hold deck, typical), but at 3 ps both ss hold decks stalled in CI, so the decks run at 2 ps (signoff/pending, loop_step_3ps) | `loop` at typical (2026-12-21; the 3 ps case with --hold-only) |
| loop | minutes a run (review DR-12: at most 45) | 2 ps, 8 settle and 40 held cycles: 44.7 (tt) and 47.8 (ff) with two loop runs side by side (signoff sim of 01a5609), 51.1 (ss) and 55.9 (ff) on 90c6307, 69.9 to 71.5 in CI (below); at 3 ps the ss hold decks stalled (signoff/pending, loop_step_3ps, ci_run_time) | `loop` (signoff sim, 2026-12-22, at a load of about 8) and `.ci/run` |
| loop | the step deck's step; the model's gain per code against the transistors' (diagnostic) | 5.01 / 5.04 / 5.01 ps at ckg against rp; 3.7 / 31.3 / 7.4 % apart with 40 response cycles | `loop` (CI's run of 21d15ed) |
| loop, behavioural blocks | locked; realigned-cycle error | 1; 2.0 ps | `loop_fast` at typical (`make fast`) |
| model | time points a cycle (review DR-18: at most 16); the bench's CPU | 7.37 to 7.80 (points_per_cycle, the 1 ms ramp); 206 to 260 s a run (bench_cpu_s), against 1,487 to 1,516 s for the old deck (signoff sim, N = 12): 5.7 to 7.4 times less | `model`, every corner and N (CI's run of 8af5abd) |
| all | MOS devices in the loop | 486 (ring 108, divider 121, dac 87, bbpd 60, refbuf 46, rmux 46, bias 10, outbuf 8) | `grep -c '^N' blocks/*.sp` |

Minutes of CI's run of 9740509 (`.ci/run` on a clean clone, 8 cores, 2026-12-22; `benches/run_minutes.py`, wall
and CPU of each run; 4,787 s, 79.8 minutes in all with the tests beside it, against the 75 aimed for: signoff/pending,
ci_run_time):

| bench | runs | wall minutes a run | CPU minutes a run |
|---|---|---|---|
| loop | 3 | 71.5 / 69.9 / 70.5 (tt / ss / ff) | 75.8 / 75.2 / 75.4 |
| flow | 1 | 37.1 | 37.2 |
| hop | 3 | 18.8 to 19.6 | 17.3 to 19.4 |
| bbpd | 6 | 3.5 to 8.0 | 5.7 to 8.8 |
| model | 6 | 4.3 to 7.4 | 4.1 to 6.4 |
| restart | 6 | 4.5 to 6.2 | 2.9 to 3.9 |
| ripple | 3 | 3.4 to 4.4 | 3.1 to 3.6 |
| ring | 6 | 3.7 to 5.5 | 2.5 to 3.4 |
| div | 3 | 2.4 to 3.4 | 1.4 to 1.9 |
| logic | 1 | 3.3 | 1.7 |
| bringup | 3 | 1.8 to 2.0 | 1.6 to 1.7 |
| outbuf | 3 | under 0.1 | under 0.1 |
| all | 44 | | 454 |

The tuning curves at typical are in `doc/plots/ring_tuning_tt.png`, drawn by `benches/plot_ring.py` from the
`ring` run at typical. `doc/plots/lock_transient_tt_0p70v_25c_n16.png` is the loop bench's own plot of its run at
typical (N = 16, 2 ps, signoff sim of 6f00b69, 2026-12-21): the hold deck with the larger realigned-cycle error (+3 sigma): the
ring's Nth edge against the reference, the integrator and vctl after the release. `doc/plots/phase_noise_tt_0p70v_25c_n16.png` is the model bench's phase noise by source at
typical, N = 16.

## Model stepping: old against new deck

Review DR-18 (issue 13): the model deck (`model/deck.py`) is stepped at the reference rate. Each cycle has one
breakpoint, the reference edge; realignment needs no pulse (the ring's error is summed from time 0 and
differenced over the cycle through a one-cycle lossless line, or from the last realigned edge when rl_en is
low); the logic's lines step just after the edge without breakpoints of their own; the divider's cnt reaches
the logic only while it counts (its searches); the largest step is 2 ns. Both columns are
`signoff sim signoff/sasra.toml model --corner C --at ndiv=12 -j 1`: old on main at f61b218 (the three
corners side by side, started 18:09 UTC, 2026-12-21, beside other runs); new at commit 1b6fedd (one corner
at a time, 19:39 to 19:57 UTC the same day, beside other runs). Change is new / old - 1.

| figure | tt old | tt new | change | ss old | ss new | change | ff old | ff new | change |
|---|---|---|---|---|---|---|---|---|---|
| bw_mhz (MHz) | 1.596 | 1.534 | -3.9 % | 1.383 | 1.323 | -4.4 % | 1.49 | 1.425 | -4.4 % |
| rj_ps | 1.407 | 1.407 | +0.0 % | 1.344 | 1.344 | +0.0 % | 1.475 | 1.475 | +0.0 % |
| rl_err_ps | 1.987 | 1.993 | +0.3 % | 1.134 | 1.226 | +8.2 % | 2.701 | 2.809 | +4.0 % |
| lock_us | 8.682 | 8.682 | -0.0 % | 8.682 | 8.682 | -0.0 % | 8.89 | 8.89 | -0.0 % |
| ramp_err_ps | 17.23 | 17.96 | +4.2 % | 17.37 | 18.21 | +4.8 % | 24.63 | 25.47 | +3.4 % |
| ramp_hops | 2 | 2 | +0 | 2 | 2 | +0 | 1 | 1 | +0 |
| ramp_lost | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ramp_hop_settle_cycles | 85 | 85 | +0.0 % | 105 | 105 | +0.0 % | 149 | 142 | -4.7 % |
| delta_rms_ps (noisy run) | 2.952 | 3.059 | +3.6 % | 2.82 | 2.926 | +3.8 % | 3.089 | 3.216 | +4.1 % |
| sigma_budget_ps | 2.971 | 2.971 | +0.0 % | 2.846 | 2.846 | +0.0 % | 3.097 | 3.097 | +0.0 % |
| cold_band | 3 | 3 | +0 | 8 | 8 | +0 | 0 | 0 | 0 |
| cold_code | 17.92 | 17.92 | +0.0 % | 13.04 | 13 | -0.3 % | 18.28 | 18.28 | +0.0 % |
| ramp_start_code | 20.95 | 20.94 | -0.1 % | 20.95 | 20.95 | -0.0 % | 18.27 | 18.28 | +0.0 % |
| points_per_cycle (ramp) | 94.6 | 7.572 | -92.0 % | - | 7.475 |  | - | 8.227 |  |
| points_per_cycle_quiet | 158.7 | 7.55 | -95.2 % | - | 7.337 |  | - | 7.988 |  |
| points_per_cycle_noisy | - | 7.957 |  | - | 7.831 |  | - | 8.169 |  |
| points_per_cycle_cold | 141 | 7.256 | -94.9 % | - | 7.194 |  | - | 7.501 |  |
| ramp_cpu_s | 977.6 | 99.84 | -89.8 % | 979.7 | 92.03 | -90.6 % | 986.8 | 113.2 | -88.5 % |
| the four model runs, CPU s | 1032 | 104.5 | -89.9 % | 1033 | 96.12 | -90.7 % | 1038 | 117.9 | -88.6 % |
| fits, noise and builds, CPU s | 484.4 | 484.2 | -0.0 % | 454.7 | 402.5 | -11.5 % | 465.9 | 454.1 | -2.5 % |
| bench_cpu_s | 1516 | 588.7 | -61.2 % | 1487 | 498.7 | -66.5 % | 1504 | 572.1 | -62.0 % |
| wall minutes | 47.75 | 5.13 | -89.3 % | 47.83 | 4.092 | -91.4 % | 47.72 | 5.279 | -88.9 % |

points_per_cycle is ngspice's own count of accepted time points (`rusage accept` at the end of each run's
log) over the run's reference cycles; the old bench printed none, so the old figures at tt come from its decks
run again with that count (quiet and cold whole, the ramp's first 23,000 cycles). Every model figure is within
10 % of the old deck's; the largest changes are bw_mhz (-3 to -4 %, through delta_rms_ps +3 to +4 %: a
realigned cycle now lasts the whole 4 ns where the old reset pulse took 120 ps of it) and ramp_err_ps
(+3 to +5 %). The four model runs cost 9 to 10 times less CPU; the fits, noise runs and builds (about
450 to 580 s of one core, `model/fit.py`, `model/noise.py`) are now most of the bench, so the bench as a
whole is 2.6 to 3.0 times cheaper in CPU (not the 5 times asked: that waits on the fits' cost) and 9 to 12 times
faster in wall minutes (the old three ran side by side, the new one at a time: not like for like). With the cheaper fits merged since (the next
section's runs, which add the DAC's steps and laws), the bench takes 333 to 372 s of one core at N = 12, 4.1 to
4.5 times less than the old deck's bench at the same corner (4.1 / 4.1 / 4.5 at tt / ss / ff). With the jitter
budget's cheaper noise runs merged too, CI's run of 8af5abd gave 206 to 260 s a run (bench_cpu_s, every corner,
N = 12 and 18) and 4.4 to 5.6 wall minutes: 5.7 to 7.4 times less CPU than the old deck's 1,487 to 1,516 s,
and about 7 times less wall time than its 36 to 42 minutes in CI's run of 21d15ed.

## Model fidelity: the DAC's temperature law and hop step (DR-20 to DR-22)

The model takes the DAC's static law at 0 C, the corner's temperature and 100 C (linear in the temperature node
between them), the poles fitted on the ring's own vctl load, and a one-shot shaped so that the deck's own DAC
crosses a hop step's midpoint and leaves its residue 4 ns on as the DAC block did (`model/fit.py`'s dac_fit,
`model/deck.py`'s hop_shape; the bench prints the deck's step against the block's, `dac_mid_*` and
`dac_residue_*`); the band lines switch at the logic's edge, as the circuit's do (no band-line delay is built,
DR-15). Runs: `signoff sim signoff/sasra.toml model --corner C --at ndiv=N -j 1` at commit d41696c, one at a time,
2026-12-21, 20:08 to 20:27 UTC.

| figure | tt N=12 | ss N=12 | ff N=12 | tt N=18 | ss N=18 | ff N=18 |
|---|---|---|---|---|---|---|
| ramp_err_ps | 19.15 | 36.88 | 20.47 | 18.59 | 39.85 | 21.42 |
| ramp_hops | 2 | 3 | 2 | 2 | 2 | 2 |
| ramp_lost | 0 | 0 | 0 | 0 | 0 | 0 |
| rj_ps | 1.371 | 1.307 | 1.394 | 1.215 | 1.131 | 1.248 |
| bw_mhz | 1.62 | 1.397 | 1.581 | 1.604 | 2.543 | 1.557 |
| lock_us | 8.682 | 8.682 | 8.89 | 8.682 | 8.682 | 8.682 |
| rl_err_ps | 1.851 | 1.074 | 2.384 | 1.82 | 1.181 | 2.605 |
| points_per_cycle | 7.502 | 7.425 | 7.804 | 7.473 | 7.366 | 7.7 |
| cosim_ahead_reports | 2 | 1 | 2 | 2 | 1 | 0 |
| dac_mid_fall_ps | 234.2 | 423.9 | 147.9 | 234.2 | 423.9 | 147.9 |
| dac_mid_fall_circuit_ps | 227.4 | 417.3 | 141.3 | 227.4 | 417.3 | 141.3 |
| dac_residue_fall_code | 0.5337 | 0.5304 | 0.4013 | 0.5337 | 0.5304 | 0.4013 |
| dac_residue_fall_circuit_code | 0.4976 | 0.4532 | 0.3731 | 0.4976 | 0.4532 | 0.3731 |
| dac_mid_rise_ps | 177.6 | 352.8 | 101.3 | 177.6 | 352.8 | 101.3 |
| dac_mid_rise_circuit_ps | 173.3 | 345.1 | 98.83 | 173.3 | 345.1 | 98.83 |
| dac_residue_rise_code | 0.2208 | 0.2373 | -0.02706 | 0.2208 | 0.2373 | -0.02706 |
| dac_residue_rise_circuit_code | 0.2109 | 0.2034 | -0.02819 | 0.2109 | 0.2034 | -0.02819 |
| bench_cpu_s | 372.1 | 363.3 | 333.4 | 315.6 | 301 | 329.9 |
| ramp_cpu_s | 110.1 | 91.77 | 95.71 | 108.6 | 97.28 | 107.1 |
| wall_min | 3.278 | 3.201 | 2.883 | 3.084 | 2.906 | 3.004 |

The ramp rows on the repaired model: ramp_error misses at ss (36.9 ps at N = 12, 39.9 at N = 18, against 30):
each hop cycle runs -26 to -40 ps, the ring a band fast while vctl, through the one-shot, reaches the step's
midpoint 417 ps after the band line (the transistor hop bench's case at ss, DR-15); the hops then settle in
112 to 159 cycles. tt and ff meet it (18.6 to 20.5 ps); no run lost lock. cosim_ahead_reports counts d_cosim's
reports of a time past ngspice's accepted one (doc/failures, model-cosim-ahead).

## Set-up and use

Sasra needs the sign-off tool `signoff` (on the machine's PATH; it is the project's sign-off and is not part of
this repository), ngspice 45 with OSDI and d_cosim, Verilator 5, Icarus Verilog, the ASAP7 kit under
`$PDK_ROOT`, GNU make and python3. On a fresh machine these two commands do all the set-up (each installs the
Python packages of `requirements.txt` first):

```
make lock      # the transistor loop at typical, N = 16 (about 40 minutes on a quiet machine): its figures, doc/plots/lock_transient_*.png
make test      # the project's tests: RTL benches, bench library, argument checks, the fast loop (what .ci/run calls)
```

`make lock` ends with signoff's status: non-zero while a row of the loop bench is not met (the phase step's
comparison, model_match), as `signoff/pending` says.

The default sign-off run's folder is `build/signoff/sasra-nominal` (the configuration's variable `wire`, the
nominal wire loads). `make wireload [NOMINAL=folder]` runs the wire-load variants double and bbpd_rmux (`signoff
run signoff/sasra.toml -D wire=...`, about 200 minutes, outside CI) and writes doc/wireload.md; `make bringup`
runs the C bring-up on the model; `make datasheet RUN="..."` writes the datasheet from the last whole run.

`make lock N=12 CORNER=ss_0p665v_100c` runs another divide ratio or corner; a bad argument (N outside 12..18,
an unknown corner) stops at once with a message. `make fast` runs the same loop on behavioural blocks with the
real logic, `make ring` the ring's tuning bench, `make model` the phase-domain model and its jitter budget (N and
CORNER as `make lock`; it draws doc/plots/phase_noise_*.png), `make signoff` the whole sign-off (`signoff run
signoff/sasra.toml`). One bench at one corner while designing: `signoff sim signoff/sasra.toml BENCH --corner NAME`.

## Layout of the repository

| Folder | What |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a file: `refbuf`, `bbpd`, `ring`, `rmux`, `divider`, `dac`, `bias`, `outbuf`; `mdll.sp` wires them (included by decks, never a cell; a 0 V ammeter on each block's supply); `params.sp` the wire loads and `wire/` the wire-load study's variants |
| `rtl/` | the logic in SystemVerilog: the product's top `sasra_top` (the register block `regs` on the simple bus and the loop logic `sasra_ctrl`: sequencer, frequency counter, band search, gain normalisation, filter, modulator, decoders, lock detect, drift) and the d_cosim wrappers |
| `sw/` | the register map (`regs.toml`, the one source), its generator `gen_regs.py` and its outputs (the C header `sasra_regs.h`; the map's table and the RTL bench's map are generated too), the C bring-up code `bringup.c` and its DPI bus master for the `bringup` bench |
| `flow/` | the logic's OpenROAD flow on ASAP7 (its configuration and constraints; the `flow` bench runs it) |
| `tb/` | the RTL benches and d_cosim smoke decks (`tb/run.sh`, prints `failures = N`) |
| `benches/` | the sign-off benches (`loop`, `ring`, `model`, `bringup`, `hop`, `flow`, `ripple`, `dac`, `div`, `restart`, `bbpd`, `refbuf`, `outbuf`, `logic`; `bbpd_mc`, the detector's mismatch runs, runs inside `loop`), the behavioural stand-ins of the fast bench, and `run_minutes.py` (each run's minutes, printed by CI) |
| `model/` | the phase-domain model (the ring's time error in Verilog-A, built with OpenVAF), its fits from fresh block runs, and the jitter budget |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet (`datasheet.md`, generated by `datasheet.py` from `datasheet.in.md` and one sign-off run), the register map's table, the wire-load study, block interfaces (a section a block), the benches' methods (verification, a section a bench), the review tables, plots, and one note a design failure in `doc/failures/` |
| `tests/` | the project's own tests (pytest) |

Documents: `doc/interfaces.md` (levels, polarities and timing between blocks, the logic's ports),
`doc/review.md` (the review findings DR-1..DR-17 and the run that shows each), `doc/design_review.rst` (the cases of the second
review of the plan), `doc/failures/` (designs that did not work, with cause and fix).
