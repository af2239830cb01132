# Band 0's down step scaled by band 0's gain far from the landing code missed the step table's 0.3 code

**Tried:** the four-count end band (doc/failures, logic-end-band-five-counts) with one gain for both
remainders, band 0's between its counts at THR_HI and L_lo (codes 28 and about 12).
**Seen:** `make test`: "step table, band 0: hop down 1 -> 0" at N = 12, 6.564 codes against the ring's 6.939
(0.375, limit 0.3); the same case read 6.936 with the bench's random state taken in another order.
**Cause:** the down hop lands near code 10, where the synthetic ring's gain per code is about 11 % above its
gain around code 20; the remainder (about 2.4 codes, L_lo against the landing) took that error on top of
the counts' quantisation (one count is about 0.17 code at N = 12 in a 256-cycle window).
**Fix:** each remainder is scaled by the gain of the band the hop leaves, between that band's two counts,
as in the other bands: band 0's down step by band 1's counts at L_hi and THR_LO (around code 11). Four
random states of the bench: 6.98 to 7.24 codes against 6.939; the leftover bias, about +0.17 code, is of the
size the band ratio gives (the leaving band's gain is 6.7 % above the landing band's, as in every band).
