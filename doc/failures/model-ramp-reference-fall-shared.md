# The ramp's reference fall, moved onto the realignment pulse's end, made d_cosim warn at every cycle

**Tried:** to cut the model ramp's time points a cycle (about 102 while it tracks), the ramp deck's reference
pulse fell 120 ps after its rising edge, at the end of the realignment pulse, so that the two sources' edges
shared their time points (the logic takes the detector's decision at the reference's fall, early_capture,
and the decision is settled 3 ps after the rising edge), and the ramp's largest step went from 400 ps to 1 ns.
**Seen:** about 80 time points a cycle and 2.95 in place of 4.1 ms of one core a cycle side by side on 20,000
cycles; over the whole ramp the figures moved a little (ramp_err_ps 17.285 against 17.228 ps, the hops 0.1 and
0.6 us earlier, as the tracking's dither departs from about cycle 2,200). But from 488.3 us of simulated time
(2^-11 s) the run's log held the d_cosim message "XSPICE time is behind vtime", three times at 121 ps and three
times at 122 ps after every reference edge: 2.2 to 2.9 million lines, 81 MB, in one ramp run. Shorter runs
(20,000 cycles, 80 us) showed nothing.
**Cause:** the reference's fall and the realignment pulse's fall are the same times computed two ways
(T0 + 1 + 120 ps and T0 + 20 + 1 + 100 ps, plus k periods); they differ in the last bits of the double, and past
2^-11 s the logic's input event at the fall comes just before the time d_cosim already holds. What d_cosim
then does with that clock edge was not established.
**Fix:** reverted: the reference falls at half a period again (the DAC through the code lines, the records
and the kept nodes stay, and give the same figures as before). A fall that shares the realignment pulse's
points must be the same number in both sources, and a run longer than 2^-11 s must be checked for the
message before its figures are taken.
