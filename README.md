# Sasra: a multiplying delay-locked loop for a 3.0 to 4.5 GHz fabric clock

Sasra is a multiplying delay-locked loop (MDLL) on ASAP7 low-threshold FinFETs. It multiplies a 250 MHz
reference by N = 12..18 to make a 3.0 to 4.5 GHz fabric clock for a network-switch die. A bang-bang digital
loop steers a current-starved pseudo-differential ring; a multiplexer inside the ring swaps every Nth ring edge
for the clean reference edge, so the jitter that the ring accumulates is cleared once per reference cycle.
It ships as transistor-level SPICE blocks, SystemVerilog logic (with its OpenROAD flow, to come), a
phase-domain model, a register map, C bring-up code and a datasheet (all three to come).

```
        ┌ rp,rn (ring-stage replica) ──────────────► rmux ◄── fp,fn ─────────────┐
 xin ─► refbuf ─ dp ─► [replica mux leg + gate] ─ck─► bbpd ◄─ d = fb ── divider ◄─┤
 250 MHz  └ clk (logic clock)                          │ early (captured on the    │ ring clock
          ┌────────────────────────────────────────────▼─ falling reference edge) │
          │ logic, SystemVerilog: pi_filter · dsm2 · therm · capture flop          │
          │ (to come: seq · freq_count · band_search · lock_detect · drift · regs) │
          └──┬──────────────┬────────────────┬───────────────┬──────────────┘     │
      therm[30:0], fast  bt[15:1]       rl_en, ndiv      cnt (ring/4) ◄── divider │
             ▼              ▼                                                     │
   bias ─► dac (31 cells,   ring: 4 starved pseudo-diff stages, cross-coupled ────┴─► outbuf ─► 30 fF
           2-pole RC) ─vctl─►  inverters, 15 thermometer loads (geometric steps)
```

## Results

Status: the first transistor loop (issue "The whole loop in first-cut transistors, locked at typical").
Every figure names the run that made it; runs are `signoff sim signoff/sasra.toml BENCH --corner NAME` on the
blocks as committed, on 2026-12-20, unless the row says otherwise.

| Specification row | Limit | Result | Run |
|---|---|---|---|
| range_low (ring.f_lo_ghz) | at most 3.0 GHz | met: 1.67 to 2.59 GHz | `ring`, all three corners at 0 and 100 °C |
| range_high (ring.f_hi_ghz) | at least 4.5 GHz | met: 4.96 to 7.77 GHz | `ring`, as above |
| band_overlap (ring.overlap_pct) | at least 5 % | met: 9.3 to 12.5 % | `ring`, as above |
| loop_lock_typical, loop_lock (loop.locked) | 1 | not met at typical and slow (0), met at fast (1): the loop realigns every cycle, but a start transient of the bench (the DAC's vctl dips about 9 mV after the power-up start and recovers over about 100 ns) leaves it still walking in the held window; pending | `loop`, N = 16, each corner (runs of 2026-12-20 on these blocks and this bench) |
| power (loop.power_mw), typical, 4 GHz | at most 12 mW | met: 0.99 mW (0.69 at slow, 1.43 at fast) | `loop`, N = 16, as above |
| realigned_cycle (loop.rl_err_ps) | at most 8 ps | pending: the detector's 3-sigma offset is not applied yet; without it (rl_err_noskew_ps, in a held window that is not yet locked) 9.9 ps (tt), 6.6 ps (ss), 9.9 ps (ff) | `loop`, N = 16, as above |
| model_match, jitter, bandwidth, lock_time, ramp_*, bringup_*, logic_setup/hold/drc | | pending: the model, the rest of the logic, the bring-up and the flow are not built | `signoff/pending` |
| logic_bench (logic.failures) | 0 | met: 0 failures in 119 cases | `logic` (`tb/run.sh`) |

Block figures and the project's own rows (not rows of the specification):

| Block | Figure | Result | Run |
|---|---|---|---|
| ring | fine span over codes 2..29; band step; power at 4 GHz (typical) | 15.7 to 26.3 %; 6.2 to 6.7 %; 0.57 mW | `ring`, all corners |
| dac | step; worst DNL (static); poles at tt / ss / ff | 9.74 mV; 0.034 code; 6.9 and 12.6 / 5.3 and 8.1 / 10.4 and 19.8 MHz | `dac` at each corner, run on this DAC's file through a scratch configuration before it replaced the first DAC |
| divider and rmux | highest clock counted (row div_fmax, at least 8.2 GHz); review DR-8 case, late and early reference: runts, extra, missed counts (rows dr8_*); how early / late the reference may come (rows div_window_*, at least 56 ps) | 12.1 / 9.2 / 14.8 GHz (tt / ss / ff); 0, 0, 0 at every corner; 88 / 75 ps (tt), 82 / 97 ps (ss), 90 / 62 ps (ff) | `div` at each corner, N = 16 |
| outbuf | rise, fall into 30 fF (rows outbuf_rise, outbuf_fall, at most 25 ps); duty error (outbuf_duty, at most 2 %); power at 4 GHz (outbuf_power, at most 0.4 mW) | 10.8 / 19.0 / 6.5 ps rise, 10.4 / 16.9 / 6.5 ps fall (tt / ss / ff); 0.04 / 0.49 / 0.21 %; 0.08 mW | `outbuf` at each corner |
| bbpd | skew against the mux at N = 12 / 18 (review DR-2: within 1.5 ps); hysteresis (0.1 ps); metastable window (0.3 ps) | -0.92 / +0.61 ps (tt), -1.54 / +1.00 ps (ss: 0.04 ps over, pending), -0.63 / +0.42 ps (ff); below the bench's 0.04 ps resolution at every corner and N | `bbpd` at each corner, N = 12 and 18 (not yet a sign-off row: see `signoff/pending`) |
| refbuf | rp rise/fall against a ring stage's; rp-dp skew; duty of dp and clk | 17.6/24.9 ps against 6.3/12.5 ps (review DR-3 open); 0.04 ps; 49.6 % | `refbuf` at typical |
| loop, behavioural blocks | locked; realigned-cycle error | 1; 2.9 ps | `loop_fast` at typical (`make fast`) |
| all | MOS devices in the loop | 562 (ring 108, divider 117, dac 87, bbpd 100, refbuf 86, rmux 46, bias 10, outbuf 8) | `grep -c '^N' blocks/*.sp` |

The tuning curves at typical are in `doc/plots/ring_tuning_tt.png`, drawn by `benches/plot_ring.py` from the
`ring` run at typical. `doc/plots/lock_transient_tt_0p70v_25c_n16.png` is the loop bench's own plot of its run at
typical (N = 16, 2026-12-20): the ring's Nth edge against the reference, the integrator and vctl from the release;
it shows the start transient that keeps the row loop_lock_typical pending.

Every figure above names the run that made it; `signoff/pending` lists every row not met and every part of the
specification not built yet, each with its reason. Only the last line `SIGNOFF PASS` of `signoff run` is a
sign-off; the project is not signed off while that line reads `SIGNOFF OPEN`.

## Set-up and use

Sasra needs the sign-off tool `signoff` (on the machine's PATH; it is the project's sign-off and is not part of
this repository), ngspice 45 with OSDI and d_cosim, Verilator 5, Icarus Verilog, the ASAP7 kit under
`$PDK_ROOT`, GNU make and python3. On a fresh machine these two commands do all the set-up (each installs the
Python packages of `requirements.txt` first):

```
make lock      # the transistor loop at typical, N = 16: prints its figures, writes doc/plots/lock_transient_*.png
make test      # the project's tests: RTL bench, bench library, argument checks, the fast loop (what .ci/run calls)
```

`make lock N=12 CORNER=ss_0p665v_100c` runs another divide ratio or corner; a bad argument (N outside 12..18,
an unknown corner) stops at once with a message. `make fast` runs the same loop on behavioural blocks with the
real logic, `make ring` the ring's tuning bench, `make signoff` the whole sign-off (`signoff run
signoff/sasra.toml`). One bench at one corner while designing: `signoff sim signoff/sasra.toml BENCH --corner NAME`.

## Layout of the repository

| Folder | What |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a file: `refbuf`, `bbpd`, `ring`, `rmux`, `divider`, `dac`, `bias`, `outbuf`; `mdll.sp` wires them (included by decks, never a cell); `params.sp` the wire loads |
| `rtl/` | the loop logic in SystemVerilog and its d_cosim wrapper |
| `tb/` | the RTL bench (`tb/run.sh`, prints `failures = N`) |
| `benches/` | the sign-off benches (`loop`, `ring`, `dac`, `div`, `bbpd`, `refbuf`, `outbuf`, `logic`) and the behavioural stand-ins of the fast bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block interfaces, the review tables, plots, and one note a design failure in `doc/failures/` |
| `tests/` | the project's own tests (pytest) |

Documents: `doc/interfaces.md` (levels, polarities and timing between blocks), `doc/review.md` (the plan's
review findings DR-1..DR-10 and the run that shows each), `doc/design_review.rst` (the cases of the second
review of the plan), `doc/failures/` (designs that did not work, with cause and fix).
