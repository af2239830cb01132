# bbpd: master and slave pass gates on the wrong clock phases

**Tried.** First detector core: catchers, NAND arbiter, then a master latch (transparent while cm is
low) and a slave (transparent while cm is high), each a pass gate and an inverter with a gated feedback.

**Seen.** Unit test with ideal ck and d edges, d 20 to 40 ps first: the arbiter decided correctly
(a1 high) and the master followed, but early never rose.

**Cause.** Each pass gate's PMOS had the phase meant for its NMOS: the master was transparent while
cm was high and the slave while it was low, so the slave closed as the master opened.

**Fix.** Master input pass gate PMOS on cm, NMOS on cmb (feedback the other way); slave input PMOS on
cmb, NMOS on cm. early now follows the arbiter one latch-clock later.
