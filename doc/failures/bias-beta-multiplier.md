# Bias: the beta multiplier neither held vdd nor tracked rscale

**Tried.** A PMOS-mirror beta multiplier (1:8 NMOS, resistor in the 8x source), 84 nm devices, start-up by a
resistor and two NMOS.

**Seen.** 19 µA with 7 kΩ, and ±10 % over vdd ±5 %; at 12 kΩ (10 µA) the core ran in moderate inversion:
I·R moved 6.6 % for rscale ±20 % and rose 27 % from 0 to 100 °C, so vctl at code 31 would reach 0.71 V at
100 °C, beyond what the DAC can drive from 0.665 V.

**Cause.** In moderate inversion the Vgs difference is neither ∝ UT (exact 1/R) nor constant; mobility and
UT both raise it with temperature; each mirror pair had one device whose drain followed vdd.

**Fix.** A Vgs/R loop (NN1's Vgs across RA, held by NN1 → NN3 → PMOS diode → mirror): vdd ±5 % moves it
±0.3 %, I·R follows rscale within −3/+4 %, and it falls 10 % from 0 to 100 °C (this kit's lvt models have
no kt1). A PTAT share can be added later to set the slope against the ring's drift.
