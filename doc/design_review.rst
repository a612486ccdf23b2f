Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it at the worst corner, and was changed where a case failed. A second
reading of the plan and the specification added four cases (C1 to C4 below).
This table keeps each failing case, its fix, and the test or run that covers it
now. Rows name a bench of signoff/puma.toml or a make target, and a result of
the run named in the README, or the pending row that keeps the item open.

REVIEW_TABLE
