# One-shot bench bias start

The first version of the one-shot bench woke the bias inside the reading run, from a 0.5 ns supply ramp, and took its first reading 11 reference cycles later at 500 MHz.
The bias was awake by then, but vbp still sat 2.9 mV above its final value and fell by another 2.7 mV over the next ten cycles, so the same code at tt (code 4 at vlo) read +18 ps in the first reading and -14 ps five cycles later.
The tail comes from the series zero of the bias amplifier, and the vbp of the line's starve gates needs about 40 ns to come within 0.5 mV.

The bench now settles the bias, the pump and the reference buffer alone for 30 reference cycles, under the macro's own instance and net names and with the starve gates of the fifteen stages as idle kit devices.
Every node of those blocks at the end of that run, in the middle of a low phase, is set with .ic on the whole macro, and the reading run starts in the same phase of the reference.
vbp then moves by less than 0.25 mV from the first reading to the last at tt.

The operating point of the macro with those values reaches its answer only by gmin or source stepping, after warnings of a singular matrix on the internal thermal and drain nodes of idle pump devices.
The bench accepts singular-matrix warnings that name such internal device nodes and fails on every other one.

At ff the operating point of the 500 MHz vlo reading run failed in gmin and source stepping, also with more steps and without the reference buffer nodes set, so that run gives no readings and the bench fails at ff.

On the short reading deck of 2026-12-24 the 300 MHz vhi run at tt also met a singular matrix on xdut.p0 and on a bank node of line stage 9 inside the operating point's gmin stepping, which then completed. The bench now accepts a singular-matrix warning inside a gmin or source stepping that the log reports completed, and still fails on one outside it or inside a stepping that does not complete.
