# Divider: select window closing too late at the slow corner

**Tried.** The first window closed on the terminal flag `p` falling: `p` is a TSPC flop on the counter
clock, so the window closed after the ring-leg copy, the three-inverter clock driver, the flop's
clock-to-output, two gates and the multiplexer's select buffer, about 75 ps after the Nth ring edge at
typical (measured at the sel port).

**Seen.** `div` bench at N = 16 (4 GHz): at the multiplexer's legs the window was shut 90 ps after the
Nth edge at tt, 74 ps at ff 0 C but 119 ps at ss 100 C, after the ring leg's next falling edge
(125 ps at 4 GHz, 111 ps at 4.5 GHz). In the DR-8 case at ss (reference 1 % early) the multiplexer
output made two runts and missed one realignment. A second try, a dynamic latch on the clock with a
weak keeper, spread still more (1.7:1 from ff to ss): the keeper fought the latch's stacked PMOS at
0.665 V.

**Cause.** The window must close between 56 ps after the Nth edge (the reference up to 1.4 % of N
periods late) and the next falling edge (111 ps at 4.5 GHz): a ratio of 2 at most, less the margins of
the edges themselves. The ports give the divider only the ring's two phases, so the closing delay is a
fixed chain of gates, and on this kit gates spread about 1.6:1 between ss 100 C and ff 0 C; the TSPC
flop (stacked clocked devices, keeper) spread 1.7:1 and added 25 ps at typical.

**Fix.** The closing path no longer goes through the counter: `ws` = (twin rail low) and (window open)
is one static NOR that rises with the Nth ring edge, then seven plain inverters and the window gates;
`p` keeps the window from opening again when `ws` falls. The multiplexer's select drivers went from 2
to 4 fins. At the legs the window now closes 60 / 73 / 96 ps (ff / tt / ss, `div` bench) after the Nth
edge. That alone still failed the early-reference case at ss, N = 18 (note rmux-early-reference): the
multiplexer now hands back to the ring by itself once both edges have passed, and this closing is the
backstop for a late or missing reference. A delay that tracks the period would need a ring phase in
quadrature, a port the architecture does not have.
