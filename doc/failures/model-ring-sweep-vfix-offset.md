# The ring sweep's vfix step through the live bias cell settled too slowly

**Tried:** the model's ring fit as one transient a temperature, the lines stepping between segments, vfix's
two cases as segments too: a source in series with the live bias cell's vfix, stepped -5 and +5 mV.
**Seen:** after a step of vctl or of the band lines the ring's period is within 0.01 % two cycles later; after
the 5 mV steps on vfix it still drifted 0.08 to 0.16 % over the next five cycles (tt, 0 C, band 4; scratch run,
2026-12-21).
**Cause:** likely the bias cell: the offset moves the ring's eight vfix gates at once; their charge goes into
its output, which recovers slowly through the cell's own loop (not probed further).
**Fix:** vfix's cases stay in a deck of their own with vfix from a source at the bias cell's level (as the fit
did before), two segments of one sweep; the sweep stops if asked to step vfix through the live bias cell.
