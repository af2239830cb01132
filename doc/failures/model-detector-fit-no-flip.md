# The model's first detector fit found no flip point

**Tried:** the model bench's detector fit on the detector cell alone: two reference cycles of ideal ck and d
edges (the first to leave a prior decision, the second with d placed within +-5 ps of ck), bisecting d's time.
**Seen:** every trial read `early` high, the prior decision included; the search stopped with "early does not
flip inside +-5 ps".
**Cause:** two things. The detector delays ck through its copies of the mux's reference rail and the
divider's fb gate (22.6 ps at typical) before its core, since in the loop fb comes through the divider's
own copy of that path; an ideal d at the detector's input therefore always came first. And the operating
point left both catchers set (their keeper loops have two states), so the first cycle decided nothing.
**Fix:** one calibration trial measures when ck reaches the core (node ckg), and the bisection runs about
that time; the catchers start cleared and the latches hold the prior decision from the operating point
(`.ic`, as the bbpd bench presets them), so each trial is one ck edge. The fit reports the core's offset
against ckg; the copies' skew against the real mux and divider stays the bbpd bench's figure.
