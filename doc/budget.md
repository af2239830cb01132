# Sasra jitter budget notes

How `model/budget.py` and `model/noise.py` build the budget's ring and mux terms and the sample-and-hold's
images (Sasra architecture, Model and budget; review DR-23), and the runs that check them. Runs named "driver"
below call `fit.dac_fit`, `fit.ring_fit`, `fit.lock_code` and the model bench's `first_budget` (no model
runs: the first pass, its detector rms found self-consistently), on one machine with about 14 runs on 8 cores.

## Nodes counted

The ISF transient and the `.noise` at the bias points hold the ring and the mux passing the ring (vctl and vfix
from sources: their noise is the vctl and vfix terms). Each kind's node is kicked and sensed; its copies
(the other rail, and stage 3 for stage 1) count as it:

| kind (kicked) | counts | term |
|---|---|---|
| xring.s1p | s1p, s1n, s3p, s3n (stage outputs with band loads) | ring |
| xring.s2p | s2p, s2n | ring |
| op | op, on (stage 4: the mux's ring leg, the divider and the buffer) | ring |
| xmux.xp | xp, xn (the mux's ring leg, its shared node) | mux |
| ip | ip, in (the mux's output inverter, the ring's input) | mux |

The bench notes each kind with its share (`budget counts ...`) and prints `rj_mux_ps` beside `rj_ring_ps`. The
mux's reference leg is off while the ring passes; its noise at the realigned edge is the reference term's
allocation. The select and hand-back gates (selb, sele, the latch) are static or off the edge's path and are
not counted.

## The ISF with few kicks

- A probe run (6.5 ring periods) gives the period and every node's edges. Each kind gets 10 of the 50 kicks,
  at even steps of a weight over the cycle: 0.3 of it even, the rest where its node or the node it drives
  switches within 0.06 of a cycle after the kick or 0.03 before (the ISF's lobes start before an edge and reach
  over the next stage's edge).
- Kicks come 0.6 of a period apart (35 periods for 50 kicks at tt), the next kick's phase picked greedily. A
  kick's shift is read at the last crossing of any of the loop's five pairs before the next kick, at least
  0.45 period after it, by a cubic through the samples either side (linear interpolation across a 1 ps step
  errs by about 5 fs, a tenth of a kick's largest shift).
- Reading half a period after a kick gives the settled shift: on the model bench's own ISF runs at tt, N = 12
  (2026-12-21, commit f61b218; 24 kicks 2.04 periods apart), the shift read 0.4 period after each kick is
  within 0.025 ps/fC of the one read 1 to 2 periods after, at h up to 4.1 ps/fC.
- The cycle's averages take h and S linearly interpolated between the bias points (the kicks' phases): a
  narrow lobe sampled on its flanks is not spread over the gap beside it, as the trapezoid of h^2 S spreads it
  (the trapezoid, on a first placement of the kicks that followed the edges only, gave the mux 0.325 ps against
  the 150 kicks' 0.209 by the same sum).
- Check against 150 kicks (30 a kind, even): driver at tt, N = 12, 2026-12-21, commit 096bb93:

| | 150 kicks, even | 50 kicks at the edges |
|---|---|---|
| xring.s1p (4 nodes) | 0.276 ps | 0.259 ps |
| xring.s2p (2) | 0.166 | 0.187 |
| op (2) | 0.206 | 0.211 |
| xmux.xp (2) | 0.119 | 0.116 |
| ip (2) | 0.161 | 0.153 |
| ring / mux | 0.382 / 0.200 | 0.383 / 0.192 |
| rj (first pass) | 1.481 | 1.480 |

- A 2 ps largest step took 0.58 of the CPU and moved the ring and mux terms by 3 %, but put 0.05 ps of noise
  on single shifts (h off by 1 ps/fC where it is 0): the ISF runs keep 1 ps (kit notes).

## The sample-and-hold's images

A frequency-modulating source's time error free running is y = w / (j 2 pi f). Realigned at each reference
edge, x(t) = y(t) - y(t_k): the hold of the sample y(t_k) aliases S_y near every multiple of fref down to f.
Averaged over the cycle (H_p = H_up / N = e^(-j pi f T) sinc(f T)):

    S_x = S_y |1 - H_p|^2 / |1 + L|^2  +  S_a |H_p + L|^2 / |1 + L|^2,   S_a = sum over m != 0 of S_y(|f - m/T|)

The first is the thesis's H_rl term. In the second the loop, which sees the same samples, follows the aliases:
at L = 0 it is sinc^2(f T) S_a, under a strong loop S_a itself. For white FM, open loop, the two add to
S_w 2 (1 - sinc(2 f T)) / (2 pi f)^2 and the images alone are S_w (1 - sinc^2(f T)) / (2 pi f)^2: 35 % of the
baseband's power (16 % of rms) from 10 kHz to 100 MHz, review DR-23's estimate.

The sum takes 64 images either side, then the rest in closed form from S_w at the 64.5th image held flat:
sum over m > M of 1/(m -+ u)^2 is about 1/(M + 1/2 -+ u). For white FM the part beyond 64 is 0.7 to 0.9 % of
the sum, and the closed form is good to 1e-6 of it. It is worked out below fref / 2 only (the band ends at 100 MHz).
All FM terms carry their images: the ring's, the mux's and vfix's white floors most (vfix's .noise is still
21 nV/rtHz at 10 MHz, DR-14), vctl's and the modulator's hardly (the DAC's poles; the modulator's zeros at
every multiple of fref).

Checks (tests/test_budget.py): the closed forms above on the grid (a factor 2 on the images fails); a strong
loop leaves S_a; a Monte Carlo of white FM realigned every cycle under a loop that sets each cycle's frequency
from the last error (L = g z^-1 / (1 - z^-1), g = 0.3) against the formula read at the simulation's 16 edges a
cycle: 0.93 of it from 15 to 40 MHz, where the images are 32 % (the simulated correction ramps within a
cycle, the budget's is smooth); without the images 1.36, with them doubled 0.70, with L's sign turned 1.52.
The test allows 12 %.

The budget reads the output continuously, as the thesis does. Read at N evenly spaced edges a cycle, the
first edge realigned, white FM's power at low offsets is (N - 1)(2N - 1) / (2 N^2) of it: 0.88 at N = 12. The
estimate errs high by about 6 % of rms in the FM terms (`budget.fm_output(..., edges=N)` gives it).

## Cost

`first_budget` (probe, the two ISF runs side by side, the bias points, the control lines; CPU of its ngspice
runs): 152 s before (24 kicks on two ring nodes, 12 bias points), 129 s after (50 kicks on five kinds, 50 bias
points), driver at tt, N = 12, 2026-12-21, commits f61b218 and 096bb93, the same fits.

## Before and after, every corner

First pass (the detector rms found self-consistently), N = 12, rj and its terms in ps rms from 10 kHz to
100 MHz; driver, 2026-12-21, the same fits for both, commits f61b218 (before) and 096bb93 (after):

| corner | rj | ring | mux | vctl | vfix | modulator | reference | bw (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.407 / 1.480 | 0.337 / 0.383 | - / 0.192 | 0.962 / 0.963 | 0.925 / 0.998 | 0.150 / 0.150 | 0.247 / 0.247 | 1.59 / 1.57 | 152 / 129 |
| ss | 1.344 / 1.408 | 0.470 / 0.465 | - / 0.295 | 0.823 / 0.823 | 0.918 / 0.968 | 0.063 / 0.063 | 0.247 / 0.247 | 1.37 / 1.36 | 168 / 113 |
| ff | 1.475 / 1.543 | 0.287 / 0.322 | - / 0.144 | 1.086 / 1.088 | 0.857 / 0.945 | 0.345 / 0.345 | 0.247 / 0.247 | 1.49 / 1.48 | 169 / 130 |

The detector's term is 0.012 to 0.014 ps throughout. The images are about half of the ring's and the mux's rms
(0.19 of 0.38 ps and 0.10 of 0.19 at tt) and 0.30 to 0.40 ps of vfix's; the ring's term before had neither
its images nor op's own ISF (op counted as stage 2), and its 12 even kicks a node missed the narrow lobes.

The whole model bench, N = 12, at the model's detector rms (signoff sim, 2026-12-21; after: commit 7ad0860, whose code
is unchanged since; before: commit f61b218), ps rms; row jitter met at every corner:

| corner | rj | ring | mux | vctl | vfix | modulator | reference | bw (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.407 / 1.480 | 0.337 / 0.383 | - / 0.192 | 0.962 / 0.963 | 0.925 / 0.998 | 0.150 / 0.150 | 0.247 / 0.247 | 1.60 / 1.59 |
| ss | 1.344 / 1.408 | 0.470 / 0.465 | - / 0.295 | 0.823 / 0.823 | 0.918 / 0.968 | 0.063 / 0.063 | 0.247 / 0.247 | 1.38 / 1.38 |
| ff | 1.475 / 1.543 | 0.287 / 0.322 | - / 0.144 | 1.086 / 1.088 | 0.857 / 0.945 | 0.345 / 0.345 | 0.247 / 0.247 | 1.49 / 1.49 |
