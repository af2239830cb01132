# The run gear at a run of 16 kept itself going

**Tried:** the run gear with run_len 16, alpha_run 16, beta_run 32 (commit ec9c85a).
**Seen:** the model bench at ss_0p665v_100c (run gear-model-ss2): the noise-free preset start never settled
into the tracking limit cycle; from edge 19 the integrator stepped by the run gear's 16 LSB for 10 to 20
edges a run, runs of 35 to 37 decisions, the integrator over 12.78 to 13.50 codes (N = 12; 1,552 edges of
16 LSB after cycle 200). The RTL bench's behavioural loop (one pole of 3 cycles) never armed it.
**Cause:** the DAC's poles (5 and 7.6 MHz at ss) delay the ring by about 10 cycles, so the gear's integrator
runs about 10 x 16 LSB past lock before the first sign change; walking that back at the tracking alpha takes
more than 16 decisions of one sign, which arms the gear again the other way.
**Fix:** run_len 96: longer than the run back after the gear's own overshoot (about 10 + (160 - 18) / 2 = 81
decisions with the unscaled preset gains), still within the hop's 250-cycle run and the 256-cycle loss window.
