# Model bench past its time-out with the spacing bench in CI

The clean-clone `.ci/run` of ead62a7 on 2026-12-22 ended in SIGNOFF ERROR on the spec check after 5400 s. The model bench at ss had not finished within its 90 minutes, so bandwidth, relock, bias_wake, drift_margin, model_table and model_assertions had no figure at ss. The model benches at tt and ff and every other bench finished, and every other failing row was on the pending list.

The model bench's block runs run at niceness 10, so that the line decks and the lock runs take the cores first (doc/failures/ci-time-limit.md). That run added the spacing bench (4421 s of one thread in four parallel runs at niceness 0), the block benches with their new rows and the one-stage bench (about 2900 s of one thread), and two search runs on transistors of about two hours each were running beside it on the same eight cores for most of its length. The model bench at ss, the last in its chain of scans, drift runs and model runs, was still in its drift runs when it was stopped.

The spacing bench now runs outside CI (`make spacing`, benches/spacing.toml), and edge_spacing stays in signoff/pending with the figure of its run. It goes back into the spec check once a clean-clone run without other work beside it shows the time, or once the model bench's block runs take less of the spec check.

The model bench's time-out is now 120 minutes, so that a spec check slowed by a busy machine ends in figures rather than an error, while the whole CI stays inside its 2-hour limit.

Without the spacing bench, the CI run of the landed head c06c898 passed in 4558 s, and the clean-clone run of e0e3a2a on 2026-12-22 in 4598 s (spec check 4157 s, faults 362 s), with other runs beside it for its first 30 minutes.
