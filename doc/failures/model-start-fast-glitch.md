# The model's one-shot fired at the start and moved the DAC's poles

**Tried:** the one-shot as digital gates (fast, and not fast delayed by the fitted width) bridged to the
switches across the DAC's resistors.
**Seen:** vctl 0.17 mV above the old deck's at the first edge of the preset start (0.6 ps a cycle of rate),
both decks given the same fit.
**Cause:** the logic's first evaluation (its reset rising at 1 ps) shows fast high for 1 ps; the gates passed
that pulse and the switches closed over the first time step, pulling the poles to the reset code's level.
The old deck's analog one-shot never saw it (its bridge's 10 ps ramp reached 0.1 V).
**Fix:** fast passes a 2 ps inertial buffer before the one-shot's gates; the switches' threshold is 0.75 so
that an unknown line (0.5) leaves them open. vctl then agrees within 0.013 mV.
