# The search's divider did not saturate on a zero divisor

**Tried:** a restoring divider (`udiv`) relied on a zero divisor giving an all-ones quotient.
**Seen:** in review of the RTL, before any bench: with a zero divisor the partial remainder grows past the
divider's width after 17 steps and later quotient bits read 0, so 1/K (a fine search whose counts did not
rise) would come out small, not saturated, and the gains would be scaled the wrong way.
**Cause:** the compare-and-subtract overflows when the divisor is 0.
**Fix:** the quotient is forced to all ones when the divisor is 0; a fine search whose counts did not rise
raises `k_bad` and leaves the gains unscaled (no K). The bench checks both (udiv cases, a ring with no gain).
