# DAC (lean): the cells' gate line held x off after a step

**Tried.** The lean unit cell (one PMOS source, one NMOS switch, no cascode, no dump switch) with the cascoded
version's reference (10 uA into a 4-unit PMOS diode, 200 fF on the gate line) and the 31-unit offset source on
the same gate line.

**Seen.** After a 1-code step (15 to 16) with `fast`, x stood 0.2 code high when the one-shot ended and crept
back over several nanoseconds; vctl was left 0.19 code off, to settle through the poles.

**Cause.** A cell's drain swings about 0.5 V when its switch turns on (an off cell's drain floats to vdd), and
the source's Cgd takes 0.2 mV off the gate line vbp. Every source on vbp, the 31 offset units included (47
units at code 16), then runs ~0.6 % high until the 4-unit reference diode (about 1 ns with 200 fF) restores vbp.

**Fix.** The reference at 40 uA into a 16-unit diode (4x the gm: vbp is back within about 1 ns), and the
offset source's gate taken from vbp through 20 k and 1 pF to vdd, so that the kick reaches only the switched
cells. A first try with 100 k and 200 fF let x's own 0.1 V swing (through the offset's 236 fins of Cgd) move
the offset's gate: a 0 to 31 hop left x 0.55 code low, decaying over 20 ns; 1 pF makes that 0.1 code.
