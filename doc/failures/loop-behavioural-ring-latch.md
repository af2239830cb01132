# Behavioural ring latched after a few nanoseconds

**Tried:** the fast bench's stand-in ring as two single-ended chains of four first-order stages (one chain a
rail), crossed at the end like the transistor ring.
**Seen:** the ring ran at the right frequency for about 7 ns, its swing shrank each cycle, and it stopped
with both rails at rest.
**Cause:** without the transistor stages' cross-coupled pairs nothing holds the two rails complementary, and
the two chains with the crossing form one loop of eight inversions: an even ring, which latches.
**Fix:** each stand-in stage follows the difference of its two inputs (`hd(v(ip)-v(in))`), as the
cross-coupled pairs enforce in the real stages; the mux stand-in likewise.
