# Band 0's step measurement left the table without a down step, so a hop back to band 0 was impossible

**Tried:** band_search's step measurement in band 0: bands 0 and 1 counted (no band k-1), up_ok set and
dn_ok clear; drift hops down only with dn_ok (band 15 the same way for up).
**Seen:** RTL bench (tb_ctrl, case "bottom band"): started in band 0, heated until the hop to band 1 (lock
held), then cooled: dn_ok 0 in band 1, the integrator walked to the lower rail, 2 losses, 2,516 cycles
unlocked, states 6 3 4 7 5 6 2 3. Also the step-table cases for bands 0 and 15 had no known answer for the
missing entry. Six cases failed on the old band_search.
**Cause:** the table's missing entry (the hop into band 0 from band 1) is the one a drift that leaves band 0
needs next; "steps further out are the same number of codes" has nothing to copy from.
**Fix:** an end band counts the pair next to it: band 0 trials A (0, 28), D (0, L_lo), B (1, L_hi),
E (1, 3), so step_dn is the hop 1 -> 0; band 15 trials C (15, 3), B (15, L_hi), E (14, 28), D (14, L_lo),
so step_up is the hop 14 -> 15; up_ok and dn_ok are both set after every measurement. Four counts, as in
every other band. The case now passes: steps 7.70 up and 5.75 down against the ring's 7.58 and 5.65
(within 0.3 code), lock held through both hops.
