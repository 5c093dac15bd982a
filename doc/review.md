# Review table

Each design-review finding with the run or test that guards it, its current figure and
its status. R1 to R6 are the first review's findings (before any circuit existed); C1 and
C2 are the second review's cases (`doc/design_review.rst`). Figures are schematic, from
the run named in the column; the sign-off run is `make test` (`signoff run
signoff/channel.toml`), whose spec/table.md and values.csv hold every figure by corner.

| id | finding | guarding run or test | current figure (run, kind) | status |
|---|---|---|---|---|
REVIEW_ROWS
