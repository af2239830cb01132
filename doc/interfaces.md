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
reference leg (its select held on the reference) -> replica of the divider's gate (held open), with loads
equal to the `fb` path; the latch's setup is balanced in that path. The detector then flips where the
ring's Nth edge and the reference edge reach the mux together.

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
(review DR-7; on the ring's measured bands within 0.27 code over 4 bands). Elsewhere the steps are measured.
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
| `lw_lock`, `lock_min` | in | 4, 8 | lock: both decisions at least `lock_min` times in 2^`lw_lock` cycles (6, 16) |
| `lw_loss`, `loss_min` | in | 4, 8 | loss: one decision fewer than `loss_min` times in 2^`lw_loss` cycles (8, 16) |
| `clr_status` | in | 1 | clears the sticky loss bit |
| `t`, `bt`, `fast`, `rl_en`, `ndiv`, `restart`, `hop` | out | 31, 15, 1, 1, 5, 1, 1 | the lines to the blocks, registers that change just after the rising edge (in reset: `t`, `bt`, `rl_en` = 0, `ndiv` = `ndiv_in`, `restart` = not `preset` at once) |
| `lock`, `loss_sticky`, `loss_cnt` | out | 1, 1, 8 | lock bit; sticky loss bit; losses (and failed acquisitions), saturating |
| `state` | out | 3 | 0 held in reset, 1 reset, 2 band search, 3 fine search, 4 step measurement, 5 acquire, 6 track, 7 ring restart |
| `band`, `i_q`, `code`, `early_q` | out | 4, 14, 5, 1 | band, integrator, DAC code, captured decision |
| `n_bad`, `k_bad` | out | 1, 1 | N refused; the fine search's counts did not rise with the code |
| `alpha`, `beta`, `x_q8`, `step_up`, `step_dn` | out | 8, 8, 18, 14, 14 | gains in use, 1/K in codes (Q8), hop steps in LSB (at band 0, step_dn is the 1 to 0 hop's; at band 15, step_up is the 14 to 15 hop's) |

`sasra_ctrl_cosim` (`benches/cosim_build.sh --top sasra_ctrl_cosim DIR`): din is 69 bits in three ports
(`din_hi[22:0]` = din[68:46], `din_mid`, `din_lo`), dout 93 bits in four (`dout_3[20:0]` = dout[92:72],
`dout_2`, `dout_1`, `dout_0`); node lists run from din[68] and dout[92]. The windows, settle, reset
length and lock windows are the wrapper's parameters (the values in brackets above).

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
