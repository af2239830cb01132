# A pacer to catch the model divider's cnt from the ring's phase gave no time points

**Tried:** cnt for the logic's counter as [frac(ph) >= 1/2], ph the integral of f/4, while the logic searches,
with an XSPICE d_osc at 2.5 GHz switched on in the searches to force a time point every 0.2 ns, so that no
crossing of ph would fall between two points.
**Seen:** the d_osc's edges came at their exact times but the analog time points did not follow them (a
d_osc at 250 MHz beside an RC: points at 200.36, 201.09, 201.57 ns ...).
**Cause:** XSPICE events set no analog breakpoint; a bridge from analog to digital reads its input only at the
analog time points, so a crossing between two of them is seen late or, with two between, not at all.
**Fix:** the old deck's d_osc at f / 4 stays (its edges are events and cost no time point); a d_and lets it
reach the logic only in states 2 to 4, the searches, whose counts are differences of the Gray register's
samples taken 16 or more cycles after the search starts (model/deck.py's head gives the argument).
