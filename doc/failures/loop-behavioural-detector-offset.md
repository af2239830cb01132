# Fast loop locked 7 ps off the reference

**Tried:** the fast bench with a stand-in detector that samples `fb` directly on `dp`.
**Seen:** the loop settled with the ring's Nth edge 7 to 9 ps ahead of the reference at the mux, and the
integrator kept drifting through the held window.
**Cause:** `fb` passes the divider's gate (a 10 ps stage in the stand-in) and `ck` passed nothing: the
detector's zero was not the mux's zero, the fault of review DR-2 reproduced in the stand-ins.
**Fix:** the stand-in detector's clock passes an equal stage first (the replica of DR-2); the loop then
holds the ring's Nth edge within 1.5 ps of the reference.
