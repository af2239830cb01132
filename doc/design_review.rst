Sasra: cases of the second review of the plan
==============================================

The second review read the plan and the specification and named five cases; nothing had been simulated.
Each case below was checked against the plan as it stands and against the first transistor blocks. Each
one held for the plan. The status says what was done about it: fixed, not built yet (the rule is written
into the part's description and its key in ``signoff/pending``), or still open and listed there.

1. The band search runs the ring faster than the divider is required to count
------------------------------------------------------------------------------

The search tries each band at mid-code. At typical the ring's band 12 at mid-code runs at about 5 GHz
(4.96 GHz in the first transistor ring, open-loop run of the loop bench at typical), above the 4.5 GHz the
divider was required to reach and, divided by four, above the 1.125 GHz planned for the counter's clock.
A divider that drops edges there makes the count read low, and the search climbs to the top band.

Rule: the divider's count path and ``cnt`` work up to the ring's top band at the integrator's upper rail,
at every corner and temperature; the frequency counter and the flow's ``cnt`` clock are constrained to that
figure, divided by four. Status: fixed for the divider. The project's row ``div_fmax`` asks the divider's
count and ``cnt`` to follow a ring clock of at least 8.2 GHz at every corner: the ring's highest frequency at
any corner (7.77 GHz, ``ring`` bench, fast corner at 0 °C) plus 5 %. The ``div`` bench, N = 16, on
2026-12-20, counts right up to 12.1 GHz at typical, 9.2 GHz at slow and 14.8 GHz at fast. The counter and the
flow are not built yet (``freq_count`` in the pending list, with the same figure divided by four).

2. The divider can't restart the ring from a reference edge
-----------------------------------------------------------

Entering acquisition the ring has to start from a reference edge, with ``sel`` back on the ring within half
a period. The divider of the plan has no clear or start input and sees no reference edge, and ``rl_en``
alone can't distinguish free-running, held and realigned operation; nothing in the plan holds the ring. The
first transistor loop bench starts from a preset instead and aligns the reference to the ring's own Nth
edge (a first run finds it), which is a bench's device, not the product's restart.

Rule: the divider gets a clear/start input and a reference-edge input that times ``sel`` at a restart; a
transistor bench runs from free-running through a restart to realigned operation at every corner, N = 12
and 18. Status: still open, listed under ``restart``.

3. The hop preload's budget leaves out the error of the gain per code
---------------------------------------------------------------------

A hop's preload is the measured frequency step divided by the gain per code. The gain comes from fine-search
counts of about 128 cycles; a search that ends near the middle of the fine range spans few codes, so one count
of error is several per cent of the gain and close to a code of preload error on a 13.7-code hop. With the
captured modulator error and the static offsets the hop cycle can exceed 30 ps.

Rule: the step measurement counts band k at its hop thresholds and bands k-1 and k+1 at the expected landing
codes, so that the gain scales only a small remainder; two counts more still fit the lock-time budget.
Status: not built yet (``drift`` and ``band_search``).

4. A binary band search can settle on a band whose fine range misses the target
-------------------------------------------------------------------------------

Keeping the highest band that is not too fast at mid-code can leave the target almost a whole band step
above mid-code, beyond the integrator's upper rail once a count error or a fall of gain at high codes is
added. The loop then sits at the rail with one-sided decisions and never declares lock.

Rule: keep the trial counts and choose the band whose mid-code count is nearest the target. Status: not built
yet (``band_search``); the loop bench's own operating-point search already keeps the nearest band.

5. A new legal N written while locked has no defined action
-----------------------------------------------------------

With the loop locked at N = 16 a write of N = 15 makes the ring's 15th edge come far ahead of the reference;
the gated ``fb`` pulse is over when the detector samples, the detector reads "late" and the loop speeds up a
ring that is already too fast, and a stray opposite decision can defeat a one-sided loss-of-lock test.

Rule: an accepted change of N clears the lock bit and restarts at the band search, with the new N loaded while
the divider is held clear; the logic bench checks it. Status: not built yet (``regs``, ``seq``).
