# The DAC's static law from a chain of operating points was off at two codes

**Tried:** the model's DAC law at 0 and 100 C as well as at the corner's temperature (review DR-20) by the
fit's old method: one .op a code, each after an alter of the next thermometer line, 32 a temperature.
**Seen:** 22 s of CPU for 96 operating points at typical; codes 4 and 27 stood 0.23 and 0.20 mV (0.02 code)
from a single .op of each code in a fresh deck and from a .dc sweep, which agree within 0.1 uV.
**Cause:** not found; each .op starts from scratch, and at those two codes it settled on a point a little
apart (the dac bench, which runs the same chain, prints DNL +0.030 and -0.016 at codes 3 and 4 at typical, where
the sweep gives +0.007 and +0.008).
**Fix:** the fit's law is a .dc sweep of one code source driving the 31 lines through B-sources, each point
started from the last: 1 s for the three temperatures. The dac bench's own static chain is unchanged (its
largest DNL, 0.034 at code 30, is the same in both).
