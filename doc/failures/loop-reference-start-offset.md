# The operating-point start walked the reference's edges at the second pass

**Tried:** the loop deck started from its operating point (review DR-11) with the reference an ideal sine
source whose phase is set so that its edge lands a set time after the ring's Nth edge (pass 2). Runs at
2 ps, N = 16, at every corner.
**Seen:** at fast the loop slipped (reference periods of 15 output cycles, |delta| up to 137 ps); the
reference's edges at rp came 4.08, 4.06, 4.05, 4.04 ns apart instead of 4.00. At typical and slow the
loop locked, but its decisions leaned one way (early 28 and 32 of 40).
**Cause:** the operating point takes a sine source at its value at time 0, 0.3 V * sin(phase) (about -0.3 V
for the phases the alignment chose), so the coupling capacitor of the reference buffer's self-biased input
started charged with it; the input then sat up to 0.3 V off its trip point and walked back over the
coupling's 100 ns time constant, moving the reference edge by tens of ps a cycle. Pass 1 (phase 0) did not
show it.
**Fix:** the operating point sees the sine's mean: a second source in series steps from minus the sine's
value at time 0 to 0 within 1 ps, so the input starts at its trip point plus the sine's value, as in
steady state.
