# Relock from another band took 10.4 us from the step, not 10

**Tried:** at a loss, one count of the present band at the rail the decisions point to, and the band search at
once where the band cannot hold N × 250 MHz (before: the fine search in that band, and the band search only at
the second loss). Bring-up bench: the ring's law stepped by 3 bands 3,000 cycles after the bus's reset.
**Seen:** relock_us 10.44 at tt, ss and ff (the C code's read of lock after the step; one loss, states
6 3 2 3 4 7 5 6), 8.70 us of it after the loss; the loss came 435 cycles after the step. The same bench on
the logic before: 18.65 us, two losses (signoff sim at tt, 2026-12-21).
**Cause:** the loss window (256 cycles, back to back: a step is seen 1.0 to 2.0 us after it, by where it falls
in the window) plus a whole search and acquisition, which is the cold start's 8.7 us (the step measurement
4.4 us of it).
**Fix:** the second attempt counts only the new band's two thresholds after a loss and scales the last step
table by that band's gain, within 4 bands of the table's band (doc/failures, relock-table-scaled-by-x and
relock-table-kept-unscaled for the variants that failed). Before that, not found within the register settings
and the measured step table. What would serve: a shorter loss
window (LW_LOSS 7, LOSS_MIN 8: about 0.5 us less, to be checked against the gear's one-sided runs of 40 to
60 cycles, review DR-28), or a relock that keeps the step table rescaled by the new gain per code instead of
measuring it (4.4 us less, against review DR-7's measured steps).
