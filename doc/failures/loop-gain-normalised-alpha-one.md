# The normalised tracking gains pulled the loop in too slowly at the slow corner

**Tried:** the loop bench on the whole logic (sasra_ctrl, preset start, no gear), its tracking settings the
plan's alpha 2 and beta 14 given at the logic's reference gain per code (0.49 %) and scaled by the measured
gain as the logic does (review DR-13): alpha 1 and beta 8 at typical (0.84 % a code), alpha 1 and beta 9 at
slow (0.75 %). `loop` at a 2 ps step, N = 16, the new reference buffer, in copies of the tree.
**Seen:** typical locked (rl_err_noskew 12.9 ps, early decisions 28 of 40). Slow did not: the logic's lock
bit never rose (early decisions 32 of 40 in the held window, the integrator still walking down from the
preset 19.13 to 19.04 codes). The same start with the unscaled 2 and 14 (alpha 2) had locked at slow (early
25 of 40).
**Cause:** the preset is the lock code found open-loop; with realignment on, the loop's own lock code lies
about 0.05 to 0.1 code lower (the realigned cycle differs from the free ring's). At alpha 1 (0.002 code a
cycle) the loop takes 25 to 50 cycles to walk there, so the held window's decisions stay one-sided and no
16-cycle lock window sees both decisions four times.
**Fix:** the settings are given at the reference gain so that they scale to the kicks the loop locked with:
3 and 24, which the logic's law turns into alpha 2 and beta 12 to 16 over the corners (14 at typical). The
model bench's bandwidth was fitted with alpha 2 and beta 14 at the built ring's gain, so it stands.
