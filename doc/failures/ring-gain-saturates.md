# Ring: the fine gain falls fourfold across the codes

**Tried.** Light starving as first read: a foot (fixed share 30 fins on vfix, control share 20 fins on
vctl) wider than the inverter's pull-down, vctl 0.32 to 0.58 V (codes 2 to 29).

**Seen.** The fine span was 14 % at band 8, but the gain fell from 0.83 % a code near code 2 to 0.21 % near
code 29 (4:1). Widening the control share raised the span and kept the 4:1.

**Cause.** Once the foot's conductance passes the pull-down's, the foot no longer limits the falling edge:
more vctl current buys little delay. The rising edges and the mux's delay are not controlled at all, so
the controlled share of the period shrinks as vctl rises.

**Fix.** A foot about as wide as the pull-down and mostly fixed (20 fins on vfix, 8 on vctl, both 42 nm, for
a 28-fin pull-down): it limits the current over the whole vctl range, and the gain per code stays within
about 1.5:1 across the held codes, with a span of about 17 to 22 % at typical (wider than the 13 %, so that
the hot and slow corners keep their overlap).
