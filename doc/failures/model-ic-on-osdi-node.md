# delta0 set by .ic on the ring integrator's own node did not take

**Tried:** the model deck's start of delta (model/step.py's phase error at release) as `.ic v(tie)=delta0`, tie
being ring_phase's node whose only capacitance is the module's own ddt() charge.
**Seen:** the same deltas with delta0 = 0 and 3 ps (the known-answer test of a start that carries through).
**Cause:** with `uic` ngspice took the node's voltage from .ic but not the OSDI device's charge state, which
started from its own operating point.
**Fix:** delta0 goes on hold, a plain capacitor's node (`.ic v(hold)=-delta0`): delta = tie - hold until the
first realigned edge or restart.
