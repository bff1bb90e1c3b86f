# silvern — review table

The project's own table of the plan's review items R1 to R12 (faults found in the plan before
any circuit existed, and the fix that the architecture carries for each). Each row names the
test or run that covers it and the figure that run printed, or says "not yet run" and why.
All figures are schematic (no block is drawn yet) and come from `signoff sim
signoff/silvern.toml BENCH --corner CORNER` or from the CI run of `signoff run`, as named.
Cases from later readings of the plan, and what covers them, are in `doc/design_review.rst`.

| id | failing case (short) | test or run | figure (run, schematic) |
|---|---|---|---|
