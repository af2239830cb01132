# Sasra regulated ring

What a regulated supply for the ring would need (review DR-28; the stretch row supply_ripple). Not built.

## Why
The ripple bench (N = 16, signoff sim at each corner, 2026-12-22, the bench of 945c7a7 on the blocks of
acff2ba): the supply moves the ring's frequency 3.77 / 9.80 / 0.18 % a 100 mV at tt / ss / ff, by block:

| path | tt | ss | ff |
|---|---|---|---|
| the ring and the mux | 0.81 % | 5.58 % | -2.16 % |
| the bias cell (vfix, and its share of vctl) | 1.62 % | 3.13 % | 0.90 % |
| the DAC (its supply and thermometer lines) | 1.34 % | 1.08 % | 1.44 % |

pj_ps is 29.2 / 74.5 / 1.16 ps against 2: 15 and 37 times too much at tt and ss (rejection_needed), because
the detector saturates and the loop hardly acts at 1 MHz. For 2 ps at ss the total must fall under about
0.26 % a 100 mV; the ring and the mux alone are 21 times that. No change of the bias cell or the DAC reaches
it (doc/failures, supply-bias-half-density, supply-dac-cascode, supply-bias-cancelling-resistor,
supply-longer-mirrors).

## What the rail must carry
The ring's own path split (side runs of the ripple bench's ring decks with one part at vdd -+20 mV, on the
ripple runs above), ps of period a mV:

| part | tt | ss | ff |
|---|---|---|---|
| the ring's supply | -0.208 | -0.145 | -0.243 |
| the band lines (switch gates at vdd) | +0.261 | +0.125 | +0.343 |
| the mux (supply and idle reference input) | -0.073 | -0.120 | -0.047 |

The lines cancel most of the ring's own share. A rail for the ring alone would leave the lines' part, at ff
larger than today's whole path: the ring, the mux and the band lines' drivers go on one rail together.

## Headroom at ss and 0.665 V
- Current: the ring draws at most 0.41 mW at ss (band 0 at code 2, 0 C), 0.61 mA from 0.665 V (side runs
  below).
- Pass device: a PMOS lvt fin fully on (gate at vss) at ss and 100 C carries 2.3 / 4.4 / 6.5 / 8.4 uA at
  25 / 50 / 75 / 100 mV across it (side .op, 2026-12-22). 0.61 mA takes 140 fins at 50 mV, 74 at 100 mV,
  with no gate swing left for the error amplifier; a gate that regulates needs a larger device or more drop.
- The DAC cannot share the rail: its vctl reaches 0.58 V at code 31 at ss (dac bench at ss, 2026-12-22, the
  blocks of acff2ba), above a 0.565 V rail. The bias cell's and the DAC's paths (4.2 % at ss) need their own
  cure: an RC of 20 dB at 1 MHz for the DAC's 0.26 mA (0.175 mW, the same run) with 50 mV of drop is 190 ohm
  and 8 nF, beyond the die.
- Rejection: the rail 27 dB below the supply at 1 MHz (5.6 % to 0.26 %) with the other paths gone.

## The range it costs
The ring bench's decks for range_high and range_low (band 15 at code 29, band 0 at code 2) at ss with the
ring's own supply lowered and the bias cell, the DAC, the mux and the band lines at 0.665 V (side runs of
the ring bench's functions on the blocks of acff2ba, 2026-12-22), GHz:

| ring supply | band 15, code 29, 0 C | 100 C | band 0, code 2, 0 C | 100 C |
|---|---|---|---|---|
| 0.665 V | 5.563 | 4.963 | 1.963 | 1.674 |
| 0.615 V | 5.413 | 4.866 | 1.798 | 1.555 |
| 0.565 V | 5.165 | 4.703 | 1.610 | 1.448 |

range_high (at least 4.5 GHz) is set at ss and 100 C: 50 mV of drop costs 2.0 % (10.3 % of margin to 8.1 %),
100 mV 5.3 % (to 4.5 %); range_low gains. The band steps and the overlap at the lower supply are not
measured. The ring's power at band 15, code 29, 100 C falls from 0.334 to 0.264 and 0.204 mW; the pass
device burns the drop times the current.
