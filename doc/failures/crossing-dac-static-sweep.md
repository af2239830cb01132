# dac bench at ss with rscale and cscale 0.8: the static sweep at 0 C stalls

**Tried.** The crossings run (review DR-24): the dac bench at ss devices, 0.665 V, 100 C, rscale and cscale 0.8
(`make crossings`, signoff sim, 2026-12-22, commit 7a70bd2).

**Seen.** The bench stopped in its last deck, dac_temp (the model fit's static law at 0 and 100 C, a DC sweep of
codes 0 to 31 in steps of one code): at 0 C "Timestep too small; vcode = 24: trouble with node xb.c" (gmin and
source stepping failed, then the transient operating point). The figures printed before the stop were within the
architecture's budgets: step 8.70 mV, worst DNL 0.048 code, monotonic, poles 9.53 and 18.41 MHz, DAC 0.252 mW,
bias 0.047 mW, vfix 0.509 V. dac_fall16_mv and the hop-step figures were not measured.

**Cause.** The sweep's continuation, not the circuit (so far as scratch runs show): the same deck at 0 C
(scratch reruns, not committed) solved code 24 alone by .op (vctl 0.547 V, the bias cell's c 0.194 V, as at
every other code) and swept codes 20 to 31 in quarter-code steps without a stall; swept down from 31 in steps of
one code it stalled at code 25. The bias cell's c, the mirror's gate, held 0.1943 V at every solved code.

**Fix.** The static sweep (model/fit.py) runs in quarter codes and is read at the whole codes. Rerun
(`make crossings`' runner, signoff sim of 696ce16, 2026-12-22): the dac bench at ss with passives 0.8 ran through
and met every figure it prints against the architecture's budgets (dac_fall16_mv 27.49, one-shot 0.97 ns).
