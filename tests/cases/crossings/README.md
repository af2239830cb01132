# Crossings table: test input

Input of tests/test_crossings_report.py. The outbuf runs are the crossings run's own (signoff sim, 2026-12-22,
commit 8c90ed3), their logs cut to the figures; the dac runs are made up: one with its power over the
architecture's budget, one whose bench stopped.
