# Review table

Each finding of the plan's design review (doc/design_review.rst), with the test or run that covers it on
the present circuits, its result and where it lives. Figures name their run: `signoff sim
signoff/nesko.toml BENCH --corner C` on the sources of commit COMMIT_A, repeated by CI's `signoff run`.

| finding | test or run | result | where |
|---|---|---|---|
REVIEW_ROWS

The cases of the second review (R2-1 to R2-3) are resolved in doc/design_review.rst and on
signoff/pending.
