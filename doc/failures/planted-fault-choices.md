# Planted faults: slips that crashed a bench or moved no row

**Tried.** (1) The output buffer's spine driver PMOS with 4 fins for 46. (2) The DAC's first pole resistor
ten times too large (900 k for 90 k). (3) On the jitter row, slips in the bias cell and the DAC screened by
.noise of vctl and vfix at ss, N = 12, weighed by the budget's own loop (scratch decks): vfix's filter
capacitor, the DAC's gate-line and offset filters, the bias core's pole, mirror and reference devices at
21 nm for 84.

**Seen.** (1) At tt and ss the outbuf bench stopped (no output edge reached 80 % in the measured cycles): a
crash, no catch; ff read 68 ps. With 16 fins the bench runs and outbuf_duty misses at every corner.
(2) The model bench at tt, N = 12: the first pole at 0.95 MHz, bandwidth 1.65 MHz, realigned-cycle peak
1.23 ps, lock 8.68 us: every row met (signoff sim, 2026-12-22). (3) The estimated jitter moved from 1.31 to
at most 1.56 ps against 3.0.

**Cause.** (1) Too slow an edge ends the bench before the row is read. (2, 3) The loop and its budget are
robust: gain_norm scales the gains by the measured K, the bang-bang gain follows the per-cycle error, and
vctl's and vfix's noise are spread among many devices.

**Fix.** The circuit faults are the 16-fin driver (outbuf_duty) and the first pole resistor typed 90e6 for
90e3 (the loop no longer holds lock; the bandwidth row fails).
