# Ring: sized for noise, too slow with the real mux

**Tried.** A ring scaled for about 0.9 mW at 4 GHz (20 times a 2-fin stage: 40-fin inverters at 42 nm,
feet 60 + 40 fins), first closed through a stand-in mux that grew with the ring: band 15 reached 6.5 GHz
at code 29 once the band switches' capacitance was added.

**Seen.** With the project's rmux block (4-fin output inverters at 21 nm) in the loop, band 15 fell to
4.9 GHz at code 29, typical; a 12-times ring reached 5.3 GHz. Everything at 42 nm with the loads topped out
near 4.7 GHz.

**Cause.** The mux is one of the loop's five delay elements and drives the ring's first stage: a 4-fin
inverter into 80 fins of gate at 42 nm is a fanout of about 15, so its delay alone took a third of the
half-period.

**Fix.** A 14-times ring (28-fin inverters) with the switching devices and the cross-coupled pairs at 21 nm,
the starving feet kept at 42 nm (they set the current and its flicker). Band 15 at code 29 is back near
6.5 GHz at typical, 0.5 mW at 4 GHz. The ring's input is 56 fins of 21 nm gate per rail: a larger mux output
inverter would let the ring grow towards the 1.5 mW budget (better phase noise).
