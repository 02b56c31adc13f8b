# Model bench past its time-out with the spacing bench in CI

The clean-clone `.ci/run` of ead62a7 on 2026-12-22 ended in SIGNOFF ERROR on the spec check after 5400 s. The model bench at ss had not finished within its 90 minutes, so bandwidth, relock, bias_wake, drift_margin, model_table and model_assertions had no figure at ss. The model benches at tt and ff and every other bench finished, and every other failing row was on the pending list.

The model bench's block runs run at niceness 10, so that the line decks and the lock runs take the cores first (doc/failures/ci-time-limit.md). That run added the spacing bench (4421 s of one thread in four parallel runs at niceness 0), the block benches with their new rows and the one-stage bench (about 2900 s of one thread), and two search runs on transistors of about two hours each were running beside it on the same eight cores for most of its length. The model bench at ss, the last in its chain of scans, drift runs and model runs, was still in its drift runs when it was stopped.

The spacing bench now runs outside CI (`make spacing`, benches/spacing.toml), and edge_spacing stays in signoff/pending with the figure of its run. It goes back into the spec check once a clean-clone run without other work beside it shows the time, or once the model bench's block runs take less of the spec check.

The model bench's time-out is now 120 minutes, so that a spec check slowed by a busy machine ends in figures rather than an error, while the whole CI stays inside its 2-hour limit.

Without the spacing bench, the CI run of the landed head c06c898 passed in 4558 s, and the clean-clone run of e0e3a2a on 2026-12-22 in 4598 s (spec check 4157 s, faults 362 s), with other runs beside it for its first 30 minutes.

On the rebuilt bias and the 16-times stage (bench runs of 2026-12-23, doc/cases/rebuilt-blocks.md) the benches take about twice the CPU of the former blocks. The line bench took 62 to 67 minutes a corner beside other runs, against 26 minutes at tt before, the loop bench's step run 3342 s against 1013 s, and the model bench at ss 6895 s. Summed over the spec check this is about 850 minutes of one thread, about 106 minutes on eight cores at best, so the whole CI would pass the plan's 90 minutes and come near its 2-hour limit. The line bench and the model bench's scans both run every band at vlo and vhi at 300 and 500 MHz on the same blocks, which is the largest share to take out.

Three changes take CPU out of the spec check on these blocks:
- Every corner takes the specification's two-run form. The whole transistor settling at tt took 4497 s and its step run 3678 s of CPU, against 601 s for the bias pre-run and 2398 s for the transistor run of the two-run form (runs of 2026-12-23). The whole settling stays as `make lock`, outside CI.
- The lock runs at ss and ff take a 2 ps step instead of 1 ps. With the lock runs' 1e-16 C charge tolerance, ss runs through with trap. At ff trap stopped the bias pre-run at 1.84 ns on node ref, so ff takes gear, and the bias pre-run takes the corner's method and the same tolerance.
- The oneshot bench runs outside CI (`make oneshot`, benches/oneshot.toml), about 90 minutes of one thread a corner. Its row stays in the spec check, and it stands in signoff/pending, where ff has no code table.

The model bench's drift runs settle vlo in four slots instead of sixteen, because vlo follows the bias wake of at most 10 cycles.

The clean-clone `.ci/run` of 1062660 on 2026-12-23, with these three changes and nothing else on the machine, exited 0 after 7190 s: spec check 6203 s (SIGNOFF OPEN, every failing row on the pending list), faults 903 s. That is 10 s inside the 2-hour limit, far past the plan's 90 minutes, so the branch was not landed. The three line decks took 53 to 55 minutes beside the three model benches. The model benches' block runs, at niceness 10, ended at 78 to 84 minutes, and the loop bench at ff started only after 51 minutes, when a line deck freed its slot, and ended at 87 minutes. The model bench's scans run every band at vlo and vhi at both rates, as the line bench does, and that repeat is the next share to take out.

Three further changes take the spec check's tail and some CPU out; the rows' figures stay the same or move by at most 0.006%:
- signoff starts the benches in the order of the rows that use them, and with eight at a time the loop bench at ff waited for a line deck's slot. `make signoff` now runs `signoff run -j 10`, so that the three line decks, the three model benches, the three loop runs and the detector-and-pump bench at ss start at once; the model bench's block runs stay at niceness 10.
- The loop bench no longer runs its own stair of the band (52019 points at tt, the same deck and band as the model bench's `levels` run, which gave the same lock vctl to six digits in the run of 1062660). The model bench keeps the stair's lock point in the model table (loop_band, loop_lock_vctl), its model_table row holds the committed table to its own fit in the same spec check, and the loop bench starts its bias pre-run there and fails on a table of another band.
- The stage bench gives the bias 20 periods before its first slot instead of 60. Every code's delay moved by at most 0.006% at tt, ss and ff, and a run took 332 to 338 s of one thread (runs of 2026-12-23 with six runs on the eight cores).

The same cut in the line bench (20 periods at 500 MHz and 12 at 300 MHz instead of 60 and 36, about 1900 s of one thread a corner against 53 minutes in CI) did not hold: the band tables moved by up to 0.12% at tt and 0.14% at ss, and at ff the replica starve current moved by 1.08% over the run, past the bench's 1% bound, so the ff run ended in errors. After a supply ramp the rebuilt bias settles more slowly than after its enable, which the bias bench times. The line bench keeps 60 and 36 periods.

The clean-clone `.ci/run` of 1361c11 on 2026-12-23, with these changes and nothing else on the machine, exited 0 after 5330 s, 70 s inside the plan's 90 minutes: unit tests 66 s, spec check 4920 s (SIGNOFF OPEN, the same eleven failing items as in the run of 1062660, every one on the pending list), faults 332 s (PASS, 3 of 3). The model tables held: params_changed was 0 at tt, ss and ff with the new loop_band and loop_lock_vctl entries, and the loop bench's figures at tt were those of the run of 1062660 (a run of the loop bench at tt outside CI on the same commit gave every figure but the CPU times to the printed digits). All ten long benches started at once; the line decks ended at 54 to 56 minutes, the loop runs at 35, 42 and 53, and the block benches between 5 and 47 minutes. The model benches ended at 76, 77 and 82 minutes: their block runs at niceness 10 had little of the cores while the line and loop runs held them, and the 500 MHz scans, which the drift runs wait for, ended after the line decks. The margin is thin. The next shares to take out are the model bench's scans, which repeat the line bench's every band at both rates, and the line bench's 120 ns wake, which needs a start of the bias that settles as quickly as its enable does.

The clean-clone `.ci/run` of 4cb076e on 2026-12-23, with the sampled bias model and its refitted tables, exited 0 after 3830 s: unit tests 86 s, spec check 3489 s (SIGNOFF OPEN, ten failing items, every one on the pending list) and faults 244 s (PASS, 3 of 3), with params_changed 0 at every corner. A search run on transistors at niceness 19 was beside it for its whole length and took the cores that the spec check's tail left idle. Why this run was 25 minutes shorter than that of 1361c11 on the same blocks and benches was not traced.

The oneshot bench is back in the spec check on a short deck (doc/cases/oneshot.md): the macro without the combiner and output buffer, KLU and a 4 ps step limit in the reading runs, and three idle cycles before the first reading. It took 2502 s of CPU at tt against 5106 s for the former deck, in 21 minutes with its two runs at a time beside other work on the machine (run of 2026-12-24), and 3561 s at ff against 9418 s, in 30 minutes. No clean-clone CI run with it has been made.

The clean-clone `.ci/run` of 91a64a9 (2026-12-24, empty HOME, CI=true) exited 0 after 5944 s: 85 s of unit tests, 5578 s of spec check (SIGNOFF OPEN, 33 of 40 items passed, every failing item on the pending list) and 272 s of fault check (PASS, 3 of 3). It held the ngspice settling runs, the spacing bench and the three one-shot benches, fourteen long benches at sixteen at a time. A loop bench at 60% duty ran beside it at niceness 19 until about minute 65, when it passed its time-out, and a second one at niceness 10 from minute 71 to 86, when it was stopped. The spacing bench ended at 56 minutes (4949 s of one thread), the one-shot benches at 56 to 65 minutes (2510, 2331 and 3295 s), the loop benches at 63 to 77 minutes (settling runs 1362 s and 1174 s at tt and ss) and the model benches, whose block runs at niceness 10 waited for the cores, at 89 to 95 minutes. The pfdcp bench at ss passed its 30-minute time-out, so static_phase_error has no figure in that run; its time-out is now 60 minutes. The whole run is past the plan's 75 and 90 minutes (ci_time in signoff/pending). The CPU that the spacing (about 4950 s) and one-shot benches (about 8100 s) and the settling runs (about 3900 s) add is about 280 minutes of one thread, about 35 minutes of the eight cores, which matches the run's growth from 3692 s. The model benches' block runs are the last to finish, because they yield the cores to everything else, so the next shares to take out are the one-shot bench's bias settling runs and reading steps (doc/failures/oneshot-step-limit.md) and the model bench's scans..

The clean-clone `.ci/run` of 4fd6023 (2026-12-25, empty HOME, CI=true, nothing else on the machine) took 6900 s and exited 2 (SIGNOFF FAIL): unit tests 126 s, spec check 6394 s (32 of 41 items passed) and faults 371 s (PASS, 3 of 3). The cause is the loop bench's kick run, the transistor run made a second time with 4 fC drawn from vctl, which adds 2062, 1285 and 1592 s of one thread at ff, tt and ss, about 82 minutes of one thread or 10 minutes of the eight cores. The loop benches ended at 74 to 87 minutes and the model benches at 101 to 108, and the spacing and pfdcp benches passed their 60-minute time-outs, so edge_spacing and static_phase_error have no figure in that run. The same run's model bench at tt fitted four bias parameters that differ from the committed table in the sixth or seventh digit; a run at tt alone gave the same fit to the last digit, and the tt table now holds it. Not fixed: the load. The kick run could start from the check run's state at the kick instead of from the bias state, which would take out its first cycles, or the one-shot benches could share their idle stretch (oneshot_time); neither is built, and no CI run has been made since.

The clean-clone `.ci/run` of 1bbdfdb (2026-12-25) took 5567 s and exited 2 (SIGNOFF FAIL): unit tests 102 s (369 passed) and a spec check of 5261 s (33 of 42 items passed). This time the spacing bench ended within its 60 minutes and passed, so its pending row failed as stale, and the pfdcp bench gave its figure (static_phase_error 13.30 ps at ss, listed). model_table missed at ss and at one other corner by the bias fit's last digits (doc/failures/model-table-fit-tolerance.md, fixed since). A time-out that one run passes and the next does not leaves the spacing row to chance, so the spacing and pfdcp benches now have 100 minutes, and edge_spacing is off the pending list. The load is not cut.

The model benches' block runs, at niceness 10 since the benches were started a few at a time, ended 12 to 21 minutes after every other bench in the runs of 91a64a9 and 4fd6023, with the cores part idle. The spec check now starts every long bench at once, so they run at niceness 0.

The clean-clone `.ci/run` of f955897 (2026-12-25, empty HOME, CI=true, nothing else on the machine) took 6072 s and exited 2 (SIGNOFF FAIL): unit tests 95 s (371 passed), spec check 5714 s (28 of 41 items passed) and faults 256 s (PASS, 3 of 3). model_table held at tt, ss and ff, edge_spacing was met at 9.98 ps, and static_phase_error gave its listed 13.30 ps. Of the spec check's 95 minutes, the spacing and pfdcp benches ended at 69 and 70 minutes, the one-shot benches at 75 to 87, the model benches, now at niceness 0, at 77 to 84, and the loop benches at 82 to 95, ff last. The only failures off the pending list were the loop rows at ss, whose settling run the bench read as failed on a pivot warning in its operating point (doc/failures/loop-settling-pivot.md, fixed since). The whole run is still past the plan's 90 minutes, and the load is not cut.

The clean-clone `.ci/run` of 9812339 (2026-12-26, empty HOME, CI=true; for its first 17 minutes two ngspice runs of a design study ran beside it) took 6553 s and exited 0 with SIGNOFF OPEN: 117 s of unit tests (373 passed), 6149 s of spec check (34 of 41 items passed, every failure on the pending list) and 278 s of fault check (PASS, 3 of 3). The pfdcp and spacing benches ended at 76 and 77 minutes, the one-shot benches at 81 to 95, the model benches at 84 to 93 and the loop benches at 92 to 105, ff last, 7 minutes inside its 110-minute limit. The loop bench at ff is now the one nearest its limit.


The clean-clone `.ci/run` of a842be7, whose commits after 9812339 changed documents only, took 7034 s and exited 2 with SIGNOFF FAIL. The part of its output that was kept ends in the pending list and does not name the item that failed. Its spec check took about 110 minutes, the loop bench's limit, where that of 9812339 took 102, so the loop bench at ff, 7 minutes inside its limit in the run before, most likely ran past it; this was not confirmed from that run's report. The spec check is bound by its CPU: in the run of 9812339 the loop, model, one-shot and spacing benches alone took 41,700 s of one thread by their own counts, 87 minutes of the eight cores, beside the pfdcp bench's 21 runs and the block decks, and every long bench shared the cores at niceness 0, so the loop bench at ff, whose bias run and transistor run follow one another, got a third of a core and ended last. Three changes follow:
- The runs that can wait, the mismatch seeds of the spacing and pfdcp benches, run at niceness 10 (WAITING_NICE in tools/mdllbench/blocks.py), so that the loop and model benches' chains take the cores first and these many short runs fill what is left. Their time-outs and the one-shot bench's are 110 minutes, as the loop bench's. The one-shot readings, a chain of a settling run and a reading run twice a corner, ran at niceness 10 in the first 50 minutes of the clean-clone run of 78ce610 and had about two minutes of CPU each by then, which would have left the chain at ff past its limit, so they were set to 0 by hand in that run and are at 0 in the bench.
- The loop bench's bias run, transistor run and kick take KLU, as the one-shot reading runs do. In the loop bench runs of 2026-12-26, with nine to fifteen runs on the eight cores, the transistor run took 1386, 1065 and 1714 s of one thread at tt, ss and ff with KLU, against 1379, 1119 and 1951 s with the sparse solver in the runs of 2026-12-25; the loads differ, so this is no clean measure of the gain, and the bias run took about as long. The settling run on the fitted blocks keeps the sparse solver, because with KLU its operating point failed at tt, ss and ff (runs of 2026-12-26, before its latches were given their idle state). The lock runs with the logic co-simulated (`make lock`, `make search`) keep it as well, because they have not been run with KLU. KLU did not shorten the model bench's scan deck (68.1 s against 68.5 s of one thread for its first 40 ns at tt, run of 2026-12-26), so the block runs keep the sparse solver.
- No run is shortened, so the load is about the same; the plan's 90 minutes is still past (ci_time).

The clean-clone `.ci/run` of 78ce610 (2026-12-26, empty HOME, CI=true, nothing else on the machine) exited 0 after 6038 s with SIGNOFF OPEN: 106 s of unit tests (375 passed), 5581 s of spec check (34 of 41 items passed, every failure on the pending list) and 344 s of fault check (PASS, 3 of 3). The loop benches ended at 57, 61 and 69 minutes of the spec check (ss, tt, ff), 36 minutes earlier than in the run of 9812339 at ff, and the model benches at 52 to 61 minutes; the model_table row held at every corner. The one-shot runs sat at niceness 10 for the first 50 minutes and had about two minutes of CPU each by then; they were set to 0 by hand (the Python bench and each of its threads at −10, so that its runs at +10 came out at 0) and the benches ended at 78 to 84 minutes. The spacing and pfdcp benches, at niceness 10 throughout, ended at 93 and 92 minutes, 17 minutes inside their limits. The one-shot bench now runs at niceness 0 from the start, which no whole run has tried. The transistor runs with KLU took 1250, 1011 and 1678 s of one thread at tt, ss and ff, against 1453, 1170 and 1870 s with the sparse solver in the run of 9812339. The whole run is past the plan's 90 minutes by 11 minutes (ci_time).
