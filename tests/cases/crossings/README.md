# Crossings table: test input

Input of tests/test_crossings_report.py. The outbuf runs and the div run at ff, 0.665 V, 100 C (its bench
stopped) are the crossings run's own (signoff sim, 2026-12-22, commit 8c90ed3), their logs cut to the figures
and the stop; the dac runs are made up: one with its power over the architecture's budget, one whose bench
stopped.
