# Line bench at ff stops at the end of the supply ramp

On the 16-times stage with the interim bias output stage, `signoff sim signoff/mdll.toml line --corner ff -j 1` of 2026-12-22 ran its two vlo runs and stopped both vhi runs with "timestep too small ... trouble with node en", at 1.03 ns in the 500 MHz run and 1.70 ns in the 300 MHz run, so no row was measured.
The supply ramp ends at 1 ns, and the vhi runs differ from the vlo runs only in the preset gates that tie vctl to vhi.

The 500 MHz vhi run alone, cut to 6 ns on a copy of the bench's deck, stopped at 1.03 ns with gear at the bench's 4 ps step limit and with trap at 4 ps, and ran through with gear at 2 ps.
The former stage ran this bench at ff with gear and 4 ps.
The cause was not traced, and the bench was not changed, because a 2 ps limit at every corner doubles its run time. The ff band figures of the 16-times stage are therefore missing.

With the rebuilt bias the stop moved to a reference edge, and the node named in the message turned out to be only the first free node of the deck (doc/failures/line-ff-clock-edge-stall.md).
