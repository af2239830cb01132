# A second d_cosim instance crashes ngspice

**Tried:** the fast bench's divider as a small Verilog model through its own d_cosim instance (Verilator,
then Icarus), beside the loop logic's d_cosim.
**Seen:** ngspice 45 ends with a segmentation fault before the first time step; either instance alone runs.
Two instances of the same library crash too.
**Cause:** ngspice 45's d_cosim does not survive two instances in one simulation (the libraries share the
shim's global names); not mended here.
**Fix:** one d_cosim a simulation: the logic keeps it, and the behavioural divider is built of XSPICE
digital parts (`d_fdiv`, `d_buffer`, `d_and`), with N written in by the bench.
