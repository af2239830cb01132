# A step table kept unscaled after a relock would be up to 0.9 code off three bands away

**Tried:** at a loss's search with a whole step table, no step measurement at all: the drift's table kept as
it was (steps the same number of codes in every band, as the drift assumes from one hop to the next).
**Seen:** bring-up bench: relock_us 6.02 at tt, ss and ff (N = 16, a 3-band step; signoff sim of 4e121c8,
2026-12-22), RTL cases within 0.3 code on the synthetic ring (equal ratio, one gain). The ring bench's measured
bands (tt, 0 and 100 C, signoff sim 2026-12-22) give hop steps of 6.7 to 8.6 codes at 0 C and 8.0 to 10.4 at
100 C, rising with the band as the gain per code falls (span 26.3 % at band 0, 18.9 % at band 15): a table
three bands away is up to 0.75 / 0.88 code off (up / down, 0 C), 0.85 / 0.94 at 100 C, eight bands away 1.4
to 1.7 code, against review DR-7's 0.3.
**Cause:** the step in codes is (R - 1) over the relative gain per code, and the gain per code moves with the
band; the band ratio R hardly does (6.1 to 6.3 % at 0 C).
**Fix:** the new band's gain over its hop thresholds counted (A and C, about 560 cycles) and the table scaled
by it, within 4 bands of the table's own band (the ring's bands then hold the scaled steps within 0.27 code);
farther, the steps are measured.
