# The detector's 3-sigma delvtrand pattern in the loop deck left its operating point unsolved

**Tried:** the loop bench's two hold decks gave the loop's own detector the delvtrand pattern of the seed
whose offset is nearest +3 sigma (and -3 sigma), scaled to it (bbpd_mc's skew_lines, `alter` of each device's
delvtrand in .control before the run).
**Seen:** `loop` at tt, N = 16, 2 ps, 2026-12-21: both hold decks stopped at once with "Transient op failed,
timestep too small" (every node nan). A scratch copy showed the same deck without the alter lines solves
(gmin stepping fails, source stepping completes), and the same pattern written as delvtrand= on the device
lines of a copied detector fails as the alter did: the pattern, not the alter, tips the operating point.
**Cause:** the whole deck's operating point is solved only by source stepping (the ring's two outputs held by
.ic, the detector's latches and arbiter bistable); a few mV of threshold mismatch in the detector's cross-coupled
stages leaves source stepping without a solution.
**Fix:** the specification applies the offset "as a skew at the detector": the hold decks now carry it as a
capacitor from the operating point on (which moves no operating point), +3 sigma on the detector's gn (its
reference input later) and -3 sigma on the divider's fbb (the same stage in the fb path: fb later), each sized
from a calibration in pass 1 (0.5 fF switched in mid-run, its delay measured) and read back in the deck
against the step deck's unloaded first cycles. Sigma itself still comes from the mismatch runs of 200 seeds
inside the same bench.
