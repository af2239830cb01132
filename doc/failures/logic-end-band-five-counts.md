# The end band's missing step in five counts cost a cold start in band 0 about 550 cycles

**Tried:** the first fix for the end band's missing step (doc/failures, logic-end-band-no-neighbour-step):
band 0 kept its three counts and added band 0 at L_lo and band 1 at THR_LO (five counts).
**Seen:** RTL bench: the step measurement in band 0 took 1,381 cycles against 829 before (states 4 to 7);
every case passed. Not run in the model: CI's cold start at fast, N = 12 locked in 1,948 cycles (7.79 us),
222 fewer than at the other corners, as a start found in band 0 (one band trial more, one step count less)
gives; about 2,500 cycles (10.0 us) were then expected against a limit of 10 us.
**Cause:** two counts of 256 cycles (with their settle) added to the cold start where band 0 is the found band.
**Fix:** four counts as every band: in band 0 the count at L_lo also gives the gain for the up step, so the
count at THR_LO is not needed (band 15 the mirror). The step measurement in band 0 takes 1,105 cycles.
