# The first transistor loop was too slow to simulate

**Tried:** the loop with the blocks as first drawn: about 880 MOS devices (divider 300, DAC 220, ring 168).
**Seen:** 20 to 44 s of one core per simulated nanosecond (1,000 points a ns at the 1 ps step, three Newton
iterations a point, about 9 us a device an iteration); the loop's 280 ns would take two hours a corner.
**Cause:** ngspice evaluates every BSIM-CMG device at every point, switching or not; static devices cost
as much as the ring's.
**Fix:** a device budget of about 500 for the loop: a lean DAC (unit cell of source and switch, 87
devices), a lean divider (one input copy of the mux's ring rail, keepers only where the state needs them,
about 130 devices), and the ring's band loads on four of its eight outputs, each twice as large (108).
