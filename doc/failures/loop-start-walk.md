# The transistor loop's first trial had not settled in its window

**Tried:** a shortened trial of the loop bench at typical (12 cycles to settle, 10 held, a copy outside the
repository), with the logic's acquisition gains for the first 12 cycles.
**Seen:** locked = 0. The ring's Nth edge started 90 ps early against the reference (the alignment from pass
1 was 100 ps off in pass 2), swung to 55 ps late, and walked back to 3 ps by cycle 22 under the acquisition
gains; vctl carried about 5 mV of the ring's kickback.
**Cause:** three, found one by one. (1) The reference buffer's self-bias started from 0 V and walked the
reference edge by hundreds of picoseconds (`loop-refbuf-self-bias-drift.md`), so pass 2's reference came
outside the select window and the first cycles ran unrealigned with one-sided decisions. (2) The DAC showed
round(preload) = 17 in reset and the preload's mean (16.54) after it, a half-code step at release. (3) The
acquisition gear (alpha 16) ran 12 cycles against the DAC's two poles, which delay the loop by 9 to 13
cycles: the fast bench with the transistor ring's gain per code showed the integrator overshooting by a few
tenths of a code, which the tracking alpha (2) then took most of the held window to undo (decisions 1 of 40
early at slow).
**Fix:** the reference buffer's slow nodes are preset; the DAC's poles start at the preload's mean; the gear
runs 4 cycles (the fast bench then holds 24 to 27 early decisions of 40 at each corner); and the lock code is
refined from the two codes either side of the first interpolation (at typical it moved by 0.2 code).
