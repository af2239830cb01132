# The hop bench found no landing code for the hop down at slow

**Tried:** the hop bench's second cut hopped both ways from the operating point's band k (band 12 at slow,
lock code 19.12 at 4 GHz, N = 16): up into k+1, down into k-1, each landing code found by open-loop runs
of the whole deck between whole codes.
**Seen:** band 11 ran at 3.9992 GHz at code 31, the DAC's top: 4 GHz lies beyond it (about code 31.05), and
the bench stopped with "no whole-code bracket of N * 250 MHz found in band 11". The step down at slow is about
12 codes at the top of the range (the DAC's amplifier runs into triode there) against about 9 from band 12
to band 13.
**Cause:** the bench took band k as the start of both hops; at slow, k-1 does not hold the frequency within
the integrator's rails (1 to 30 codes), so no logic would land there at this frequency.
**Fix:** each direction hops between a pair of adjacent bands that both hold N * 250 MHz within the rails:
from k where its neighbour does, otherwise from the other neighbour into k (at slow the hop down runs from
band 13, code 10.12, into band 12). Each starting band gets its own pass 1; the bench prints the pair.
