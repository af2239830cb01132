# outbuf: first stage's trip point below vdd/2 stretched the duty

**Tried.** Four inverters with equal PMOS and NMOS fins in the first stage (3/3), driven by a ring-like
4 GHz square (exponential edges of about 20 ps, 50.0 % duty at vdd/2).

**Seen.** outbuf bench: duty error 1.13 % at typical, 1.19 % at ff (limit 2), with the output high
longer than the input.

**Cause.** An ASAP7 low-threshold PMOS is weaker than the NMOS of the same fins, so the first stage
switched below vdd/2: on slow edges the rising input crossed it early and the falling input late.

**Fix.** One PMOS fin more in the first stage (4/3), which puts its trip point at vdd/2: duty error
0.04 % (tt), 0.49 % (ss), 0.21 % (ff); the ring's load rises from 0.36 to 0.42 fF.
