# Review table

Each finding of the plan's design review (R1 to R12), the run that shows it gone or what is still
missing for it, and its status. Runs are on the schematic with estimated wire loads (the core is
not drawn yet). Status: **gone** (a run shows it), **open** (a run shows it still there, or part
of its test is missing), **not built** (the part it concerns does not exist yet).

| finding | run | what the run shows | status |
|---|---|---|---|
REVIEW_ROWS

## Second review of the plan (issue 4)

Cases found by reading the plan and the specification, checked here by simulation.

SECOND_REVIEW
