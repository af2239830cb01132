# Sasra: MDLL fabric-clock generator, 3.0 to 4.5 GHz from 250 MHz (ASAP7) — datasheet

Sasra is a multiplying delay-locked loop (MDLL) on ASAP7 low-threshold FinFETs. It multiplies a 250 MHz
reference by N = 12..18 to a 3.0 to 4.5 GHz fabric clock for a network-switch die. A bang-bang digital loop
steers a current-starved pseudo-differential ring; a multiplexer in the ring swaps every Nth ring edge for the
reference edge, so that the ring's accumulated jitter is cleared once a reference cycle. It is delivered as
transistor-level SPICE blocks, SystemVerilog logic with its register block and OpenROAD flow, a phase-domain
model with its jitter budget, a register map with C bring-up code, and this datasheet.

Every figure of the electrical, own-row, power, spur and logic tables comes from one run: {{run}}. Only the
sign-off's last line `SIGNOFF PASS` is a sign-off; otherwise the rows under Known limits are not met or not built.
The sign-off tool `signoff` is needed to reproduce any figure (README, set-up).

## Block diagram
{{diagram}}

## Pins

Analog macro (`mdll`, the leaf blocks wired as in the Sasra architecture, section Blocks):

| Pin | Dir | Meaning |
|---|---|---|
| vdd, vss | supply | 0.70 V ± 5 %, junction 0 to 100 °C |
| xin | in | 250 MHz reference, a sine of 0.3 V peak, AC-coupled (the reference buffer self-biases) |
| out | out | fabric clock, N × 250 MHz, into the 30 fF clock spine |
| clk | out | the logic's reference clock (the reference buffer's tap) |
| early | out | the detector's decision (the logic captures it on clk's falling edge) |
| cnt | out | ring / 4 for the logic's frequency counter (up to 2.05 GHz) |
| t0..t30 | in | the DAC's thermometer code (the logic's fine code) |
| b1..b15 | in | the ring's band loads, thermometer (band 0..15) |
| fast | in | the DAC's fast-settle one-shot trigger |
| rl_en | in | realignment enable |
| n0..n4 | in | N, 12..18 |
| restart | in | holds the divider clear so that the ring restarts from a reference edge |

Logic (`sasra_top`: the register block `regs` and the loop logic `sasra_ctrl`), in the reference clock domain
but for the counter's Gray register (cnt):

| Pin | Dir | Meaning |
|---|---|---|
| clk, rst | in | reference clock (250 MHz), synchronous reset (active high; registers and loop logic) |
| cnt, early | in | from the macro, as above (`early` is captured on clk's falling edge) |
| psel, penable, pwrite, paddr[5:0], pwdata[15:0] | in | the simple bus: a setup cycle (psel) and an access cycle (psel, penable); 16-bit registers at word addresses |
| prdata[15:0], pready | out | read data while psel is high; pready high in every access cycle (no wait states) |
| t[30:0], bt[15:1], fast, rl_en, ndiv[4:0], restart | out | the lines to the macro, as above |
| hop, lock, loss_sticky, loss_cnt, state, band, i_q, code, early_q, n_bad | out | observation (the status registers carry the same) |

After reset the loop logic is held (CTRL.RUN = 0) until software starts it.

## Register map
Generated from the one machine-readable map (the register map source) by its generator, which also writes the
C header that the bring-up code includes.

{{regmap}}

## Operating sequence and bring-up
The logic runs the Sasra architecture's operating sequence:
1. reset, a new N: mid-code, band 8, the divider held clear (restart);
2. band search (realignment off): the band whose mid-code count is nearest N × 250 MHz;
3. fine search: the integrator's code whose count is nearest the target, and the gain per code, by which the
   loop's gains are scaled (review DR-13);
4. step measurement: the hop steps to the neighbouring bands;
5. acquire (realignment on, the ring restarted from a reference edge): the gear's gains for a counted number
   of cycles, then the tracking gains; the lock detector declares lock;
6. track: drift tracking hops the band near a rail, with the integrator preloaded by the measured step;
7. loss of lock (one-sided decisions over a window, or a rail with no band left): one count of the present
   band at the rail the decisions point to; back to 2 at once where that band cannot hold N × 250 MHz, else
   to 3; in step 4 the hop steps held are scaled by the new band's gain where it lies within 4 bands of
   theirs; to 2 if this fails twice; a sticky status bit and a count.

The C bring-up code (the `sw` part of the delivery) does, over the bus: reset, write N and the gains, start,
poll the status register to lock (bounded by a count of polls), read the status; on a loss of lock it sees the
sticky bit, clears it and polls to lock again. The bring-up bench runs it through DPI from a bus master inside
the logic, on the phase-domain model of each corner (rows bringup_lock and bringup_recover).

## Electrical characteristics (the specification's rows)
One line a row: its figure at each corner (one a condition, in the Conditions column's order; "(missed)" where
it misses), the least margin (the figure's distance inside its limit, in the row's unit) and where it falls;
"(pending)": listed under Known limits.

{{electrical}}

## The project's own rows (limits from the architecture and its reviews)

{{own}}

## Power by block
The transistor loop in lock at N = 16 (4 GHz), the mean of its two hold decks; each block's supply through its
own ammeter in the MDLL netlist.

{{power}}

## Reference spur (estimate)
An estimate, not a row: from the loop bench's held realigned cycles at N = 16 in each hold deck (the detector
skewed by its 3-sigma offset, + and −). A realigned cycle e off the mean period once a reference period makes
the edges' time error a sawtooth of step d = e·N/(N−1); its fundamental gives each sideband at f_out ± fref

    spur (dBc) = 20·log10(π·fref·d / sin(π/N))  ≈ 20·log10(f_out·d)

The estimate takes e as the deck's mean offset (rl_mean: the discrete line); the bound takes its largest
(rl_err), as if the worst cycle came every period.

{{spur}}

## Logic: area, cells, power and timing (the OpenROAD flow on ASAP7)

{{logic}}

## Plots
![Tuning curves at typical, 0 and 100 °C (ring bench)](plots/ring_tuning_tt.png)
![Lock transient of the transistor loop at typical, N = 16 (loop bench)](plots/lock_transient_tt_0p70v_25c_n16.png)
![Phase noise by source at typical, N = 16 (model bench)](plots/phase_noise_tt_0p70v_25c_n16.png)

## Wire-load study (ASAP7's stand-in for layout)
Every local net's wire load doubled (0.15 to 0.30 fF), and the detector's and the mux's nets alone doubled,
stand in for layout. The margins that move most, from the Sasra wire-load study (Every row at every corner),
which names its runs and holds every row.

{{wireload}}

## Known limits
Each row not met or not built yet, its first clause; the whole reasons and records are in signoff/pending.

{{pending}}
