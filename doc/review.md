# Sasra review table

The plan's design review (Design review of the Sasra plan, DR-1 to DR-10) named ten faults and their fixes.
This table names, for each, the run that shows whether the fix holds in the blocks as built, and its status.
"Not yet run" marks the findings whose run belongs to a later part (the model, the hop bench, the mismatch
runs). Runs are `signoff sim signoff/sasra.toml BENCH --corner NAME` unless said otherwise; the figures are
those that the run printed.

| ID | Fault | Run that shows it | Status |
|---|---|---|---|
REVIEW_ROWS
