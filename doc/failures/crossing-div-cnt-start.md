# div bench at two crossings: cnt's first toggles from the bench's preset start

**Tried.** The crossings run (review DR-24): the div bench, N = 16, at ff devices with 0.665 V and 100 C, and at
ss devices with rscale and cscale 0.8 (`make crossings`, signoff sim, 2026-12-22, commit 8c90ed3).

**Seen.** Both runs stopped: "the divider does not count at 2 GHz". At 4.5 and 2.0 GHz fb was right but cnt
made 7 rising edges: cnt rests at 0.16 V at the operating point and rose on the first ring edge, on the second,
on the fourth, then every 4 ring edges. The window and DR-8 figures, printed before the stop, were within their
limits (early 87.6 / 82.3 ps, late 168.5 / 181.5 ps, no runt, extra or missed count); div_fmax was not measured.
The sign-off voids the run, so every div row is not measured at these two crossings. At ss with 0 C and ff with
rscale and cscale 1.2 the bench met every row.

**Cause.** The bench's preset start, as under doubled wire loads (doc/failures, wire-double-div-cnt-start): the
counter's state is set by .ic, the two toggles that make cnt (t1, cnt) start from the operating point. The same
four decks with `.ic v(x1.t1)=0 v(cnt)=0` added (scratch reruns, not committed) gave cnt's rising edges every 4
ring edges from the first at both crossings and both frequencies.

**Fix.** The div bench presets cnt's two toggles at 0 with the counter's state. Rerun (`make crossings`'
runner, signoff sim of a4be9a9, 2026-12-22): both crossings met every div row (div_fmax 16 / 12.61 GHz, early
87.6 / 82.3 ps, late 168.3 / 181.3 ps, no runt, extra or missed count), and so did ss under double wire loads.
