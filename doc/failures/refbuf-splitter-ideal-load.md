# refbuf: an ideal capacitor on the splitter's outputs does not track the ring over the corners

**Tried.** The phase splitter's outputs sa and sb loaded by an ideal 12 fF {C*cscale} each, with 8/4-fin
drivers, to give the replica the ring's third-stage input edge.

**Seen.** refbuf bench: rp's rise over the ring's op's 1.11 at typical, 1.26 at ss, 0.97 at ff; fall 0.97,
1.06, 0.91.

**Cause.** The capacitor spreads with cscale (1.2 at ss, 0.8 at ff) while about three quarters of the
ring's band load is the switches' channel capacitance, which does not (ring block, band loads); the
replica's input edge then moved over the corners more than the ring's third-stage edge.

**Fix.** The load is a copy of a band load, a switch held on and a small capacitor (100 fins, 2 fF), and
the NMOS drivers are 3 fins: rise ratio 1.007 / 1.029 / 0.966 and fall ratio 1.009 / 1.049 / 1.019 at
tt / ss / ff.
