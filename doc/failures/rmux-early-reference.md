# Multiplexer: an early reference shortens the ring leg's high phase under the window

**Tried.** The multiplexer followed `sel` alone: the divider's window passed the reference from
after the ring leg's falling edge to a fixed delay after the ring leg's Nth rising edge (57 ps at ff,
70 ps at tt, 92 ps at ss, at the legs).

**Seen.** `div` bench, DR-8 case at ss 100 C, N = 18 (4.5 GHz), reference 1 % of N periods (40 ps)
early: the first realignment was clean, then the multiplexer output made two runts and two
realignments came 25 and 56 ps late. At tt and ff, and at N = 16, the same case was clean.

**Cause.** The injected reference edge runs round the ring: the ring leg's next falling edge comes
half a period after the *reference* edge, not after the ring's own Nth edge. With the reference e
early, the ring leg is high only T/2 - e (72 ps at 4.5 GHz and e = 40 ps), while a late reference
needs the window open until at least e after the Nth edge. A window timed from the ring's edge alone
must close inside (e, T/2 - e): 56 to 55 ps for e = 56 ps, empty; and the gates spread 1.6:1 over the
corners. At ss the window (100 ps) was still passing the high reference when the ring leg fell.

**Fix.** The multiplexer now ends the reference's pass itself: a latch set when both its output `op`
and the ring leg `fp` are high (both rising edges have passed) and cleared while `sel` is low turns
the legs back to the ring, about 30 ps (tt) to 45 ps (ss) after the later of the two edges, before
the ring leg can fall. `sel` opens the pass as before; the divider's closing now only has to come
after the latest reference to be passed. A dummy gate on `on`/`fn` keeps the two rails' loads equal;
the legs and the rails that the detector and the divider copy are unchanged.
