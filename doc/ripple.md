# The ripple bench's method

The stretch row supply_ripple (ripple.pj_ps, at most 2 ps, printed, not binding): the period jitter that 20 mV
of 1 MHz supply ripple gives. The bench (`benches/ripple.py`) runs the ring, the mux, the DAC, the bias cell
and the detector at its corner (every deck includes the corner's header and netlist; nothing is read from
another bench). N = 16 unless the row sets ndiv. The ripple is read the stricter way: 20 mV peak on the one
supply of the ring, the mux, the bias cell, the DAC and the logic's lines (the band lines and the DAC's
thermometer lines are high at vdd).

## 1. The operating point
The DAC's fit (model/fit.py, dac_fit: its static law and poles) and the ring's law at the corner's temperature
alone, from model/fit.py's ring decks by the ring fit's rules: band 8 at mid-code names the lock band b0 (nearest
N fref), band b0 at the fit's three codes (4, 16, 27) gives the quadratic law in vctl, its gain per code at
mid-code (K, which scales the loop's gains) and the lock code c* (fractional) on the DAC's law. The ripple holds
one temperature, so the ring fit's 0 and 100 C law, its 50 C bow and its band steps are not run; as the phase-step
model's ring law, the same law stands at 0 and 100 C and the band plan's step for the band steps (the preset start
takes no hop). At tt this gives code 16.832 against the whole fit's 16.829 (signoff sim at tt, 2026-12-21; ss and
ff sit at the fit's own 100 and 0 C). The DAC and the bias cell are solved (.op) at codes floor(c*) and floor(c*) + 1 at vdd and vdd +-20 mV;
vctl is interpolated to c*.

## 2. The supply's paths, by superposition
The supply reaches the ring's period by three paths (review DR-28 asks for them apart): the ring's and the mux's
own devices (their supply, the band lines, the mux's idle reference input), vfix (the bias cell's output) and
vctl (the DAC's output). Each ring deck is the model fit's ring deck (model/fit.py, ring_circuit: the ring closed
through the mux, vctl and vfix from sources) with one path moved to its level at vdd +-20 mV and the others
held at vdd's:

| deck | supply of ring and mux | vfix | vctl |
|---|---|---|---|
| centre | vdd | vfix(vdd) | vctl(vdd) |
| own +-20 | vdd +-20 mV | vfix(vdd) | vctl(vdd) |
| vfix +-20 | vdd | vfix(vdd +-20 mV) | vctl(vdd) |
| vctl +-20 | vdd | vfix(vdd) | vctl(vdd +-20 mV) |

vfix(v) and vctl(v) are the .op levels of section 1. Slopes are central differences,
g_x = (T_x(+20) - T_x(-20)) / 40 mV in s/V of supply, and the total is their sum g_tot = g_own + g_vfix + g_vctl:
central differences of separate moves add up to that of the joint move to third order (the cross terms are
even and cancel). The vfix decks also give vfix's gain for the budget's vfix noise, (1/f) df/dvfix at the lock
code, in place of the ring fit's two runs at mid-code +-5 mV. With vfix from a source the ring runs 0.06 %
slower than with the bias cell live (250.03 against 249.89 ps at tt, as doc/failures, ring-bench-run-time saw);
the slopes are the old bench's within 0.3 % (below).

The blocks' paths (review DR-28 names the ring's, the bias cell's and the DAC's): vctl moves with both the bias
cell's supply (its current into the DAC) and the DAC's own (its supply and the thermometer lines), so the DAC
deck is solved again with each block's supply alone at vdd +-20 mV, and vctl's path is shared out by those two
moves of vctl (first order; the shares' sum, printed, is 1 where they superpose). The bias cell's path is vfix's
plus its share of vctl's, the DAC's the rest, the ring's (and the mux's) its own; each is printed in ps a mV and
in % of frequency a 100 mV (sens_ring_*, sens_bias_*, sens_dac_*).

Each deck runs SETTLE + COUNT + 1 ring cycles (3 + 6 + 1, 5 % over at N fref; a deck short of cycles runs again
half as long again) at a 1 ps largest step; its period is the mean over the COUNT cycles. The step and the count,
from the same decks at tt (N = 16; the centre, the paths at +-20 mV and the total at +10 mV, 3 + 16 + 1 cycles):

| largest step | CPU of the 8 decks (16 cycles) | period against 1 ps | own | vfix | vctl | total (ps/mV) |
|---|---|---|---|---|---|---|
| 1 ps | 144.5 s | | -0.02022 | -0.02802 | -0.04596 | -0.09419 |
| 2 ps | 106.9 s | -0.018 to -0.028 % | -0.02084 | -0.02798 | -0.04603 | -0.09486 |
| 3 ps | 83.7 s | -0.069 to -0.097 % | -0.02193 | -0.02831 | -0.04577 | -0.09601 |

(side runs of benches/ripple_step.py, 2026-12-21, beside other workers.) The larger steps' period error is not
the same at each supply: 2 and 3 ps move the own path's slope 3.1 and 8.5 %, and at ff, where the paths nearly
cancel (doc/failures, ripple-supply-sensitivity), that would move the total by about its own size
(doc/failures, ripple-step-3ps). At 1 ps, 3 cycles dropped, the slopes from 6, 8, 10, 12 and 16 counted cycles
agree within 0.15 % (own -0.02022 to -0.02025, vfix -0.02800 to -0.02805, vctl -0.04595 to -0.04600 ps/mV); the
old bench's decks (1 ps, 16 cycles after 8, the bias cell live) gave -0.02022, -0.02806 and -0.04585.

## 3. Open loop
A supply v(t) = A sin(2 pi f_r t) modulates the ring's relative period by e(t) = (|g(f_r)| / T0) A sin(...),
T0 = Tref / N. With full realignment the ring's error accumulates over the N ring cycles of reference cycle k:

    Delta_k = integral over the cycle of e(t) dt,   peak  Delta_open = (|g(f_r)| / T0) A Tref sinc(f_r Tref)

Each free ring cycle of reference cycle k lasts T0 + Delta_k / N, and the realigned cycle, which ends on the
reference edge, T0 - (N - 1) Delta_k / N: the realigned cycle is the largest deviation of any output cycle,
pj_open_ps = (N - 1) / N x Delta_open (ol_mod_ps = Delta_open).

## 4. The loop's suppression
The per-cycle error under the loop is Delta / (1 + L(f)) (model/budget.py), L(z) = K_bb z^-1 D(z) P(z) from
budget.loop_gain: alpha and beta the tracking settings normalised by the fitted gain per code, the fitted DAC
poles, and K_bb = sqrt(2/pi) / sigma, sigma the detector's rms input, found self-consistently by budget.evaluate
from the ring's, vctl's, vfix's and the modulator's noise (the model bench's first budget, first_budget; the
model bench's final bandwidth uses the rms of its noisy model run instead, which this bench does not take).
supp_lin = |1 / (1 + L(f_r))| at that K_bb. The ripple adds to the detector's input a sinusoid of amplitude
a = Delta_open |1 / (1 + L)| that may be larger than sigma: the detector then saturates, and its gain for the
ripple is the describing function of a sign detector for a sinusoid a in Gaussian noise sigma:

    N(a) = (2 / (pi a)) x integral_0^pi erf(a sin(theta) / (sigma sqrt 2)) sin(theta) d(theta)

(sqrt(2/pi) / sigma for a << sigma, 4 / (pi a) for a >> sigma). The suppression is |1 / (1 + L(f_r; N(a)))| at
the fixed point a = Delta_open |1 / (1 + L(f_r; N(a)))| (damped iteration):
pj_ps = (N - 1) / N x Delta_open x supp, the row's figure; pj_lin_ps beside it with the noise-only K_bb.
Left out: the ripple's effect on the reference buffer's and the detector's delays (a reference edge's timing
passes straight to the output), and the modulator's dither at the lock code.

## 5. Checks (not the figure)
- Quasi-statics and superposition: one transient of the centre deck with the three paths moving at once, the
  supply of the ring and the mux 20 mV peak at N fref / 32 (125 MHz at N = 16; a period's sample averages the
  ripple over 1/32 of its period, 2e-3 of the fundamental), vctl and vfix following the supply along the
  parabolas through their .op levels at vdd -20, 0 and +20 mV (plain sines leave out their bend: doc/failures,
  ripple-check-linear-control-lines); 32 single ring periods after 1 ns fitted to
  p0 + p1 t + c_1 cos + s_1 sin + c_2 cos 2 + s_2 sin 2: check_ratio = s_1 / (g_tot A), the part in phase with
  the supply against the paths' sum (1 when quasi-static), and check_quad_ps = c_1 apart: a term of the supply's
  rate, about 0.06 to 0.07 ps at 100 MHz at every corner, half that at 50 MHz (ff, side runs of the check,
  2026-12-21), so under 0.001 ps at 1 MHz. At ff, where the paths cancel (an in-phase part of 0.09 ps), it is
  most of the amplitude check_mod_ps.
- Linearity, one side: for T = T0 + g v + k v^2 under v = A sin, s_1 = g A and c_2 = -k A^2 / 2, so the slope from
  vdd to vdd + 10 mV is g (1 + k 10 mV / g), and lin_err_pct = 100 k 10 mV / g = -100 x 2 x 10 mV c_2 / (A s_1).
  (The old bench compared central slopes at +-10 and +-20 mV, a third-order figure: -0.85 % at tt; its decks give
  -8.3 % in this one-sided sense.)
- The suppression on the model itself: the model bench's preset start (preset_deck: the whole logic through
  d_cosim, the fitted ring, DAC and detector, the scaled gains), its held run, with the ripple added to the
  ring's frequency noise node as w(t) = (|g(f_r)| / T0) A sin(2 pi f_r t); once without noise and once with the
  model bench's noise. Delta_k over whole ripple periods after 500 cycles is fitted to a sinusoid at f_r:
  model_supp_<run> = its amplitude / Delta_open; model_pj_ps = (N - 1) / N x the noisy run's largest |Delta_k|.

## Cost
bench_cpu_s is the bench's CPU (its ngspice and build processes); the bench's log splits it by part. Measured
(signoff sim of d933dcf, 2026-12-21, N = 16, one corner at a time beside other workers, load about 10 on 8
cores), seconds of CPU:

| corner | the fits (DAC, ring law) | the paths and the check | the model's noise runs | the model check | bench | wall |
|---|---|---|---|---|---|---|
| tt | 43 | 80 | 98 | 70 | 291 | 3.3 min |
| ss | 77 | 112 | 107 | 63 | 359 | 4.1 min |
| ff | 56 | 92 | 81 | 63 | 292 | 2.9 min |

Before (the bench comment's measurement): 19 / 16 / 17 minutes of CPU and 11.6 / 9.3 / 10.1 of wall time; the
old bench at tt again on this machine, 2026-12-21: 10.9 minutes of wall time. What was cut: the whole ring fit
(16 ring runs at 0, 50, 100 C and the corner's) for the ring's law at the corner's temperature (4 runs, 3 where
the lock band is band 8); nine ring decks of 32 cycles for seven of 10.5; a check transient of 400 cycles at
10 MHz for 32 at 125 MHz. The model's noise runs (first_budget) and the model check (the logic's build, the
detector's fit, two model runs of 3,001 cycles) are the model bench's own, unchanged.
