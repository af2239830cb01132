# A kept step table scaled by the fine search's gain per code came out 6 to 17 % off

**Tried:** at a loss's search with a whole step table, no step measurement: each step scaled by X / X_tab
(X = 1 / K from the fine search just run, X_tab from the search that measured the table), since a step in
codes is (R - 1) · X by the load law.
**Seen:** RTL bench on its synthetic ring (K 0.8 % a code with curvature): with the ring's law only scaled
(8 % fast, 4 bands fast, 4 bands and 8 % slow) the scaled up steps read 8.12 / 9.13 / 9.42 codes against the
model's 9.77; with K raised 10 % the scaled steps were 9.16 and 6.53 codes against 9.00 and 6.20.
**Cause:** the fine search's X is the secant of its widest trial pair near the lock code, so it moves with the
lock code along a curved law (about +-15 % over the range), while a step spans the band's upper and lower
thresholds; the ratio of two such X carries the curvature, not a change of gain.
**Fix:** the table scaled by the relative gain over the new band's own hop thresholds (A and C counted after
the fine search), within 4 bands of the table's band (doc/failures, relock-table-kept-unscaled).
