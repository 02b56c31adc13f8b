# One-shot reading run at ff stops at time zero

With the ff code table taken from the ff line bench run of 2026-12-23, `make oneshot CORNER=ff` (same day, schematic, on the blocks of 10e6b46) ran its 300 MHz vlo reading, and then its 300 MHz vhi reading stopped before the first time point: "Transient op failed, timestep too small", then "initial timepoint: trouble with node ref". The reading runs start from the bias and pump nodes of the settling run through .ic, with gear, rshunt at 1 GΩ and a 1 ps step at ff. The 500 MHz runs were stopped with it, so ff has no reading.

The cause is not traced. The pfd and retime benches at ff (-40 C) stopped in the same way at a reference edge and ran through with a 1e-16 C charge tolerance, with gear or a shorter step (doc/failures/pfd-ff-convergence.md), and the loop bench's lock runs take that tolerance too. The reading deck does not, so the charge tolerance of the lock runs is the first thing to try, on the vhi run alone, before the four runs of the bench are made again.

## Fix

The reading decks now take the lock runs' charge tolerance, 1e-16 C, at every corner. With it `make oneshot CORNER=ff` (run of 2026-12-24 on the tree of 62569a9, schematic, with the bias's stage-gate copy and the stage's local band bits) ran all four reading runs through, 9418 s of CPU in all on two threads. Two of the sixteen readings differ from the band scan: code 8 at 300 MHz and vlo reads late by 4.06 and 5.63 ps in the two enable orders, where the model bench's band scan of the same blocks (make model-params, 2026-12-24) puts it 0.6 ps early. The code table of that run came from the ff line bench run of 2026-12-23, which put code 8 10 ps early. The codes and their expected signs are those of the present table, so the run stands for it. The first edge through the idle line is 4 to 6 ps slower than the steady one at that code, against the 5 ps of DR-37.
