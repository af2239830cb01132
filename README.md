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

RESULTS_TABLE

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
