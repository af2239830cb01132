# Restart: `sel` held on the reference does not hold the ring

**Tried.** The restart as the block interfaces first wrote it: while `restart` is high the divider holds its
count clear and `sel` on the reference, so that the ring stops at the multiplexer and starts from the
next reference edge. Before building it into the divider, `sel` was driven by an ideal line in a deck of
the transistor ring, multiplexer and bias cell (typical corner, band 4, vctl 0.459 V, a 3.0 GHz ring; the
reference an ideal 250 MHz pair with 15 ps edges): `sel` raised 40 ps after reference edge 0 (as the
logic's register raises `restart`) and held for two reference periods.

**Seen.** The ring did not stop. `sel` rose with the reference high and op low; the multiplexer switched
to its reference leg (selb down 7 ps later), op rose from the reference at once (79 ps after edge 0: its
low phase cut to 119 ps of 157), and 49 ps later, with fp risen, the latch handed back to the ring (selb up,
73 ps after selb fell). The ring then ran free through reference edges 1 and 2 (op's rising edges 147 ps
before and 166 ps after edge 1, 53 ps before and 263 ps after edge 2) while `sel` stayed high: its start
came from the switch, not from a reference edge, and no later reference edge restarted it.

**Cause.** The multiplexer's hand-back latch (set when op and fp are both high, cleared only while `sel` is
low; failure note "Multiplexer: an early reference shortens the ring leg's high phase under the window") returns the legs to the ring at the first moment both are high:
within a ring half-period when `sel` rises with the reference high, at the first reference edge otherwise.
With `sel` held high it stays set, so the ring runs free for the rest of the hold and no later reference
edge (the one after `restart` falls) can restart it. A `sel` held high can start the ring from a
reference edge only once, at the start of the hold, and then only if it rises with the reference low and
the ring leg low, which needs the reference's phase in the divider (the review's second input).

**Fix.** The divider holds its count, not `sel`: while `restart` is high the count is held at a known
state (A = 111, B in slot Y) and the ring runs free with `sel` low. The count's release at `restart`'s
fall, just after a reference edge, puts the first terminal edge 2.2 to 3.1 ns later, in the reference's
low half; that window opens with the reference leg low, the ring stops at its Nth edge (the
reference leg low, fp high), and the window now closes only after the ring leg has fallen again, so the ring
waits at the multiplexer until the next reference edge starts it. No reference input is needed. The
`restart` bench shows it at every corner, N = 12 and 18.
