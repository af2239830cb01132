# Ramp lock lost after a hop at ss

- **Tried:** the relock's logic (reach count, scaled step table, no hop between a search's start and its table),
  with the model's 0 to 100 °C ramp at ss, N = 18.
- **Seen:** one loss, 264 cycles after the second hop (band 13 to 14 at 83.7 °C): ramp_lock missed, ramp_error
  55,345 ps (CI's run of 2d88202; signoff sim of acff2ba, 2026-12-22, the same to the digit).
- **Cause:** the hop leaves about 1 code of error (-12 to -19 ps a cycle) and the tracking integrator moves 2 LSB a
  cycle, so the decisions stay one-sided for about 250 cycles. A 256-cycle loss window (fewer than 16 of one
  decision) that falls on that run declares a loss. The logic of 8af5abd, run with the same tree, made the same hop
  and errors (largest 39.8 ps) and held lock only because its relock before the ramp ended at another cycle, so its
  loss windows split the run.
- **Fix:** the hop's error and the slow tracking themselves (review DR-15, DR-21, DR-28): the band line switched at
  the DAC's settling midpoint, and the gear on one-sided runs.
- **Since:** the run gear (96 decisions of one sign, then alpha 16 and beta 32 until the first sign change): ramp_lost 0 at ss, N = 12 and 18, the gear engaged 96 cycles after each hop (signoff sim of 35309f9, run gear-model-ss3).
