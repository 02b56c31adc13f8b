# Settling run stopped on a pivot warning in the operating point

The clean-clone `.ci/run` of f955897 (2026-12-25) gave no loop figures at ss. The loop bench read its settling run as failed on one line: `Warning: spfactor.c, 230, Pivot for step = 1666 not found`. The line comes from the operating point of the settling run on the fitted stages and bias. There ngspice's dynamic gmin stage fails with that warning, the true gmin stage fails with singular-matrix warnings, and source stepping completes. The transient then ran to its end (84717 rows).

The same deck at tt takes the same path through the same stages, only without the pivot line, and passed. Run alone on its operating point (13 s), the ss deck gives the pivot line with the new ss table and with the one before it. The runs of 91a64a9, 4fd6023 and 1bbdfdb on other machines did not. The warning comes and goes with the machine, not with the table.

Cause: the bench already let the singular-matrix warnings of a failed stepping stage through once a stage completed, but its failure pattern ("not found") still caught the pivot warning of the same stage.

Fix: the log's failure lines are read by one function (failure_lines in tools/mdllbench/loop.py). It lets both warnings through before the transient once a gmin or source stepping stage has completed, and after the operating point they still fail. Two unit tests hold both cases. On the CI run's own ss log the function finds no failure line.

With the fix, the loop bench at ss alone (`signoff sim signoff/mdll.toml loop --corner ss -j 1`, run of 2026-12-25 on 516da9b, schematic) meets every row it judges there. It reads model_agreement 7.99%, lock 0.44 ps, 9 edges, duty 52.72%, intervals 0.47 ps and closed_loop_bandwidth 23.56 MHz, and its settling run again has 84717 rows. No whole clean-clone run has been made with the fix.
