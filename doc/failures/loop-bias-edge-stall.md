# Lock runs stop at the eleventh reference edge with the rebuilt bias

With the sampled bias (DR-34) and the 16-times stage, both lock runs of the loop bench at tt (settling and step) stop with "Timestep too small; time = 2.06e-08 ... trouble with node vbench#branch", on the corner of the eleventh rising reference edge, after the bias has settled and before the logic leaves its bias wait (`signoff sim signoff/mdll.toml loop --corner tt -j 1`, runs of 2026-12-22, schematic).

| Run, tt, 20.4 to 22 ns of the settling deck unless named | Result |
|---|---|
| gear, 2 ps, whole bench | stops at 20.6 ns |
| gear, 2 ps, reltol 5e-4, whole bench | stops at 20.6 ns (the cut deck ran through) |
| gear, 2 ps, with the 2 kOhm clock input resistor of the bias | stops at 20.6 ns |
| gear, 1 ps | stops at 10.6 ns |
| trap, 2 ps | stops at 20.6 ns |
| gear, 2 ps, maxord 2 | stops at 20.6 ns |
| reference edges of 80 ps instead of 40 ps | stops at 20.6 ns |
| rebuilt bias with the former stage, whole bench | stops at 20.6 ns |
| former bias with its output stage scaled by 16, with the 16-times stage, whole bench | stops at 20.6 ns |
| rebuilt bias with the former stage, its output device, diode and nmos copy cut to 16, 8, 8 and 8 fins | stops at 20.6 ns |

The former bias and stage ran the same bench through its 80 cycles (CI run of c06c898). Either change alone brings the stop. Both scale the bias output stage, but the rebuilt bias with its output stage cut back still stops, so the output devices alone are not the cause. The CI run of e0e3a2a on the former blocks passed the same instant. The cause is not traced, and the loop bench has no figure on the new blocks.

Cut decks of the settling run with the rebuilt bias and the former stage, 20.4 to 22 ns at tt, gear at 2 ps, each changing one part of the bias (runs of 2026-12-22):

| Change | Result |
|---|---|
| none | stops at 20.6 ns |
| flying capacitors at 1 fF | stops |
| charge-sharing capacitors of the wake preset at 1 fF | stops |
| integrator capacitor at 1 fF | stops |
| held gate capacitor at 1 fF | stops |
| replica pole capacitor at 1 fF | stops |
| clock input inverter at 1 fin | stops |
| wire capacitors at 1 aF | stops |
| ramp capacitors at 1 fF | runs to 22 ns |
| flying capacitor switches at 2 fins instead of 12 | runs to 22 ns |
| 1 kOhm in series with each dump switch | stops |
| dump switches at 2 fins instead of 8 | stops |
| reset switches at 1 fin instead of 4 | stops |
| flying capacitor switches at 4 or 6 fins | stops |

Only the two changes that remove most of the charge at the phase edges run through, and no moderate change does, so the stop is not yet tied to one device.

## The solver at the breakpoint

A run that wrote every node from 20.55 ns shows a quiet circuit in 2 ps steps up to 20.600 ns, the corner of the reference source where its rising edge starts, and no node outside the rails. Nothing in the macro switches at that instant. The solver fails its first step after the breakpoint at every size down to 2.5e-24 s. With abstol at 100 pA the cut deck went on from a step of 6e-22 s, at which the bench supply's idle current of 66 nA was only known to about 0.1 nA, and then doubled its step back to 2 ps within 2 ps of time. So the stop is the solver's, at a breakpoint, and not an event of the circuit (cut decks of 2026-12-23, same base as above).

Solver settings on the cut deck of the rebuilt bias and the former stage, and on the lock deck of the 16-times stage cut to 21 ns (runs of 2026-12-23):

| Setting | Cut deck | Lock deck |
|---|---|---|
| as before | stops | stops |
| itl4 100 | stops | |
| gmin 1e-10 | stops | |
| vntol 1e-5 | stops | |
| trtol 1 | stops | |
| xtrtol 1 | | stops |
| trap with abstol 1e-10 | | stops |
| no rshunt | runs through | stops |
| abstol 1e-11 | stops | |
| abstol 1e-10 | runs through | stops, also in the whole bench |
| abstol 1e-9 | | runs through |
| chgtol 1e-16 | runs through | runs through |
| bench supply through 10 ohm with 10 pF | stops (named node vsupply#branch) | |
| bench supply through 1 ohm with 10 pF | stops (named node awrite#branch_1_0) | |

The lock runs now take chgtol at 1e-16 C, a hundred times tighter than the default, which shortens the steps where little charge moves. It is the one setting that ran both decks through and tightens the run instead of widening a tolerance. The cause inside the solver is not traced.

With it the whole loop bench at tt ran both lock runs through on the rebuilt bias and the 16-times stage, and the two-run form at ss ran through too (runs of 2026-12-23, doc/cases/rebuilt-blocks.md). The setting costs about 7% of run time on the first 50 ns of the lock deck (863 s against 804 s with abstol at 1 nA, run side by side).
