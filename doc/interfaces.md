# Sasra block interfaces and conventions

The rules every block in `blocks/` keeps, so that the blocks close one loop when `blocks/mdll.sp` wires
them. The ports and budgets are those of the architecture (Sasra architecture, section Blocks); this page
fixes what that table leaves open: levels, polarities, which edge means what, and the bias levels that
pass between blocks.

## Writing a block
- One `.subckt` a file, `blocks/<block>.sp`, named as the block, ports in the order of the architecture's
  table. No `.include`, `.lib`, `.model`, `.param` or `.end` inside a block file: the models, `vdd`,
  `rscale`, `cscale` and the wire-load parameters come from the deck's header (`blocks/params.sp` holds
  the wire-load defaults).
- Devices: ASAP7 low-threshold FinFETs only, `nmos_lvt` and `pmos_lvt`, instance names starting with `N`
  (the model is Verilog-A), sized by `nfin` and `l` (21 nm is the minimum; twice that where speed allows,
  for flicker). The reason for each size stands in a short comment beside the device.
- Every resistor is written `{R*rscale}` and every capacitor `{C*cscale}` (the corners spread them 20 %).
- Every local net (every net inside the block that is not a port) carries `C<n> <net> vss {cw_<block>}`,
  0.15 fF by default; `cw_bbpd` and `cw_rmux` are separate so that the wire-load study can double them alone.
- Supplies are the ports `vdd` and `vss`; nothing in a block names node 0 or a global.

## Levels and polarities
All logic-level signals are full-swing CMOS, 0 to `vdd`. A control bit is "on" at `vdd`.

| Net (driver -> loads) | Meaning |
|---|---|
| `xin` (bench -> refbuf) | 250 MHz sine, 0.3 V peak, from an ideal source to ground; refbuf AC-couples it. |
| `rp rn` (refbuf -> rmux) | reference, complementary; `rp` rises once a reference period, through a replica of one starved ring stage, so its edge has the ring's shape. |
| `dp` (refbuf -> bbpd `ck`) | the detector's tap of the same edge as `rp`: same stage, same load; its rising edge is the reference edge. |
| `clk` (refbuf -> logic) | logic clock, same phase as `rp`, its own buffer, so the logic's load is off the matched taps. The logic captures `early` on its falling edge. |
| `sel` (divider -> rmux) | `vdd` passes the reference (`rp rn`), 0 passes the ring (`fp fn`). |
| `op on` (rmux -> ring `ip in`) | mux output, non-inverting from the selected pair. |
| `op on` (ring -> rmux `fp fn`, divider `ckp ckn`, outbuf `in` = ring `op`) | ring output; the ring inverts once overall (its last stage's outputs are crossed), so ring and mux oscillate with no crossing outside. Half a period is the mux's delay plus four stage delays. |
| `t1 .. t15` (logic -> ring) | band loads, thermometer; `t_k` at `vdd` connects load k. Band code b (0..15) sets `t_k` for k <= 15 - b: band 15 is the fastest (no load), band 0 the slowest; adjacent bands about 6.7 % apart in frequency (equal ratio steps). |
| `vctl` (dac -> ring) | fine control; a higher `vctl` makes the ring faster. At typical `vctl` runs from about 0.30 V (code 0) to 0.60 V (code 31), near-linear in code. |
| `vfix` (bias -> ring) | gate voltage of the ring's fixed starving share (an NMOS gate, about 0.45 V at typical). |
| `ibdac` (bias) -> `ibias` (dac) | a 10 uA current that the bias cell sources from `vdd` into the DAC's diode-connected NMOS. Because the bias current is set by an ideal resistor (I ~ V/R) and the DAC turns it back into a voltage on another ideal resistor, `vctl` holds its code-to-voltage law over the corners' rscale. |
| `t0 .. t30` (logic -> dac) | DAC thermometer; the code is the number of inputs at `vdd`. |
| `fast` (logic -> dac) | a rising edge starts the DAC's own one-shot (a fraction of a reference cycle) that bypasses both series resistors. |
| `n0 .. n4` (logic -> divider) | N = 12..18 in binary, `n0` the least significant bit; static while realigning. |
| `rl_en` (logic -> divider) | `vdd`: realignment on (`sel` follows the window); 0: `sel` held at 0 and the ring runs free. `fb` is made in both cases. |
| `fb` (divider -> bbpd `d`) | the ring leg's Nth rising edge, through a replica of the mux's ring leg and the divider's gate: a pulse that rises with the Nth ring edge and falls with the ring leg (half a period). The select window closes once slot W has ended and the ring leg has fallen after its Nth edge, so a ring that reaches its Nth edge before the reference waits at the mux for it. Slot literals: X and Z take n4, Y takes n1, W takes n0. |
| `early` (bbpd -> logic) | `vdd` when `fb` was already high at `ck`'s rising edge: the ring's Nth edge came first, the ring is fast, the code must fall. Settled within about 100 ps of the reference edge and held until the next one. |
| `cnt` (divider -> logic) | the ring clock divided by 4, full swing, for the frequency counter. |
| `out` (outbuf -> clock spine) | the fabric clock, into 30 fF of spine load placed by the level above. |

## The select window (divider and rmux; review DR-8)
The window W opens after the ring leg's falling edge that precedes its Nth rising edge (both the ring
leg and `rp` are then low, so the switch makes no edge), and closes only after both the reference edge
and the ring's Nth edge have passed, and before the ring leg's next falling edge (half a period, 111 ps at
4.5 GHz). In lock the two rising edges coincide at the mux inputs; the window must tolerate the reference
edge about 1.4 % of N ring periods late or early (56 ps at N = 18, 4.5 GHz).

A reference edge that comes e early ends the ring leg's high phase at T/2 - e, so a window timed from the ring
edge alone would have to close between e and T/2 - e, an empty interval for e = 56 ps at 4.5 GHz. The rmux
therefore hands its output back to the ring by itself: a latch, set when its output and `fp` are both high and
cleared while `sel` is low, switches the legs back to the ring about 30 ps (typical) to 45 ps (slow) after the
later of the two rising edges; the divider's window only has to open in time and close before the next
falling edge.

## The detector's zero (bbpd and divider; review DR-2)
`fb` = ring leg -> replica of the mux's ring leg -> the divider's gate. `ck` = `dp` -> replica of the mux's
reference leg (its select held on the reference, its disabled ring leg's input on `ck` as the mux's is on the
ring's edge at the zero) -> replica of the divider's gate (held open), with the devices and the wire loads of
the `fb` path (the copied nets' own `cw_divider`, `cw_mdll` on the copy of `fb`), so that a wire load that
moves one path moves the other; the latch's setup is balanced in that path. The detector then flips where
the mux's output edge for the reference and the one it would make for the ring's Nth edge coincide (review
DR-27, DR-29: the row bbpd_skew is taken there).

## Simulation
- Corners are those of the locked limits: `tt_0p70v_25c`, `ss_0p665v_100c`, `ff_0p735v_0c`.
- Device budget: the transistor loop simulates every block at a 1 ps step for about 59 reference cycles at
  each corner, and ngspice evaluates every BSIM-CMG device at every point, so the loop's MOS count sets CI's
  time (35 to 37 minutes a run at 486 MOS). Count a block's with `grep -c '^N' blocks/<block>.sp`. Budgets:
  ring 110, divider 120, dac 100, bbpd 60, refbuf 50, rmux 30, outbuf 10, bias 15 (rmux, 46, and the divider,
  121 with its restart, are over theirs: see signoff/pending).
- The loop's decks start from their operating point, not from a power-up (review DR-11; benches/loop.py):
  only the ring's two outputs are set by `.ic` (held through the operating point, released at time 0, which
  starts the ring); every line that the logic drives into the blocks passes a B-source that gives the logic's
  reset value through the operating point and the first 400 ps, then the bridge's output. The integrator is
  preset at the found lock code and the DAC shows its rounded code through the reset, so every block starts
  where it settles: over the held reset the DAC's slow nodes and vctl's cycle mean move by at most 0.028 code
  (own row quiet_start, at most 0.05; 0.0027 / 0.0035 / 0.028 code at tt / ss / ff, `loop`, 2026-12-21).
- The reference's operating point is the sine's mean (0 V): a second source in series steps from minus the
  sine's value at time 0 to 0 within 1 ps, so the AC-coupled input starts at its trip point plus that value,
  as in steady state (doc/failures, loop-reference-start-offset).
- Two facts of d_cosim that such a start meets (doc/failures, loop-dcosim-first-event): it sees no event on a
  line that holds its level from the operating point on, so every constant high input of the logic rises at
  1 ps; and a clock edge that reaches it before its first other event leaves outputs wrong, so the logic's
  clock input is the reference clock gated by a line that rises at 200 ps.
- Transient: trap, a largest step of 1 ps in the transistor loop (a 2 ps step is allowed by the comparison at
  typical, review DR-12, and kept for design runs), one thread a run, one ngspice process a loop run, limits by
  cycle count.
- ASAP7 aborts can exit 0: read the log for `aborted` or `Timestep too small`.

## Ring (`ring`)
Four pseudo-differential current-starved stages with cross-coupled inverters, fine control by vctl, 15
thermometer band loads (Sasra architecture, Blocks). Figures below: CI's run of 2026-12-21 on a clean clone of
8af5abd (ring bench at every corner, 0 and 100 °C; loop bench at N = 16) unless named.

- **Loop.** ip/in (from the rmux) → stage 1 → 2 → 3 → 4 → op/on (to the rmux's fp/fn). Each stage inverts; the
  last stage's outputs are crossed (op from s3n, on from s3p), so the ring inverts once overall and closes
  through the non-inverting mux with no crossing outside. Half a period is the mux's delay plus four stage
  delays.
- **Starving.** A half-stage is an inverter whose NMOS is starved by a foot of two parallel NMOS: a fixed
  share gated by vfix (about 0.45 V, from the bias cell) and a control share gated by vctl (about 0.30 to 0.60
  V from the DAC; higher vctl, more pull-down current, faster). Starving is light and on the pull-down only:
  the foot is as wide as the inverter's NMOS and mostly the fixed share, so vctl moves the frequency by 15.7
  to 26.3 % over the held codes 2..29 (0.58 to 0.97 % a code on average; ring bench, span_min_pct and
  span_max_pct) and the range comes from the band loads. The gain per code is even across the codes: 0.77 to
  0.89 % a code between codes 8 and 23 at band 8, tt (the loop bench's open-loop runs); at the lock code 0.84
  / 0.75 / 0.90 % (tt / ss / ff; loop bench, pct_per_code). A lighter foot saturates at high vctl (an earlier
  cut's finding, not rerun). The span is wider than the 13 % of the band plan (Sasra architecture, Budgets) so
  that the slow, hot corner keeps its band overlap: 9.29 % at ss, 100 °C (row band_overlap, at least 5).
- **Edges.** The unstarved pull-ups rise faster than the starved pull-downs fall; each half-period holds two
  rises and two falls, so the outputs' duty stays near half. At band 8 and typical, 20-80 %: the band-loaded
  s3 rises in 28.0 ps and falls in 39.8 ps, op in 6.6 and 12.8 ps (refbuf bench's ring deck, signoff sim at
  tt, 2026-12-22, commit 0a81dfd). Two cross-coupled inverters between each stage's outputs keep the two rails
  complementary.
- **Band loads.** On four of the 8 stage outputs (both rails of stages 1 and 3), load k (k = 1..15) is an NMOS
  switch gated by t_k in series with an ideal capacitor {C*cscale}; t_k at vdd connects load k. Band b sets
  t_k for k ≤ 15 − b (band 15: no load, fastest). Load k is 1.067^(k−1) times load 1 (switch fins and
  capacitor alike), so each band adds the same share of the total: adjacent bands sit at most 6.2 to 6.7 %
  apart (ring bench, step_max_pct). The loads sit on half the outputs, each twice the size it would have on
  all eight, so the ring's switched load is the same with 60 switches instead of 120: the transistor loop's
  simulation time goes with its device count (Simulation, above), and a stage's delay need not equal its
  neighbour's, only the sum of the four counts. About three quarters of a connected load is the switch's own
  channel capacitance, which does not spread with cscale: the band steps and the range move less over the
  corners than ideal capacitors alone would. The switches' off capacitance is also the fixed load that sets
  the top band: 5.57 to 6.63 GHz at tt and 0 °C (codes 2..29), 5.08 to 5.91 GHz at 100 °C.
- **Bleeds.** A 10 GΩ resistor {R*rscale} from each capacitor node to vss gives that node a DC path when its
  switch is off (the models have no junction leakage, and the operating point fails with a floating node); it
  draws under 0.1 nA and its time constant is microseconds.
- **Lengths.** The starving feet, which set the stage current and its flicker noise, are 42 nm (twice the
  minimum). The switching devices and the cross-coupled pairs are 21 nm: at 42 nm the ring with the mux and
  the loads' device capacitance topped out near 4.7 GHz, short of the band plan (an earlier cut). The load
  switches are 21 nm (static; a short switch has the lowest resistance per capacitance).

## Reference buffer (`refbuf`)
Review DR-3, DR-16. xin, a 250 MHz sine of 0.3 V peak from an ideal source, is AC-coupled into a self-biased
inverter (resistive feedback holds it at its own trip point, as the reference buffer of the thesis "Reference
Buffer, CML Driver and Multiplying Delay Locked Loop (MDLL)", section 2.1). A second inverter of the same
PMOS:NMOS ratio (same trip point) and two more square it to a 50 % clock m, in phase with xin.

- **Splitter.** A phase splitter makes the complementary pair sa (= m) and sb (= not m), pulled together by a
  weak cross-coupled pair. Its drivers are small and load sa and sb with a scaled copy of a band load (a
  switch held on and a capacitor), so that the replica's inputs rise and fall as the ring's third-stage
  outputs do (they carry the band loads): the replica's output edge depends on its input edge as much as on
  its load.
- **Replica.** The ring block's last stage as built (pull-ups and pull-downs 28 fins at 21 nm, feet of 20 + 8
  fins at 42 nm, here one 28-fin device a rail since both shares' gates sit at one level, cross-coupled pair
  14 fins), rp on rail a (input sb), rn on rail b (input sa). rp and rn carry what the ring's op and on carry
  in the loop (Sasra architecture, block diagram, the mdll level) beside the mux's ring leg: on op the
  divider's copy of the mux's ring rail, the mux's hand-back gate and the outbuf's first stage; on on the
  divider's clock inverter and window gate and the mux's hand-back dummy. The mux's reference leg stands for
  the ring leg (the same devices). dp is the replica's rail a itself, through a short: the detector's copy of
  the mux's reference rail hangs on it as the divider's copy of the ring rail hangs on op, so rp and dp are
  one edge with one load. The ring's op carries no band load (the band loads sit on the first and third
  stages' outputs). At tt, 20-80 %: sa rises in 19.1 ps and falls in 37.5 ps against the ring's s3 in 28.0 and
  39.8; rp rises in 6.64 ps and falls in 12.88 against the ring's op in 6.60 and 12.76 (8.29 and 16.46 against
  8.06 and 15.68 at ss; refbuf bench, signoff sim at tt and ss, 2026-12-22, commit 0a81dfd). The figures of
  variants beside the devices (the cross-coupled pair at 1 fin; an ideal 12 fF in place of the band-load copy)
  came from copies of the refbuf bench's decks with that device changed, 2026-12-22.
- **Replica bias.** The replica's feet are gated by vbias, a copy of the bias cell's vfix diode (same device,
  same current density at typical) fed from vdd through a resistor: vbias follows the diode's threshold over
  process and temperature as the ring's vfix does, and the DAC's vctl at code 16 sits within 22 mV of vfix at
  every corner (operating points of the bias and dac blocks), so one level serves both shares of the foot.
- **Logic clock.** clk has its own two inverters from m, so the logic's load is off the matched tap.

## DAC (`dac`)
Lean: 87 MOS against a budget of 100. 31 thermometer current cells into R_L, a gain-of-3 amplifier, two RC
poles and a fast-settle one-shot. Figures below: the loop bench's model fit (fit dac), CI's run of 2026-12-21
on a clean clone of 8af5abd, unless named.

- **Law.** x = R_L·(31 + code)·Iu, vctl = 3·x: 302 mV at code 0, 604 mV at code 31, 9.74 mV a code at tt
  (295..578 mV at ss, 305..612 at ff). Iu = ibias/4 (the 10 uA of the bias cell, copied 4× into a 16-unit
  reference diode) with ibias about V/R from the bias cell; R_L and the feedback resistors are ideal too, so
  the law follows the ratio R_L/R_bias and holds over rscale. The cells feed a low node x (0.1..0.2 V) so that
  their PMOS sources stay saturated at 0.665 V; the amplifier lifts it to the ring's 0.30..0.60 V.
- **Poles.** R1-C1 and R2-C2 in series after the amplifier; on the ring's vctl gates 6.19 and 11.61 MHz at tt
  (4.98 and 7.62 at ss, 8.58 and 17.67 at ff; review DR-22). The ring's vctl gates add 6.17 / 4.90 / 7.93 fF
  at code 16 (tt / ss / ff; 3.4 to 9.2 fF over the codes and corners).
- **One-shot.** A rising edge at fast starts a one-shot that shorts R1 and R2 for 0.95 ns at tt (1.42 at ss,
  0.64 at ff): it drives its NAND straight from the delay RC (no buffer inverters), so its width follows the
  NAND's threshold over the corners.
- **Trades forced by the device budget (first cut).** A unit cell is one PMOS source and one NMOS switch: no
  cascode, no dump switch, no inverter. An off cell's drain floats up to vdd and its source stops. When it
  turns on, that drain's charge goes into x: x peaks about 3 codes' worth above its new value for some tens of
  ps and is within 0.01 code of it in about 1 ns, in the direction of the step, so vctl steps monotonically
  and the two poles filter the rest. The drain's swing also kicks the gate line vbp through the source's Cgd
  (0.2 mV for one cell, 6.6 mV for a 0 → 31 hop); the reference runs at 40 uA (4× the gm) so vbp recovers
  within about 1 ns, and the offset's 31 units take vbp through an RC so the kick does not reach them.
  Matching is the cascoded version's: 8 fins a source. Without a cascode the cells see about 0.5 V across them
  and the reference diode about 0.3 V, so each cell carries about 6 % more than its ratio (R_L and the offset
  are set for it); 5 % of vdd moves vctl 1.4..1.9 % (the cascoded version 1.1..1.6 %), and x's own 0.1 V swing
  bows the law by well under a code (INL, not DNL). At ss the amplifier's output runs into triode at the top,
  as in the cascoded version (0.300..0.586 V there). These figures are the first cut's design runs.

## Divider (`divider`)
Lean: a budget of 120 MOS. A modulo-N counter on the ring clock (N = 12..18 from n4..n0), the realignment
select window, the detector's feedback edge and the ring clock / 4.

- **Input.** One copy of the multiplexer's ring rail (ring leg on, reference leg held off with its input at
  vss, 4/4-fin output inverter) takes ckp to rr. rr carries the fb gate and a 2/2-fin inverter (ckb, which
  drives nothing): the load that the detector's clock path repeats. ckn carries one 3/3-fin inverter and one
  3-fin gate of the window, about the rail's 4/4-fin input; the inverter's output ck (ckp's phase) clocks the
  counter and cnt.
- **Counter.** Over 12..18, n3 = n2 = not n4, so N = 12 + 4·n4 + 2·n1 + n0; n2 and n3 carry nothing and are
  not used. A: three TSPC flops on ck, a shift register whose feedback makes a cycle of 3, 4 or 5 ring periods
  (a1a2a3: 100 010 001 / 100 110 011 001 / 100 110 111 011 001), a1' = not g, g = a2 (a3 + m + w) + m a1: m =
  1 gives 3 periods, m = w = 0 gives 5, w = 1 gives 4. B: two ripple toggle flops, the first clocked when a3
  falls (A's cycle end): four slots X Y Z W, whose literal mb = not m (four transmission gates from the n
  ports: n4, n1, n4, n0) sets A's length to 3 + 2·n4, 3 + 2·n1, 3 + 2·n4 and 3 + n0 (w = 1 in slot W), so that
  four A cycles are N ring periods. (Y takes n1 and Z n4, not the other way round, so that the count held in
  slot Y by a restart is E = 3 + Z + W = 9 + 2·n4 + n0 ring edges from its terminal edge at every N: see
  Restart.) The terminal period (the one that ends on the Nth rising edge) is A in 001 in slot W. From any
  state the count is in this cycle after at most 18 ring edges. No binary count exists: the nodes named s0..s4
  are the flop outputs s0 = a2, s1 = B's second bit, s2 = not a1, s3 = not a3, s4 = B's first bit (s1b, s4b
  their complements), chosen so that the benches' preset "state 3" (s0 = s1 = 1, others 0) is A = 111 in slot
  W, two ring edges before the terminal period at every N, with B's clocks low.
- **Window** (The select window, above). xb (low = open) is pulled down through a five-high stack while ckn is
  high (the ring leg low) in the terminal period: it opens on the ring leg's falling edge before the Nth
  rising edge. It closes once slot W has ended (s4 rises two flop delays after the Nth edge: A3, then B's
  first flop) and the ring leg has fallen again (ck low): xb's pull-up is s4b in series with ck. The
  multiplexer has by then handed back to the ring by itself (its latch, set by op and fp), so sel's later fall
  changes nothing at the legs; but a ring that reached its Nth edge before the reference stays held at the mux
  (the reference leg low, fp high: no further edge, ck stays high) with the window open until the reference
  edge restarts it. That is the restart below. w = not xb; fb = rr and w (rises with the Nth edge, falls with
  rr, the window being open through rr's high phase, as in the detector's copy whose window is held open); sel
  = not xb, its pull-up taken from rl_en, so that rl_en = 0 holds sel at 0 with no gate of its own. At N = 16
  (4 GHz) the window at the multiplexer's legs opens 88 / 82 / 90 ps before the Nth edge (tt / ss / ff) and
  shuts 168 / 182 / 161 ps after it (rows div_window_early and div_window_late, div bench, CI's run of
  2026-12-21 on a clean clone of 8af5abd; the late side with the ring leg's fall, in the div bench's clock
  that does not wait). The counter and cnt count right to at least 16 / 12.6 / 16 GHz (row div_fmax, same run;
  the search ends at 16 GHz): with X and Z on n4, B's second bit (s1, a ripple flop later than s4) only picks
  between n1 and n0 while s4 is low, off the literal's critical path.
- **Restart** (the `restart` line, Levels and polarities above; second review of the plan, case 2). While
  restart is high, A1's stage-1 node is held low (g = 0, a1 = 1 at every ring edge), so A fills with ones
  within three ring edges and stays at 111 (a3 = 1: s3 low, so B's clock stops and its flops no longer drive
  their outputs); s4 and s1 are held low: B in slot Y (s4 low also stops B's second flop), held for as long as
  restart is. The ring runs free meanwhile (rl_en is 0 in the logic's restart). When restart falls (just after
  a reference edge) the count runs again from there: A 111 → 011 → 001 → 100 ends that slot's A cycle, then
  slots Z and W run, so the terminal edge comes E = 9 + 2·n4 + n0 ring edges after the release (9 to 12): (E −
  1) to E ring periods, 2.22 to 3.08 ns of the 4 ns reference period as the ring's phase falls, and the window
  opens half a ring period before it (plus about 40 ps to the legs), so both fall in the reference's low half
  (2 to 4 ns after the edge that restart fell after) for a ring up to about 9 % fast (N = 18, the least
  margin: 190 ps at the nominal rate, 204 to 318 ps in the restart bench; 65 ps with the ring 6.5 % fast at
  ss) or 25 % slow of N times the reference. The window then opens with the reference leg low (no edge at op),
  the ring stops at its Nth edge, and the next reference edge restarts the ring through the mux (its latch
  hands back); the count is then at the start of slot X, exactly as after a realigned Nth edge. No reference
  input is needed: the restart's timing comes from restart's own fall (the logic's register, just after the
  reference edge) and the count.
- **Trades for the budget** (a first cut). No keepers on the flops (each is rewritten within a few ring
  periods, B's within two A cycles, about 2 ns at most): the operating point is defined by 1 GΩ bleed
  resistors on the dynamic nodes instead; no clock buffer (the balancing inverter drives the clocks); the
  opening's lead is that of the stack, not a matched delay, so it spreads with the gates over the corners;
  sel's pull-up draws from rl_en. Restart: four devices (three NMOS gated by restart, one PMOS in the
  closing), 121 in all, one over the block's budget. Holding every forced node low, each while its own flop
  does not drive it, keeps the restart free of contention except at A1's stage-1 node, a ring half-period at a
  time.

## Detector (`bbpd`)
A bang-bang phase detector (Sasra architecture, Blocks; review DR-2). ck (refbuf's dp) passes a copy of the mux's
reference rail and a copy of the divider's fb gate held open, so that it reaches the core as late as fb (the ring
leg through the divider's copy of the mux's ring rail and its gate) does from the same instant at the mux's
inputs. The copies follow the divider's fb path device for device (names beside each copy) and carry its nets'
wire loads (cw_divider; cw_mdll on ckg, the copy of fb): a change there is made here too. The copy's disabled ring
leg takes ck on its input, as the mux's ring leg takes the ring's edge with the reference's at the zero, so ck's
copy has the mux's reference-leg delay; those 8 fins on dp are not in the reference buffer's copy of the ring's op
loads (rp and dp, one node, now carry 8 fins more than the ring's op). The core is symmetric in ck and d, so it
has no setup time of its own to balance:

- **Catchers.** Two identical precharged nodes (cnb for ckg, tnb for d), pulled low by their input's rising edge
  and left low until a reset pulse after ck's falling edge, so fb may fall at any time.
- **Arbiter.** Two cross-coupled NOR gates on the catchers' nodes: the first to fall wins; the loser stays low.
  a2 high = d (the ring's Nth edge) came first = early.
- **Latches.** A master latch (2 fins a device) follows the arbiter (through a buffer on each output, the second
  a twin for equal loads) while the latch clock cm is low and holds from cm's rise, about 38 ps after ckg's; a one-inverter delay
  stage; then the slave, transparent while cm is high (thesis "Reference Buffer, CML Driver and Multiplying
  Delay Locked Loop (MDLL)", section 4.1.1: the delay between master and slave removes the hysteresis). early
  follows the slave and holds a whole cycle, from about 100 ps after one reference edge to the same after the
  next (the logic captures it on the falling edge, DR-5).
- **Latch clock.** The latch clock and the catchers' reset start at hr, the output of the copy of the divider's
  ckb inverter on cr, so ckg and d carry the same load with no dummy gates on d. A delay of ckg alone (a load on
  gn) of more than about 10 ps nears the latch clock and stops moving the decision; a load on cr moves ckg and
  hr together (the loop bench's phase step: doc/failures, loop-step-on-gn-latch-clock).
- **Feedback.** The master's is clocked (its input a pure load on the arbiter's buffer); the slave's is a weak
  unclocked inverter that the delay stage overpowers. The master starts each decision from the arbiter's reset
  state, so no previous decision sits on the arbiter's nodes.
- **Figures.** bbpd bench on the ring block (review DR-16), nominal wire loads, N = 12 / 18 (signoff sim,
  2026-12-22): skew at the mux's output (the row bbpd_skew) -0.12 / -0.07 ps at tt, +0.04 / +0.16 at ss,
  -0.47 / -0.47 at ff; at the mux's inputs -0.84 / -0.76, -0.95 / -0.84, -1.06 / -1.06 ps; hysteresis at most
  0.035 ps, window at most 0.040 ps; a clear decision settles 78.6 ps after the reference edge at tt. Under
  the wire-load variants: signoff/pending, wire_double_bbpd and wire_bbpd_rmux_bbpd.

## Realignment multiplexer (`rmux`)
Pseudo-differential 2:1, one loop delay element. sel = vdd passes the reference (rp rn), sel = 0 passes the
ring (fp fn); non-inverting.

- **Legs.** Each rail is a 2:1 mux of two clocked (tri-state) inverter legs into a shared node (xp or xn),
  then an output inverter; a small cross-coupled pair ties op and on. Every leg is the same four devices,
  written in the same order, all nfin=4 l=21n: LEG(in, en, enb, x) is `N.._p1 vdd enb a vdd pmos_lvt` (enable
  PMOS, at the rail), `N.._p2 x in a vdd pmos_lvt` (input PMOS, at the shared node), `N.._n2 x in b vss
  nmos_lvt` (input NMOS, at the shared node), `N.._n1 b en vss vss nmos_lvt` (enable NMOS, at the rail), with
  C {cw_<block>} on a and b. Reference leg: in = rp (rn), en = sele, enb = selb. Ring leg: in = fp (fn), en =
  selb, enb = sele. A rail (what a replica copies): reference leg + ring leg on x, C on x, output inverter 4/4
  fins.
- **Replicas** (The detector's zero, above). The divider's fb path copies rail p with the ring leg on (en =
  vdd, enb = vss, in = ring op) and the reference leg off (en = vss, enb = vdd) with its input held at vss;
  the detector's clock path copies rail p with the reference leg on (en = vdd, enb = vss, in = dp) and the
  ring leg off (en = vss, enb = vdd) with its input held at vss. Both copies drive the same load: the fb gate
  (NAND2 2/2 fins, the rail on the top NMOS input; the other input is the window, held at vdd in the
  detector's copy; then an inverter 2/2 fins), plus one inverter of 2/2 fins (the divider's ckb inverter; a
  dummy in the detector's copy).
- **Select.** The enables are made locally (selb, then sele) from sel and a hand-back latch. sel opens the
  reference path; the mux hands back to the ring by itself as soon as both its output op and the ring leg fp
  are high (both rising edges have passed: the reference's is at op, the ring's at fp), through the latch l
  (set by op and fp, cleared while sel is low). Then a reference early by e ends the pass before the ring
  leg's shortened high phase (T/2 − e) ends, and a late one is passed until it comes; the divider's sel only
  has to close after the latest reference it must pass. Legs: selb = not(sel and not l), sele = not selb.

## Bias cell (`bias`)
A Vgs/R current reference with start-up: 10 uA into the DAC and vfix for the ring. NN1's gate-source voltage
stands across RA: I = Vgs(NN1)/RA. The loop NN1 → b → NN3 → PMOS diode c → NPA holds node a at Vgs(NN1) with
the PMOS mirror's current I; NPB feeds NN1 the same I. At 0.7 V every device keeps at least 0.25 V across it.
I·R is nearly flat in temperature (−0.1 %/K: NN1's Vgs falls slowly; this kit's lvt models have no kt1) and
follows rscale to −3..+4 % (Vgs moves a little with I), so the DAC's law, the current times another ideal
resistor, holds over the corners (the first cut's design runs).

## Output buffer (`outbuf`)
Four inverters tapering by about 2.5 a stage from the ring's op to the clock spine (30 fF placed by the level
above), non-inverting. The first stage keeps the ring's load near 0.4 fF (0.42 / 0.37 / 0.50 fF at tt / ss /
ff, ob_cin_ff); the last is sized for 20-80 % edges under 25 ps at the slow corner: 10.9 / 19.0 / 6.5 ps
rising and 10.4 / 16.9 / 6.5 ps falling (rows outbuf_rise and outbuf_fall; outbuf bench, CI's run of
2026-12-21 on a clean clone of 8af5abd). Each stage's PMOS is about 1.2 times its NMOS, the ratio at which an
ASAP7 low-threshold inverter rises as fast as it falls, so the duty stays near 50 % (row outbuf_duty: at most
0.49 % of error, same run).

## The MDLL's wiring and the wire loads
`mdll` wires the leaf blocks as in the Sasra architecture (block diagram and section Blocks). The decks that
need the whole loop include it; it is never listed as a cell: the leaves come from the sign-off netlist
($SIGNOFF_NETLIST) or, in the fast bench, from their behavioural stand-ins. Ports: supplies; the reference
input; the logic's clock, decision and count; the fabric clock; then the logic's controls (realignment, N, the
DAC's one-shot, the divider's restart, DAC thermometer t0..t30, band loads b1..b15).

`params` holds the wire-load parameters, read by every deck through the sign-off header: every local net of a
block carries C {cw_<block>}, 0.15 fF by default (the specification's figure); the wire-load study sets cwire,
or cw_bbpd and cw_rmux alone, to 0.30 fF.

The wire-load study's variants (`blocks/wire/VARIANT.sp`, included after `params` by `signoff run
signoff/sasra.toml -D wire=VARIANT`; the sign-off includes `nominal` when [vars] wire = "nominal", the default
run):

- `nominal`: every local net 0.15 fF, as `params` sets them.
- `double`: every local net of every block and of mdll 0.30 fF, twice the specification's 0.15 fF, standing in
  for layout (nothing analog is drawn on ASAP7).
- `bbpd_rmux`: the detector's and the realignment mux's local nets alone at 0.30 fF, every other net at 0.15
  fF. The detector's copies of the divider's fb path carry cw_bbpd while the divider's own nets carry
  cw_divider, so this variant unbalances those two paths on purpose.

## The logic through d_cosim (`rtl/sasra_loop_cosim.sv`)
ngspice's d_cosim (Verilator, built by `ngspice vlnggen`) reorders ports, so the wrapper has one input vector
and one output vector. Gains are in LSBs of 2^-9 of a DAC code (the integrator is 5 integer + 9 fraction bits).

| Bits | Input `din` (28 bits) | Bits | Output `dout` (73 bits, three ports) |
|---|---|---|---|
| 0 | `clk`, the reference logic clock | 30:0 | DAC thermometer `t0..t30` (`t_i` = code > i) |
| 1 | `early` from the detector | 45:31 | band loads `t1..t15` (bit 31 is `t1`; `t_k` = k <= 15 - band) |
| 2 | `rst`: while 1 the integrator holds `preload` and the modulator is cleared | 46 | `rl_en` (passed through) |
| 3 | `acq`: 1 selects the acquisition (gear) alpha and beta, 0 the tracking ones | 51:47 | `ndiv` (passed through) |
| 4 | `rl_en` | 52 | `fast` (the DAC's one-shot trigger; 0 until drift tracking is built) |
| 8:5 | `band[3:0]` | 66:53 | the integrator `I[13:0]` (observation) |
| 13:9 | `ndiv[4:0]` | 67 | the captured decision `early_q` (observation) |
| 27:14 | `preload[13:0]` | 72:68 | the modulator's output code (observation) |

Timing: `early` is captured on the falling edge of `clk` (review DR-5); the filter and the modulator update on
its rising edge, and the DAC code changes just after the rising edge. While `rst` is high the DAC code
(round(preload)), the band lines, `rl_en` and `ndiv` reach the outputs at once, so that a deck preset at time 0
starts from the preset's operating point.

Facts of ngspice's d_cosim met here:
- vlnggen's shim takes ports of at most 32 bits, so `dout` is three ports (`dout_hi[24:0]`, `dout_mid[23:0]`,
  `dout_lo[23:0]`, declared in that order); the instance's node lists still read as one vector.
- Node lists run from the most significant bit: `din[27]` .. `din[0]`, `dout[72]` .. `dout[0]`.
- With `.sv` sources vlnggen names the library `.so`; `benches/cosim_build.sh` renames it and checks the ports.
- One d_cosim instance a simulation: a second one (of any library, or the same) crashes ngspice 45. The fast
  bench's behavioural divider is therefore made of XSPICE digital parts, not Verilog.
- Outputs are 0 at the operating point, before the first input event: the loop's decks hold the logic's lines
  at their reset values by B-sources until the bridges have them (see Simulation).

## The whole logic: `sasra_ctrl` and its d_cosim wrapper `sasra_ctrl_cosim`
`rtl/sasra_ctrl.sv` instantiates `seq`, `freq_count`, `band_search` (with `udiv`), two `gain_norm`,
`pi_filter`, `dsm2`, `therm`, `early_capture`, `lock_detect` and `drift`. All of it runs on the reference
clock's rising edge except `early_capture` (falling edge) and the counter's Gray register (on `cnt`). The
settings that the register block will hold are inputs until it exists.

A loss of lock (Sasra architecture, Operating sequence step 7) first counts the present band at the rail that
the lost decisions point to (the upper rail for late decisions, the lower for early ones), over the band
search's window after `settle`: about 50 cycles, shown as state 3. A count beyond the target there (under it at
the upper rail, over it at the lower) means the band cannot hold N × 250 MHz: the band search at once (state
2); else the fine search in the present band as before. Where the search holds a whole step table measured
or scaled in bands 1 to 14 and the new band lies within 4 bands of it, the step measurement counts only the
new band at its two hop thresholds (about 560 cycles instead of 1,100) and scales the table by the load law:
a step in codes is the band ratio less one over the relative gain per code, taken over those thresholds
(review DR-7; on the ring's measured bands within 0.27 code over 4 bands); the products of that scaling run
serially in the searches' divider (`udiv`'s shift and add), about 100 cycles to the table beyond the two
divisions. Elsewhere the steps are measured.
The drift takes no hop from a search's start until the search reports its table. The second failure in a row
goes to the band search with the step measurement. On the model a step of the ring's law by 3 bands relocks
in one search (bring-up bench).

New lines to the blocks, besides `t0..t30`, `t1..t15`, `rl_en`, `n0..n4` and `fast`:

| Line | Meaning |
|---|---|
| `cnt` (divider -> logic) | counted in a 5-bit Gray register clocked by `cnt` (up to 8.2 GHz / 4 = 2.05 GHz; second review, case 1); the reference domain samples it through two flops. The flow must bound the skew among the five bits below one `cnt` period (488 ps). |
| `restart` (logic -> divider) | 1: hold the divider's count clear (A = 111, slot Y) while the ring runs free (`rl_en` 0); `sel` is not held (a run showed the mux's hand-back latch returning to the ring within half a period: doc/failures, restart-sel-held-on-reference). It falls just after a rising reference edge, with `rl_en` rising at the same edge; the count's first terminal edge comes 9 + 2·n4 + n0 ring edges later, in the reference's low half; the ring stops at its Nth edge and waits at the mux, and the next reference edge restarts it with the count in step (step 1, entering acquisition, a new N; second review, case 2; `restart` bench at every corner, N = 12 and 18). The ring must be within about 9 % fast or 25 % slow of N × 250 MHz. A new N reaches `n0..n4` one edge after `restart` rises and `restart` stays up at least two more edges. |
| `fast` (logic -> dac) | one reference cycle high on each search trial, on entering acquisition, on a new N and on the hop edge. |
| `hop` (logic -> band drivers) | high for the hop cycle; the band line that moved at that edge is a hop's. |

Timing of a hop (review DR-6, DR-15): the decision is taken on the integrator during a cycle; at the next
rising reference edge (right after that edge's realignment) the integrator and the filter's output take the
preload (no beta kick), the modulator is cleared so that the DAC code is round(preload), `fast` and `hop`
rise, and the band lines move by one. The band line is meant to switch at the DAC's settling midpoint: the
logic issues it at the edge and the ring's band drivers delay it by half the one-shot's settling (a replica
of the one-shot's timing). That delay is analog and not built yet; without it the band steps at the edge.

`sasra_ctrl` ports (all on the reference clock unless said):

| Port | Dir | Bits | Meaning |
|---|---|---|---|
| `clk`, `rst`, `cnt`, `early` | in | 1 each | reference clock; synchronous reset; ring/4; detector decision |
| `preset`, `band_pre`, `preload` | in | 1, 4, 14 | bench start: acquire at once from this band and integrator value when `rst` falls |
| `ndiv_in` | in | 5 | N; 12..18 accepted, others refused (`n_bad`), a change restarts at the band search |
| `alpha_trk`, `beta_trk`, `alpha_acq`, `beta_acq` | in | 8 each | gains in LSB of 2^-9 code at the reference gain per code 0.49 %, scaled by the measured K |
| `lw_band`, `lw_fine`, `lw_step` | in | 4 each | log2 of the count windows (5, 7, 8: 32, 128, 256 cycles) |
| `settle`, `rst_cyc`, `acq_cyc` | in | 8 each | cycles from a trial's change to its count (16); step 1 (50); the gear's edges (64) |
| `run_len`, `alpha_run`, `beta_run` | in | 8 each | run gear (review DR-28): after `run_len` decisions of one sign in a row while tracking, the next of that sign takes `alpha_run`, `beta_run` (scaled as the tracking gains), the first of the other sign the tracking gains (96, 16, 32; `run_len` 0: off) |
| `lw_lock`, `lock_min` | in | 4, 8 | lock: both decisions at least `lock_min` times in 2^`lw_lock` cycles (6, 16) |
| `lw_loss`, `loss_min` | in | 4, 8 | loss: one decision fewer than `loss_min` times in 2^`lw_loss` cycles (8, 16) |
| `clr_status` | in | 1 | clears the sticky loss bit |
| `t`, `bt`, `fast`, `rl_en`, `ndiv`, `restart`, `hop` | out | 31, 15, 1, 1, 5, 1, 1 | the lines to the blocks, registers that change just after the rising edge (in reset: `t`, `bt`, `rl_en` = 0, `ndiv` = `ndiv_in`, `restart` = not `preset` at once) |
| `lock`, `loss_sticky`, `loss_cnt` | out | 1, 1, 8 | lock bit; sticky loss bit; losses (and failed acquisitions), saturating |
| `state` | out | 3 | 0 held in reset, 1 reset, 2 band search, 3 fine search, 4 step measurement, 5 acquire, 6 track, 7 ring restart |
| `band`, `i_q`, `code`, `early_q` | out | 4, 14, 5, 1 | band, integrator, DAC code, captured decision |
| `n_bad`, `k_bad` | out | 1, 1 | N refused; the fine search's counts did not rise with the code |
| `run_on` | out | 1 | the run gear is armed |
| `alpha`, `beta`, `x_q8`, `step_up`, `step_dn` | out | 8, 8, 18, 14, 14 | gains in use, 1/K in codes (Q8), hop steps in LSB (at band 0, step_dn is the 1 to 0 hop's; at band 15, step_up is the 14 to 15 hop's) |

`sasra_ctrl_cosim` (`benches/cosim_build.sh --top sasra_ctrl_cosim DIR`): din is 69 bits in three ports
(`din_hi[22:0]` = din[68:46], `din_mid`, `din_lo`), dout 93 bits in four (`dout_3[20:0]` = dout[92:72],
`dout_2`, `dout_1`, `dout_0`); node lists run from din[68] and dout[92]. The windows, settle, reset
length, lock windows and the run gear (RUN_LEN, ALPHA_RUN, BETA_RUN) are the wrapper's parameters (the values
in brackets above).

| Bits | Input `din` | Bits | Output `dout` |
|---|---|---|---|
| 0 | `clk` | 72:0 | as `sasra_loop_cosim`: `t0..t30`, band `t1..t15`, `rl_en`, `ndiv`, `fast`, `I`, `early_q`, code |
| 1 | `early` | 73 | `restart` |
| 2 | `cnt` | 74 | `hop` |
| 3 | `rst` | 75 | `lock` |
| 4 | `preset` | 76 | sticky loss bit |
| 5 | `clr_status` | 84:77 | loss count |
| 10:6 | `ndiv` | 87:85 | state |
| 14:11 | `band_pre` | 91:88 | band |
| 28:15 | `preload` | 92 | `n_bad` |
| 36:29, 44:37 | `alpha_trk`, `beta_trk` | | |
| 52:45, 60:53 | `alpha_acq`, `beta_acq` | | |
| 68:61 | `acq_cyc` | | |

With `preset` = 1 the wrapper starts as `sasra_loop_cosim` does (preload, DAC code, band lines, `rl_en` = 0
and `ndiv` on the outputs during reset), then acquires with the gear for `acq_cyc` edges (the edge at which
`rst` is first low is the first) and tracks; the gains pass unscaled, since no K has been measured, and no
hop is taken, since no step has been measured.

## The product's top: `sasra_top` and the register block `regs`
`rtl/sasra_top.sv` is the logic as it ships: `regs` on the simple bus and `sasra_ctrl`, whose settings come from
the registers (the loop, model and hop benches drive `sasra_ctrl`'s settings through their own wrappers, as the
registers would hold them). Ports: `clk`, `rst`, `cnt`, `early`; the bus `psel`, `penable`, `pwrite`,
`paddr[5:0]`, `pwdata[15:0]`, `prdata[15:0]`, `pready` (a setup cycle and an access cycle, no wait states,
`prdata` 0 while `psel` is low or the address is unmapped); the lines to the blocks `t`, `bt`, `fast`, `rl_en`,
`ndiv`, `restart`; and observation lines. The register map's one source is `sw/regs.toml`; `sw/gen_regs.py`
generates the C header `sw/sasra_regs.h`, the map's table `doc/regmap.md` and the RTL bench's `tb/regs_map.svh`.
`CTRL.RUN` resets to 0: the loop logic is held in reset until software starts it. A write out of range, or to a
read-only or unmapped address, is refused (the value kept, `STATUS.REFUSED` set, the address in `REFUSED_ADDR`).
An accepted write of `NDIV` while running clears lock, holds the divider clear and restarts at the band search
(review case 5).

The bring-up (`sw/bringup.c`, C built with g++) reaches the bus only through `sasra_read` and `sasra_write`. In the
`bringup` bench it runs as a coroutine called through DPI by a bus master (`sw/bus_master.sv`) inside the d_cosim
wrapper `sw/sasra_bringup_cosim.sv`, on the phase-domain model.
