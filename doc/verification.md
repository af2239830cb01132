# Sasra verification

How the benches measure; the figures are in the README and the datasheet.

## Loop bench

The whole MDLL in transistors (`benches/loop.py`), the loop logic `sasra_ctrl` through d_cosim, one corner and
one N a run. Every deck starts from its operating point (review DR-11): only the ring's two outputs and the
divider's flop outputs by `.ic`; the lines the logic drives come from sources that give its reset values through the operating point and the
first 400 ps, then the logic's bridges, each through a 200 ohm driver resistance (in the open-loop runs too).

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
   by what that code does to the ring's edges up to the first realigned edge. 8 cycles to settle, 40 held (ending where the logic's third 16-cycle lock window ends):
   lock (the logic's lock bit and the bench's own checks), the realigned-cycle error, power. The larger of the
   two decks' errors is the row's.
7. **The phase step (review DR-9, DR-19).** The -3 sigma deck goes on: the logic's alpha_trk and beta_trk
   inputs take the gear's values half a cycle before edge 49, and a load joins the detector's cr before edge 50:
   about 32 ps (Sasra step study), on cr so that ckg and the latch clock move together (a step on gn alone meets
   the latch clock: doc/failures, loop-step-on-gn-latch-clock). The load is found between two calibrations in
   the landing passes (the delay bends at that size); the deck measures the step at ckg against rp
   (step_meas_ps) and the latch clock's move beside it (step_latch_ps). Then 95 cycles of response. The model
   (model/step.py), fitted at the corner from its own block runs, takes the same preset, start, skew, gear and
   step; the row model_match is the integrators' largest gap from the cycle before the step, as a share of the
   transistors' excursion. Beside it: the floor (the model against itself with another noise seed) and the DR-9
   contrast (the model against itself with its DAC step 1.3 and 0.7 times, row step_dac_contrast), and
   doc/plots/step_response_*.png. The step deck (its held window too) and the model's step runs take the
   logic built with the run gear off (run length 0, a register setting: review DR-28): with it on, a study on
   the model put the floor above 20 % at every corner. The other hold deck keeps the reset values. The held
   window (48 cycles) is shorter than the reset run length (96 one-sided decisions), so the gear cannot engage
   in either deck's held window; the two builds part only after the step.

## Behavioural stand-ins
`benches/behavioural/blocks.sp`: stand-ins for the leaf blocks, with the transistor blocks' names and ports,
for the fast loop bench (`benches/loop.py --behavioural`). Each is an ideal element with the block's planned
figures (Sasra architecture, sections Blocks and Budgets); none is a design. vdd comes from the deck's header.
hi(x) is a smooth logic threshold at vdd/2, hd(x) a differential one (each rail of a pseudo-differential
stand-in follows the difference of its inputs, as the cross-coupled pairs of the real stages enforce).

## Ring bench

The ring's band plan (`benches/ring.py`; review DR-1): rows range_low, range_high, band_overlap.

The ring and the realignment mux close the loop as in the MDLL: ring op/on -> rmux fp/fn -> rmux op/on -> ring
ip/in, the mux passing the ring (sel = 0, rp = 0, rn = vdd). The DAC, fed by the bias cell, holds vctl at a
static thermometer code; the bias cell also gives vfix. For every band 0..15 the ring runs at codes 2 and 29:
the integrator's rails less the modulator's excursion, the codes the loop can hold, so 'covered' in the
specification means reached with these codes. Temperature, supply, models, rscale and cscale come from the
sign-off header; the rows run this bench at 0 and 100 C at every corner.

Load on the ring's outputs, as in the MDLL: op drives the divider's ckp and the output buffer's input, on the
divider's ckn; each of those inputs is represented by 1 fF (a few fins of gate), so op carries 2 fF, on 1 fF.
The ring has its own supply source, so its power is measured alone.

The DAC is held static, so its output is its operating point: a first deck solves the whole DAC, fed by the
bias cell, at codes 2 and 29 (.op) and reads vctl. The ring decks then drive vctl from an ideal source at that
level (the DAC's static devices would more than double the run time, and its output filter's capacitors make
its impedance nil at the ring's frequency), while the bias cell runs live in every ring deck, so vfix carries
the ring's gate kicks. Each case starts from an operating point with the ring's ports held in one phase (.ic);
the ring then runs a counted number of cycles: SETTLE cycles are dropped and the mean period is taken over
COUNT cycles (rising zero crossings of op - on).

Run time (review DR-12; each ring run took 2.3 to 3.6 minutes of wall time in CI's run of 2026-12-21 on a clean
clone of 8af5abd). The bands run from 0 up, one deck a band
(one ngspice process at a time, the two codes in one deck), and each case's stop time is counted in cycles:
SETTLE + COUNT + MARGIN periods of the same code one band down, the slower band (a band step is 6 to 7 %), so
the stop falls at least a period after the last counted edge. Band 0, the first, is sized from the band plan's
nominal law and a slow guess of the corner. A case that comes out short of cycles (a ring slower than its
lower band, or than the guess) runs again, three times as long, in a deck of its own. The largest step is 2
ps: at least 64 steps a cycle at the fastest band of the fastest corner (7.8 GHz, ff at 0 C), against the 50
that Notes on the kit and the tools (ngspice) ask for a frequency. Against this bench as it was (1 ps, 8
cycles counted after 3, every case from one static guess), at all three corners, 0 and 100 C: every band's two
frequencies within 0.1 % (most at band 15, which runs slow at 2 ps), the overlap, step and span figures within
0.04 points, power_4g_mw within 0.06 %, in 0.3 of the CPU time. The comparison, and why the live bias cell
needs 3 settling cycles, are in the failure note 'Ring bench: over its share of CI's time'.

Figures:

- `f_lo_ghz`: band 0 at code 2 (the lowest frequency the loop can hold)
- `f_hi_ghz`: band 15 at code 29 (the highest)
- `overlap_pct`: least over adjacent bands of (f_high(k) - f_low(k+1)) / f_low(k+1) * 100
- `step_max_pct`: largest step between adjacent bands at code 2, f_low(k+1)/f_low(k) - 1, in percent
- `span_min_pct`: least fine span over the bands, f(29)/f(2) - 1, in percent
- `span_max_pct`: largest fine span over the bands
- `power_4g_mw`: ring supply power at 4 GHz, interpolated in the band whose codes 2..29 hold 4 GHz nearest
  their middle

Every band's two frequencies, ring powers and vctl levels go to ring_bands_<corner>_<temp>c.csv in the run
folder (benches/plot_ring.py draws it).

## Reference buffer bench

The reference buffer against a ring stage (`benches/refbuf.py`; review DR-3, DR-16); its figures are not sign-
off rows yet (signoff/pending, own_rows).

xin is the reference, a 250 MHz sine of 0.3 V peak from an ideal source to ground. rp rn and dp each carry a
copy of the mux's reference rail (what they drive in the loop: the rmux block's rail, and the detector's
replica of it), clk 5 fF of logic clock; rp, rn and dp also carry the top level's wire load. Beside it the
ring block runs free at mid-band (band 8: loads t1..t7 on; vctl and vfix at 0.45 V, where the bias cell's vfix
and the DAC's mid-code vctl sit at every corner), its output pair closed on its input pair through a copy of
the mux's rail each (the ring inverts once, the rails do not). op and on also carry what they carry in the
loop (the Sasra block diagram, the mdll level): on op the divider's copy of the mux's ring rail, the mux's
hand-back gate and the outbuf's first stage; on on the divider's clock inverter and window gate and the mux's
hand-back dummy; both the top level's wire load. The ring's op, the edge the mux sees on fp, is the yardstick
for rp's.

Figures:

- `refbuf_rp_rise_ps, refbuf_ring_rise_ps`: 20-80 % rising edges of rp and of the ring's op
- `refbuf_rp_fall_ps, refbuf_ring_fall_ps`: the same, falling
- `refbuf_slew_ratio`: rp's rising 20-80 % time over the ring's op's (1 = the same edge)
- `refbuf_fall_ratio`: the same for the falling edges
- `refbuf_sa_rise_ps, refbuf_sa_fall_ps`: 20-80 % edges of sa, the replica's input (rail b)
- `refbuf_ring_s3_rise_ps, refbuf_ring_s3_fall_ps`: the same of the ring's third stage (both rails), whose
  edges sa copies
- `refbuf_vbias_v`: the replica's foot bias vbias, its mean over the measured cycle
- `refbuf_dp_rise_ps, refbuf_dp_fall_ps`: 20-80 % edges of dp, the detector's tap
- `refbuf_dp_delay_ps`: from xin's rising zero crossing to dp's rising edge at vdd/2
- `refbuf_dp_duty_pct, refbuf_clk_duty_pct`: duty at vdd/2 of one whole reference cycle
- `refbuf_rp_dp_skew_ps`: |rp - dp| at vdd/2 on the rising (reference) edge
- `refbuf_leg_skew_ps`: the mux rail's shared node x falls that much later after rp's rising edge than after
  the ring's op's (each from vdd/2 to vdd/2): what the edges' difference in shape adds to the realigned cycle
  in the mux's leg
- `refbuf_power_mw`: refbuf supply power over that cycle

## DAC bench

The DAC's static law, its poles, its fast settling, and the bias cell (`benches/dac.py`; cells dac, bias); its
figures are not sign-off rows yet (signoff/pending, own_rows).

Figures:

- `dac_step_mv`: mean step of vctl over codes 0..31 (static, one .op a code)
- `dac_dnl_max`: worst |DNL| in codes, from the same static codes
- `dac_monotonic`: 1 when every step is positive
- `vctl_lo_v, vctl_hi_v`: vctl at codes 0 and 31
- `dac_rscale_dev_pct`: largest deviation of vctl (codes 0 and 31) when rscale alone is set to 0.8 and to 1.2,
  in % of the corner's own value (the law is a ratio of ideal resistors)
- `pole1_mhz, pole2_mhz`: poles of the RC path, from an .ac analysis of vctl over the amplifier's output (a
  two-pole fit of 1/H - 1 = a s + b s^2)
- `fast_settle_ns`: time for vctl to come within 0.1 code of its static value (and stay there) after a 1-code
  step (15 to 16) with a rising edge on fast; slow_settle_ns the same without it
- `dac_power_mw`: the DAC's supply power (largest over codes), bias_power_mw the bias cell's (with the 10 uA
  it sources into the DAC)
- `vfix_v`: the bias cell's vfix
- `dac_fall16_mv`: vctl at code 16 at 0 C less that at 100 C (review DR-20; model/fit.py's static sweep)
- `hop_mid_dn_ps, hop_mid_up_ps`: a hop's code step with fast (28 -> 20 and 3 -> 11, fast as sasra_ctrl issues
  it; review DR-21): vctl's midpoint after the lines' midpoint (model/fit.py's step runs)
- `hop_residue_dn_code, hop_residue_up_code`: what is left 4 ns after the lines, in codes (positive: past the
  landing level)

The ring's vctl gates are stood in for by their capacitance at mid-code (RING_LOAD: the ring is not among this
bench's cells; the model's fit measures it on the ring itself, and takes C(vctl) for its steps).

## Divider bench

The divider and the realignment multiplexer (`benches/div.py`): rows div_fmax, div_window_early,
div_window_late, dr8_runts, dr8_extra_counts, dr8_missed.

1. Top counting frequency: the divider alone on an ideal ring-like clock (complementary PWL, 15 ps edges),
   started two edges before its terminal cycle; a run passes when fb rises once every N ring edges and cnt
   once every 4. Bisection on the clock frequency (to 4 %) gives div_fmax_ghz. The first run (4.5 GHz) has
   realignment off: sel must not move (sel_off_edges = 0).
2. Window at the locked rate N × 250 MHz (N = SIGNOFF_NDIV): divider and multiplexer on the ideal clock. The
   window is timed at the multiplexer's legs (its buffered select sele, selb), against the ring leg's Nth
   rising edge at ckp and the falling edges either side: win_early_ps and win_late_ps are how early and how
   late the reference may come and still be passed (both >= 56 ps wanted, 1.4 % of 4 ns), win_after_fall_ps
   the margin to the ring leg's falling edge before (> 0). The window now closes only once the ring leg has
   fallen after its Nth edge (the divider's closing waits for ck low, so that a ring held at the mux keeps its
   window until the reference comes; the mux's latch has handed back to the ring before that fall whenever a
   reference edge came): win_shut_after_fall_ps, the legs' return to the ring less that falling edge, is > 0
   by design, and win_late_ps is a lower bound (the clock of this run does not wait; a ring in the loop does).
   Supply power of each block over one divider cycle at that rate. Then both of the multiplexer's legs on one
   edge (as in lock): rmux_skew_ps, their largest delay difference.
3. Review DR-8: divider and multiplexer in a loop closed by an ideal ring (inverting delay line whose period
   is set 1 % fast or 1 % slow of 4 ns / N), realignment on, a 250 MHz reference at rp rn. The reference then
   arrives 1 % of N periods late (ring fast) or early (ring slow) against the ring's Nth edge. Each reference
   cycle must give one clean rising edge at op (no runt), one fb edge per N ring edges, and the realigned edge
   must follow the reference.
4. Restart (Sasra block interfaces, the restart line): the divider alone on the ideal clock, held by restart
   and released; its first fb edge must come E = 9 + 2 n4 + n0 ring edges after the release, none while held.

Figures (stdout): win_early_ps, win_late_ps, win_after_fall_ps, win_shut_after_fall_ps, fb_delay_ps,
win_extra_edges, div_power_uw, rmux_power_uw, rmux_skew_ps, dr8_late_ps, dr8_early_ps, dr8_runts,
dr8_extra_counts, dr8_missed, sel_off_edges, restart_edges, restart_edges_err, div_fmax_ghz.

## Restart bench

The ring restarted from a reference edge (`benches/restart.py`; second review of the plan, case 2): rows
restart_ok, restart_runts, restart_bad_counts, restart_missed.

Transistor ring, realignment multiplexer and divider, wired as in the MDLL (ring op on -> mux fp fn and
divider ckp ckn; mux op on -> ring ip in; divider sel -> mux), the bias cell giving vfix; vctl from an ideal
source at the level that puts the ring near N × 250 MHz (the DAC's output, held static; the DAC's own devices
would double the deck). The reference is an ideal complementary 250 MHz pair at rp rn with 15 ps edges;
restart and rl_en are ideal lines that change 40 ps after a reference edge, as the logic's registers do (Sasra
block interfaces, section The whole logic).

The sequence is the logic's entering acquisition (its states 7 then 5): the ring free-running (rl_en = 0,
restart = 0) at a phase of its own against the reference; restart raised after reference edge 0 and dropped
after edge 2, rl_en raised with that fall; then the ring should wait at the mux for edge 3, start from it, and
run realigned at edges 4 and 5 (N ring edges a period).

1. Calibration: bias cell and DAC alone at codes 2, 16 and 29 (.op) give vfix and the DAC's vctl levels; then
   the ring, mux and divider free-running (realignment off) at codes 2 and 29 in the band of the corner's
   guess and the two either side, and up to two more beyond them where none of the three holds the target (the
   guess is the band plan's nominal law); the band whose codes 2..29 hold the target nearest their middle is kept (as
   the logic's band search would), and vctl is interpolated in it (linear in frequency). The main deck's free-
   running cycles before the restart give the ring's actual error (ring_err_pct).
2. Restart deck: one transient at a largest step of 1 ps, 21.6 ns (the ring free from time 0, reference edges
   0..5 from 1 ns).

Figures (stdout):

- `restart_ok`: 1 when every check below holds, else 0
- `restart_first_ps`: op's first rising edge after the restart less the reference edge at rp (both 50 %)
- `restart_first_err_ps`: that delay less the mux's leg delay (op after fp on the free-running ring); the
  check: within 5 ps, the tolerance of the div bench's DR-8 realignment test
- `restart_stall_ps`: how long the ring waited at the mux: reference edge 3 less the ring leg's last rise
  before it (> 0: the ring was stopped, its Nth edge before the reference); the slack on the slow side
- `restart_open_ps`: sel's rise before edge 3 less rp's fall before it (> 0: the window opened with the
  reference leg low, so the switch made no edge); the slack on the fast side
- `restart_runts`: op or on pulses, high or low, shorter than a quarter ring period from restart's rise to the
  end
- `restart_bad_counts`: over the periods after edges 3 and 4: |ring edges in the period - N| summed, and fb
  edges other than one a period from edge 3 on
- `restart_missed`: realigned edges 4 and 5 whose op lag from rp is more than 5 ps off the leg delay
- `ring_err_pct`: the free-running ring's frequency against N × 250 MHz, in per cent

## Detector bench

The detector's zero against the mux's zero, its hysteresis and window (`benches/bbpd.py`; review DR-2): rows
bbpd_skew, bbpd_hysteresis, bbpd_window.

Cells refbuf, bbpd, rmux, divider, wired as in the loop: xin -> refbuf; rp rn -> the mux's reference leg; dp
-> the detector's ck; the divider's sel -> the mux; its fb -> the detector's d. The ring leg is the ring block
itself (review DR-16), driven as in the loop: its input pair from a multiplexer (a second rmux instance, sel
held on its ring leg, passing ideal pulses at N x 250 MHz), vctl and vfix at the ring's mid-band 0.45 V
(scaled with vdd), the band lines of the band that gives N x 250 MHz at mid-code (N = 12: band 4, about 3 GHz;
N = 18: band 10, about 4.5 GHz, from the ring's 3.87 GHz at band 8 and its 6.7 % steps); its op on drive the
mux's fp fn and the divider's ckp ckn, with the output buffer (and the clock spine's 30 fF) on op, as in the
loop. Where the sign-off configuration does not list the ring or the output buffer among this bench's cells,
the deck includes their blocks' netlists and the bench says so.

The time that counts is measured at the mux's inputs: dt = (fp's rising crossing of vdd/2 at the divider's Nth
edge) - (rp's rising crossing), the mux's zero being dt = 0. The divider starts every run from one preset: its
count state set by .ic two ring edges before its terminal period (the divider block's state 3). A calibration
run finds the ring edge on which the divider, from that preset, makes fb, and checks that its next fb edge
comes N ring edges later. Each trial then places that edge at dt from the first reference edge with room for
it, with the detector's previous decision (its master and slave latches, the delay stage between them, and
early) set by .ic to early = vdd or to 0, checks that early holds that decision from the start up to rp's
edge, and reads early 150 ps after rp's edge. A bisection (counted steps) finds the dt where early flips,
after each previous decision (the two run side by side).

Figures:

- `bbpd_skew_ps`: mean of the two flip points: the detector's zero less the mux's zero
- `bbpd_hyst_ps`: |flip after a late decision - flip after an early one|
- `bbpd_skew_out_ps`: the flip point less the mux's output zero: the dt at which the mux's output edge for the reference (sel on the reference) and
  the one it would make for the ring's edge (sel on the ring, measured on the ring's edge before the Nth)
  coincide; the two edges' shapes differ (the ring's with N, the reference's at mid-band), and this is the
  skew the realigned cycle sees (the row bbpd_skew; review DR-29)
- `bbpd_window_ps`: width of the dt band where early has not settled (10 % / 90 % of vdd) 150 ps after rp's
  edge (the metastable band), bounded by the last bisection bracket (both its ends settled; the run fails if
  either has not)
- `bbpd_settle_ps`: the time, after rp's edge, at which early crossed vdd/2 when a clear decision (dt at the
  ends of the search span, +-5 ps) changed it (the interface asks for about 100 ps)
- `bbpd_steps`: bisection runs made for each flip point

## Detector mismatch runs

The detector's offset from its mismatch runs (`benches/bbpd_mc.py`; Sasra specification, Realigned-cycle
error), run inside the loop bench: rows bbpd_offset, bbpd_seeds.

The detector alone, with its replicas of the mux's reference leg and of the divider's fb gate (they are inside
the bbpd subcircuit), from $SIGNOFF_NETLIST at the corner of $SIGNOFF_HEADER:

    xdut vdd 0 ck d early bbpd

Inputs (each an ideal source; the detector's own replicas shape ck's edge as the loop shapes fb's):

- `ck`: the reference buffer's dp in the loop: linear ramps whose 10-90 % times are dp's in the loop at
  typical, 6.6 ps rising and 12.9 ps falling (CK_RISE, CK_FALL; the ramp is those over 0.8), at every corner.
- `d`: the divider's fb in the loop, the output of its fb gate: its 10-90 % times are those of ckg, the output
  of the detector's own copy of that gate, measured in the zero-mismatch run at the corner (calibration), so
  that d reaches the core with the edge that ckg has. This reads the net ckg of the detector by name.

One trial is a short transient from its operating point (ck and d high): ck falls (the reset pulse clears both
catchers), then a preceding cycle with the opposite decision to an early one: d rises PRIOR_LATE after ck, so
the slave latch holds "late"; ck falls again (reset), then the trial edge: ck rises at T2 and d at T2 + dt,
where dt is the time between the two sources' vdd/2 crossings. early is read at T2 + READ (the transient's
last point) against vdd/2. The decision flips from early (dt below the flip) to late (dt above it).

Offset of one seed = its flip dt less the zero-mismatch run's flip. The search in each seed starts at the
zero-mismatch flip, steps out (STEP, doubling) until it holds a bracket, then halves it down to RESOLUTION
(ZERO_RESOLUTION for the zero-mismatch runs, which every offset is taken from); a seed with no bracket within
SPAN of the start, or no result after MAX_RUNS trials, stops the bench.

Mismatch: every MOS device of the detector (the N lines of the bbpd subcircuit, read from the netlist) gets
delvtrand drawn from a normal distribution of sigma 10 mV x sqrt(2/nfin), nfin read from the device's line,
numpy default_rng(seed) drawing one number a device in netlist order, seeds 1..SEEDS. The seeds run in WORKERS
ngspice processes, each one .control loop over its share (alter of delvtrand and of d's trial edge; no new
process per trial).

Figures:

- `bbpd_offset_sigma_ps`: standard deviation of the seeds' offsets
- `bbpd_offset_3sigma_ps`: 3 x that
- `bbpd_offset_mean_ps`: mean of the seeds' offsets (shift of the mean against the zero-mismatch run)
- `bbpd_offset_worst_ps`: the seed's offset of largest magnitude (signed); bbpd_offset_worst_seed its seed
- `seeds_run`: seeds whose flip was found (the bench stops before printing if one was not)
- `bbpd_offset_hyst_ps`: zero-mismatch flip after an early decision less the one after a late decision
- `bbpd_offset_scaled_pos_ps, _neg_ps`: the offset of the seed picked for +3 sigma (and -3 sigma) with its
  delvtrand pattern scaled to give +-3 sigma (pick_seed), measured: the linearity check
- `bbpd_mc_trials`: transients run in all

The loop bench runs run_seeds() inside itself (its rows bbpd_offset and bbpd_seeds) and applies 3 sigma as a
skew at the detector. This script is no longer a bench of the sign-off; run standalone (signoff sim with a
[[bench]] of it, or by hand) it also prints the linearity check below. device_deltas(seed, scale) gives
{device: delvtrand} of a seed, scaled; alter_lines() turns it into .control lines for the detector instance of
a deck; pick_seed() gives the seed and scale for an offset of +-3 sigma (the linearity check below; a loop
deck with such a pattern did not solve its operating point: doc/failures, loop-skew-delvtrand-op).

## Output buffer bench

The fabric clock buffer driving the 30 fF clock spine at 4 GHz (`benches/outbuf.py`): rows outbuf_rise,
outbuf_fall, outbuf_duty, outbuf_power.

The input is a ring-like 4 GHz square: a sharp pulse through a resistor into the buffer's input and a small
capacitor, so its edges are the exponential edges of a ring stage (about 20 ps from 20 to 80 %), mirror-
symmetric so that the input's duty at vdd/2 is 50 %. The spine is 30 fF (C*cscale) at the output. Figures
(20-80 % edges, averaged over the measured cycles):

- `ob_rise_ps, ob_fall_ps`: output edges
- `ob_duty_err_pct`: |output duty - input duty| at vdd/2, in percent points
- `ob_power_mw`: outbuf supply power at 4 GHz
- `ob_cin_ff`: charge the input takes on a rising edge, over vdd (the ring's load)

## Hop bench

One band hop of drift tracking on the whole MDLL in transistors (`benches/hop.py`; review DR-6, DR-15).

The sign-off bench `hop` (row hop: the hop cycle's per-cycle error Delta within 16 ps at every corner, N = 16;
Sasra architecture, Budgets, drift hop). It runs at one corner and one N (SIGNOFF_NDIV) on the blocks it is
given ($SIGNOFF_NETLIST at the corner of $SIGNOFF_HEADER), through the loop bench's own deck: the blocks wired
by the mdll top level, the reference, the operating-point start and the open-loop frequency runs are imported
from benches/loop.py (common, controls, tran, open_loop, find_operating_point, bias_dac_op), not copied.

What the bench stands in for. The logic is not in these decks: the lines that sasra_ctrl drives into the
blocks are given by the bench, timed as sasra_ctrl issues them on a hop (rtl/drift.sv, rtl/sasra_ctrl.sv). The
drift's decision acts at a rising edge of the logic's clock (refbuf's clk), the hop edge, right after the
realignment that the reference edge makes; at that edge the DAC's thermometer takes round(preload) (the
modulator is cleared and the beta path frozen), the band lines move by one, and `fast` (the registered hop)
rises and stays high for one reference cycle; all three are registers of the same edge. Here two XSPICE flops
on the deck's own clock stand in for those registers, with the loop bench's d_cosim hookup as the routed
logic's clock-to-output (50 ps in the input bridge, 10 ps in the logic, 20 ps edges at the output bridges),
and B-sources turn their outputs into the lines that move; the other lines are constant sources. No filter
runs in the deck (the loop is open apart from realignment): the DAC holds one whole code before the hop and
the rounded preload after it, so each cycle's Delta is the ring's own over that cycle, and the hop's transient
is what the bands' and vctl's steps and their timing add to it.

1. Operating point (loop.find_operating_point: short open-loop runs, realignment off): the band k that holds N
   × 250 MHz and its lock code. Then the landing codes at the same frequency in bands k+1 (hop up) and k-1
   (hop down), interpolated between the two whole codes around each (more open-loop runs): the ideal preload
   of a measured step table. Where a neighbour cannot hold the frequency within the integrator's rails (at
   slow, band k-1 needs more than the DAC's 31 codes), that direction hops from the other neighbour into band
   k instead (k+1 to k for the hop down), so both hops run at N × 250 MHz between held codes. The DAC holds
   round(lock code) before the hop and takes round(landing code) at the hop, rounded as the logic's modulator
   rounds a cleared preload (floor(x + 1/2)); the preload's fraction (landing code less its rounding) is
   printed. The open-loop frequency of each code that the DAC shows gives that code's static Delta: N / f - 4
   ns.
2. Pass 1 (as the loop bench's), for each starting band: the deck at that band and its holding code from its
   operating point, realignment off, 2.25 reference cycles: when the ring's Nth edges and the logic's clock
   edges fall; the reference is then advanced so that its edge reaches the mux PHASE_ERROR_PS after the ring's
   Nth edge.
3. The DAC alone (bias and DAC, 2 fF for the ring's vctl gates, not yet the ring's measured 4.9 to 7.9 fF:
   signoff/pending, hop_vctl_load) takes
   the same code step with `fast`: the time from the lines' midpoint to vctl's midpoint (the DAC's settling
   midpoint, where review DR-15 puts the band line), and what is left of the step a reference cycle later.
4. Two hop decks (four with --stand-in), JOBS at a time, each started from its operating point (review DR-11:
   no uic, only the ring's two outputs and the divider's flop outputs by .ic, loop.common): realignment on
   after pass 1's alignment, HOLD_CYCLES realigned cycles at band k, the hop up (or down), AFTER_CYCLES cycles
   more. Decks "up" and "dn" are the design as built (the band line switches with the DAC code at the hop
   edge). Decks "up_delayed" and "dn_delayed" (only with --stand-in; the sign-off runs without them) are a
   stand-in, labelled as such, for the band line's delay that is not built (pending key hop_band_delay): the
   bench moves the band line's PWL to the DAC's settling midpoint of step 3; nothing else changes. The decks
   run at STEP_PS (1 ps), whatever the loop bench's step.

Figures. Per cycle (standard error): the raw Delta (the ring's Nth edge against the reference at the mux, as
the loop bench measures it) and Delta less the landing code's static Delta. hop_err_ps, the row: over both
directions, the largest |Delta - static Delta of the landing code| over the hop cycle (the cycle in which the
lines change) and the AFTER_CYCLES cycles after it, so that the figure is the hop's transient, not the whole-
code quantisation of an open loop. hop_err_up_ps, hop_err_dn_ps per direction; hop_err_delayed_*_ps the same
for the stand-in decks (not a row). hold_offset_*_ps: the held cycles' mean Delta less the holding code's
static Delta (how far the open-loop statics stand from the realigned deck's own). vctl_lag_*_ps: vctl's lag
after the hop (its area above its settled value over the hop cycle, in codes of the landing band's gain) as
Delta; dac_mid_*_ps: the DAC's settling midpoint for the step (the DAC alone), dac_left_*_code: how much of
the step vctl has still to go one reference cycle after the lines (the DAC alone, in codes).

## Model bench

The phase-domain loop and the jitter budget, fitted at the bench's corner (`benches/model.py`; Sasra
architecture, Model and budget): rows jitter, bandwidth, lock_time, ramp_error, ramp_hops, ramp_lock,
jitter_stretch, model_rl_peak.

A command bench with every block in `cell`: it measures the blocks of its corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and reads no other bench's results. Steps, at one corner and one N (SIGNOFF_NDIV):

1. Fits (model/fit.py): the DAC's static law, poles and one-shot; the ring's lock band, its gain per code and
   its band steps at 0 and 100 C; the detector's offset and window.
2. Noise (model/noise.py): the ring's impulse sensitivity from charge kicks in one transient, .noise at the
   cycle's bias points, .noise of vctl and vfix; beside it, one after another, the model's noise-free runs.
3. The model (model/deck.py, model/ring_phase.va through OpenVAF, the whole logic sasra_ctrl through d_cosim
   as model/logic.py hooks it up, with the register block's reset values: the run gear on, its gains unscaled
   in the preset start, which measures no K), four runs: ramp, quiet and cold while the noise runs, noisy
   after it:

- `quiet, noisy`: the preset start (as the transistor loop bench): band b0, a quarter code above the lock
  code, GEAR_CYCLES with the gear's gains, then the tracking gains for HOLD_CYCLES, the gains normalised by
  the fitted K by gain_norm's law; once with no noise (the long-run realigned-cycle peak), once with the
  ring's, the control lines' and the detector's noise from seeded sources (the detector's rms input, which
  sets the bang-bang gain).
- `cold`: the cold start at the corner's temperature: reset, band search, fine search, step measurement,
  acquire, lock, with the logic's own windows (the wrapper's defaults); the counter counts cnt, an edge train
  at the model ring's frequency over 4. Half a cycle before edge FSTEP_AT (3000) after release the ring's law
  steps 1 % faster (review DR-28's frequency step), and the run goes on to COLD_CYCLES.
- `ramp`: 0 C; the preset start in the band whose lock code at 0 C is nearest the hop threshold that the drift
  drives toward, at mid-code or, where that band's lock code is within RAMP_FORCE_CODES of mid-code, that far
  from it away from the drift's rail: so far off that the logic's loss detection fires; the logic then runs
  its own fine search in that band (K), its step measurement, acquires at the code near the rail and locks
  (Sasra architecture, Operating sequence, step 7: a forced loss of lock, since the preset start measures no
  hop step); RAMP_START_CYCLES after release the junction ramps 0 to 100 C in 1 ms by the fitted temperature
  law.

4. The budget (model/budget.py) at that bang-bang gain: closed-loop bandwidth and integrated jitter.

Figures:

- `bw_mhz`: closed-loop bandwidth (-3 dB of L/(1+L)) at the model's detector rms
- `rj_ps`: integrated random jitter, 10 kHz to 100 MHz, an estimate (budget.py's words)
- `rl_err_ps`: long-run realigned-cycle peak: max over the held cycles of |delta| (N-1)/N, noise-free run,
  with the detector's fitted offset (not its 3-sigma mismatch offset: no mismatch runs here)
- `model_s_per_cycle, transistor_est_s_per_cycle, speedup`: seconds of one core a reference cycle: the model's
  (its two runs), and the transistor loop's estimated from this bench's own ring runs by device count (the
  whole loop's MOS over the ring deck's; every device costs the same at every point, kit notes), a benchmark
  figure; the loop deck itself, with its bridges and logic, measured about 80 s (kit notes: 20 s a ns)
- the fit: lock_band, lock_code, k_pct_per_code, k_ps_per_code, temp_shift_pct (0 to 100 C at the lock code),
  band_up_pct, band_dn_pct, dac_step_mv, pole1_mhz, pole2_mhz, oneshot_ns, det_offset_ps, det_window_ps,
  det_hyst_ps, delta_rms_ps (noisy run), sigma_budget_ps (budget's own detector rms), rj_<source>_ps for each
  source; temp_bow_pct (the ring at 50 C against the line between 0 and 100 C); temp_law_err_pct (a corner
  between 0 and 100 C: the temperature law against a run at the corner's own temperature); bench_cpu_s (the
  bench's ngspice and build processes).
- `lock_us`: the cold start: from the end of reset to the logic's lock bit (not printed when the bit does not
  rise within COLD_CYCLES); lock_cycles, and cold_band, cold_code, cold_losses at lock
- `fstep_peak_ps, fstep_recentre_cycles, fstep_lost, fstep_run_gear_edges, fstep_pct`: the cold run's
  frequency step: the largest |delta| (N-1)/N from edge FSTEP_AT on; the cycles until |delta| stays within
  5 ps for 20 cycles (not printed if never); falls of the lock bit; edges at which the integrator moved by
  more than 4 LSB and less than a hop's load (the run gear's); the step as the ring took it in its lock band.
  Project figures, no row (review DR-28 asks recentring within 40 cycles and at most 30 ps throughout)
- `ramp_err_ps`: the ramp: largest realigned-cycle error over the ramp, max |delta| (N-1)/N, noise-free
- `ramp_hops`: band hops during the ramp (rises of the logic's hop line)
- `ramp_lost`: losses of lock during the ramp (falls of the logic's lock bit, and 1 if the bit is not set when
  the ramp starts); ramp_loss_count the logic's own loss count over the ramp, ramp_start_band and
  ramp_start_code the start, ramp_hop_err_ps the largest |delta| (N-1)/N from the cycle before a hop to 7
  after it, ramp_hop_settle_cycles the most cycles from a hop until |delta| is first within HOP_SETTLE_PS
- `ramp_s_per_cycle, ramp_cpu_s, cold_cpu_s`: the runs' own CPU (each run's, by wait4)
- `points_per_cycle`: ngspice's accepted time points of the ramp run over its reference cycles (review DR-18's
  figure); points_per_cycle_quiet, _noisy, _cold the same for the other runs

Run cost: the README's section "Model stepping: old against new deck".

## Bring-up bench

The C bring-up code takes the phase-domain model from reset to lock through the register block, and recovers
from a forced loss of lock (`benches/bringup.py`; Sasra architecture, Benches and sign-off): rows
bringup_lock, bringup_recover, relock_time.

A command bench with every block in `cell`, the model bench's script (benches/model.py) in a short form: it
fits the model at its corner from fresh block runs (model/fit.py: the DAC's law, poles and one-shot; the
ring's lock band, gain per code, band steps and temperature law; the detector's offset and window; no noise
runs, no thermal ramp), then runs one model deck (model/deck.py) with the product's logic in place of the
model's logic wrapper: sasra_top (the register block regs and the loop logic sasra_ctrl) and the C code's bus
master, one d_cosim instance (sw/sasra_bringup_cosim.sv, Verilator) with the C code (sw/bringup.c, built with
g++) inside. The C code runs from the bus's reset: check the ID, hold the loop (CTRL.RUN = 0), configure N =
16 and the gains (each read back, STATUS.REFUSED checked), start (CTRL.RUN = 1), poll STATUS to lock (a
bounded count of polls), read the status; then poll STATUS.LOSS (bounded), read the status, clear it
(CTRL.CLR_STATUS), poll to lock again and read the status. The forced loss of lock, at the model: STEP_CYCLE
reference cycles after the bus's reset the ring's law steps by whole bands (the ring then runs as its band b +
shift would), the fewest that leave the lock band unable to hold N fref at any code from rail to rail by
REACH_MARGIN, toward the middle of the band plan (faster from band 8 up, else slower). The logic sees one-
sided decisions, declares the loss, counts the lock band at the rail the decisions point to, finds the target
beyond it and goes to the band search at once; after the fine search it counts the new band at its two hop
thresholds only and scales the last step table by the load law (the RTL bench holds the case where the band can
still hold the target, and relocks more than 4 bands from the table's band, which measure the steps).

Figures:

- `locked`: 1 when the C code read STATUS.LOCK and the logic's lock line was high at that read
- `recovered`: 1 when, after the step, the C code read STATUS.LOSS (with LOSS_CNT counted), cleared it, read
  STATUS.LOCK again with STATUS.LOSS clear, the logic's lock line high at that read, and its loss count above
  the one at the first lock
- `lock_cycle, lock_us`: the first lock's read: reference cycles and us after the bus's reset
- `loss_seen_cycle`: the cycle of the read that saw STATUS.LOSS (STEP_CYCLE is the step's)
- `relock_cycle, relock_us`: the second lock's read, and its time after the step
- `relock_from_loss_us`: that read's time after the logic's loss (its loss count's step)
- `shift_bands, lost_band, relock_band`: the step in bands (positive: faster), the band at the loss, the band
  at the relock
- `relock_band_search`: 1 when the logic counted once (state 3, the reach count) and then went to the band
  search (state 2) with no other state between the loss and the band search, and the loss count rose by one
  from the step to the relock
- `c_steps`: the C code's last step (10: done)
- `bringup_cpu_s, bench_cpu_s`: the model run's CPU, the bench's (fits and build included)

The C code's reports (each status word it read and the cycle of that read) are printed on stderr.

## Ripple bench

Period jitter for 20 mV of 1 MHz supply ripple (`benches/ripple.py`): the stretch row supply_ripple.

At the lock band and code of the ring's law at the corner's temperature (model/fit.py's decks; N = 16 unless
the row sets ndiv), 20 mV peak on the one supply of the ring, the mux, the DAC, the bias cell and the logic's
lines. The supply's three paths into the ring's period (review DR-28), split by superposition: short ring
decks, each moving one path to its level at vdd +-20 mV (the ring's and mux's own supply; vfix and vctl at the
bias cell's and the DAC's .op levels), central differences, scaled to 1 MHz by the .ac transfer of the DAC and
the bias cell; vctl's path shared out between the bias cell and the DAC by each block's supply alone, so that
each block's path prints apart. Open loop the realigned cycle takes (N - 1)/N of the error a reference cycle accumulates; the
loop's suppression is |1/(1 + L)| at 1 MHz from the model's budget, with the detector's gain for the ripple by
its describing function: pj_ps. Checks, not the figure: one transient with the three paths at once
(check_ratio; its second harmonic gives lin_err_pct), and the model's preset start with the ripple on the
ring's frequency (model_supp_*). Method: The ripple bench's method.

## Ripple bench's step check

The ripple bench's ring decks at 1 ps and at larger steps (`benches/ripple_step.py`), by hand.

Reads ripple_decks.json from a ripple run's folder (the lock band, each deck's supply, vctl and vfix) and runs
the same decks, with that run's header, netlist and ngspice start-up file, at each step given, two at a time,
in a new folder:

    python3 benches/ripple_step.py RIPPLE_RUN_FOLDER OUT_FOLDER 1 2 3

It prints each deck's mean
period at each step, each path's slope, and their differences from the first step.

## Flow bench

The loop logic through OpenROAD-flow-scripts on asap7 (`benches/flow.py`; issue 8, part 3): rows logic_setup,
logic_hold, logic_drc.

Runs flow/Makefile (ORFS from $FLOW_HOME with flow/config.mk, two threads) with its work folders in the run
folder ($SIGNOFF_DIR/orfs), then reads what the flow left:

- the flow's own report (flow/report.tcl, written
in the final stage's session on the routed layout and its extracted parasitics, at the kit's slow and fast
Liberty corners): the worst setup and hold slack at each corner, the capture of `early` on the falling edge
(Sasra design review, DR-5), the Gray crossing's bound and bit spread (second review of the plan, case 1),
area, cells and power;
- the detailed router's log: the violations left after its last iteration.

Figures
(stdout): setup_slack_ps and hold_slack_ps (the worse corner; rows logic_setup, logic_hold), drc_errors (row
logic_drc), each corner's slacks, early_setup_ps_*, early_hold_ps_*, early_capture_edge_ps, gray_bits_*,
gray_slack_ps_*, gray_skew_ps_*, area_um2, core_area_um2, cells, power_mw_* (vectorless), derate_late_* and
derate_early_* (the derate the timing ran with, measured; any other than the specification's 1.05 and 0.95
stops the bench). A flow that fails, a report that is missing, or a line that can't be read stops the bench
with a non-zero exit; no figure is ever given a default.

## Wire-load study's report

`benches/wireload_report.py` writes the Sasra wire-load study: every row of the sign-off at every corner,
under each variant.

Usage: the script's own head.

The variants are those of the configuration's [vars] entry wire (blocks/wire/VARIANT.sp sets the wire loads):
nominal (every local net 0.15 fF), double (every local net 0.30 fF) and bbpd_rmux (the detector's and the
mux's nets alone at 0.30 fF), in the order given; the first --run is the reference that the changes are taken
from. Each FOLDER is a build folder of the sign-off: that of a whole run (build/signoff/sasra-WIRE, with
report.json) or that of `signoff sim` (build/signoff/sasra-WIRE.sim.BENCH...). The figures at each corner are
read from the folder's spec/values.csv, which both commands write; report.json, where there is one, gives the
run's name and verdict. The rows, their limits and their benches are read from the configuration and the files
it includes.

The sign-off writes no value of a row in spec/values.csv when any of that row's runs failed, so a row that
failed at one corner would lose its other corners too. For such a row the study reads each run's own figure
from the run's folder (spec/BENCH/CORNER_PARAM_VALUE/command.log, the bench's "name = number" lines), marks it
with † and says so: only from a run whose log has no "bench stopped" line (the benches' own failure) and no
ngspice error (a stalled step, an error line); a run with one prints "not measured" with that line.

For each row and corner the study prints the limit, and under each variant the figure, its margin (how far
inside the limit, negative when missed) and, beside the reference, the change of the figure. A margin is also
given as a share of the limit it is nearest to, where that limit is not zero and the row has a unit; rows with
no unit (flags and counts) are judged met or missed only. Rows are sorted thinnest margin first (the least
share over the variants run). A row or corner with no figure in a variant prints "not run" or "not measured"
with the reason: the --not-run reason given for its bench at the corners whose name starts with WHERE (an
empty WHERE: every corner), else that the run gave no value there or that the variant did not run the bench.
Each --note is printed under Notes, after the study's fixed note on the detector's zero.

## Ring plot

`benches/plot_ring.py` draws the ring's tuning ranges from the ring bench's CSV.

A FOLDER stands for every ring_bands_*.csv beneath it (the sign-off's run folder of the bench, with one sub-
folder a temperature, as `make ring` passes it); one that holds none stops the plot.

For every band the frequencies at the two held DAC codes (2 and 29) are drawn as a bar from one to the other,
against the band; with two or more CSVs (the two temperatures of a run, say) the bars stand side by side. The
dashed lines are the range the loop must cover with its 5 % margin (3.0/1.05 GHz and 4.5 x 1.05 GHz). The
title names the corner and temperatures read from the CSVs, and RUN (the run's name, for instance its sign-off
command) when it is given.

## Run minutes

`benches/run_minutes.py`: wall and CPU of each bench run of a sign-off run (review DR-12, DR-18).

Usage: the script's own head.

Wall: from the oldest file that the sign-off wrote in a run folder at the run's start (its header, netlist and
command line) to the last change of its command log. CPU: the bench's own and its children's, which the bench
writes into its run folder at exit (cpu_s.txt: benches/spicerun.py, tb/run.sh, benches/flow.py). A run folder
without a command log, or without its CPU file, is said, not skipped. One line a run, slowest first; then the
slowest run, and the CPU of all runs.

## ngspice runner

`benches/spicerun.py` runs ngspice decks for the command benches and reads what they wrote.

A command bench of the sign-off configuration starts with these variables set: SIGNOFF_HEADER (models,
temperature, vdd, rscale, cscale and the wire-load parameters), SIGNOFF_NETLIST (the blocks under test),
SIGNOFF_DIR (the run folder) and SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP and the row's conditions. Every deck
written here includes the first two, so its figures are those of the blocks at that corner.

Only figures go to standard output ('name = number'); everything else goes to standard error, and any failed
simulation stops the bench with a non-zero exit.

## Crossings

Each block's shortest bench once at four crossings (review DR-24; `make crossings`, outside CI): ss at 0.665 V
and 0 °C, ff at 0.665 V and 100 °C, ss with rscale and cscale 0.8, ff with 1.2, through `signoff sim --at`.

- **Driver** (`benches/crossings.py`). run: one `signoff sim` a bench and crossing, each in FOLDER/BENCH-CASE, its output in FOLDER/BENCH-CASE.log and its record (command, commit, start, end, exit status) in FOLDER/BENCH-CASE.json. A run is claimed by FOLDER/BENCH-CASE.claim, so two drivers on one folder share the work; a claimed run is not started again (delete its claim, folder, log and record to rerun it). --jobs is the ngspice processes at once: a bench that runs two ngspice processes side by side (dac, bbpd) takes two. report: crossings_report.py on FOLDER (doc/crossings.md).
- **Table** (`benches/crossings_report.py`, writes `doc/crossings.md`). Each expected run (every bench and crossing of benches/crossings.py, or those named) must be in FOLDER: BENCH-CASE.json (the driver's record) and BENCH-CASE/spec/values.csv and table.md (the sign-off's tables). A run that is missing fails the report unless --not-run gives its reason; so does any line of those tables that can't be read. Rows and limits come from the configuration; a row's verdict is the sign-off's own (table.md's Status). Figures that are no sign-off row but have a budget in the Sasra architecture (section Blocks) are read from the run's log ("name = number" lines) and judged against that budget, marked as such.
