# Ring: the operating point fails with the band switches off

**Tried.** Each band load as an NMOS switch (gate t_k) in series with an ideal capacitor to vss, nothing else
on the node between them (Sasra architecture, section Blocks).

**Seen.** With any switch off, ngspice found no operating point: gmin and source stepping failed, "timestep
too small" at the first time point, at every band but band 0. With all switches on, or with the option
rshunt, it converged.

**Cause.** The ASAP7 models have no junction leakage, and a Verilog-A (OSDI) device gets no gmin of its own:
a capacitor node behind an off switch has only the switch's subthreshold channel (about 1e-12 S) as its DC
path, too little for the Newton solve of the whole ring.

**Fix.** A 10 Gohm resistor {R*rscale} from each capacitor node to vss (120 in the ring). It draws under
0.1 nA, its time constant with the load capacitor is microseconds, and the operating point converges at
every band and corner. A bench should not rely on rshunt: the loop deck needs the same operating point.
