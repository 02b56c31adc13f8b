# One-shot reading run at ff stops at time zero

With the ff code table taken from the ff line bench run of 2026-12-23, `make oneshot CORNER=ff` (same day, schematic, on the blocks of 10e6b46) ran its 300 MHz vlo reading, and then its 300 MHz vhi reading stopped before the first time point: "Transient op failed, timestep too small", then "initial timepoint: trouble with node ref". The reading runs start from the bias and pump nodes of the settling run through .ic, with gear, rshunt at 1 GΩ and a 1 ps step at ff. The 500 MHz runs were stopped with it, so ff has no reading.

The cause is not traced. The pfd and retime benches at ff (-40 C) stopped in the same way at a reference edge and ran through with a 1e-16 C charge tolerance, with gear or a shorter step (doc/failures/pfd-ff-convergence.md), and the loop bench's lock runs take that tolerance too. The reading deck does not, so the charge tolerance of the lock runs is the first thing to try, on the vhi run alone, before the four runs of the bench are made again.
