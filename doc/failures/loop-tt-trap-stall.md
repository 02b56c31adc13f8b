# Lock run stall at tt after the stage's resizing

With the resized stage and band 11, the tt settling run of the loop bench stopped at 131.1 ns with "Timestep too small ... cause unrecorded", in lock, with trap at a 2 ps step. The step run of the same bench ran its 66 cycles. A copy of the settling deck with a 1.5 ps step stopped sooner, at 20.6 ns on the bench supply branch (runs of 2026-12-21).

Fix: the tt lock runs take gear at the same 2 ps step, as the one-shot reading runs and the model bench's line runs at tt and ss already do (doc/failures/oneshot-trap-stall.md). The trap stall is a known hazard of these decks and can come back with any netlist change, so a stopped run fails the bench rather than being cut short.
