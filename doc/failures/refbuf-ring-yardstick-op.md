# refbuf bench: the ring closed on itself has no operating point

**Tried.** The refbuf bench ran the ring block beside refbuf in one deck, its op on tied straight to
its ip in, with `.ic` on op and on, to compare rp's edge with a ring stage's.

**Seen.** "Timestep too small" at the initial time point, whichever node ngspice named (refbuf's g1,
the ring's s1p); refbuf alone ran.

**Cause.** The ring inverts once overall, so with op tied to ip there is no state that the `.ic` can
make consistent, and the cross-coupled stages have no usable operating point to search from.

**Fix.** Two decks. refbuf runs from its operating point (it needs it: the self-biased input sits at
its trip point from t = 0). The ring runs in its own deck with `uic`, its outputs closed on its inputs
through copies of the mux's ring rail (non-inverting, as in the loop), and `.ic` on its input and
output pairs set consistently along the ring, as the ring's own bench does.
