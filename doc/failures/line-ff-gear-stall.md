# Line scan at ff with gear

The model bench's 300 MHz line scan at ff stopped with "timestep too small ... trouble with node en" 351.7 ns into the run, with gear and a 4 ps step limit, during a falling line edge at vhi. Runs of 2026-12-21 on a copy of that scan deck (signoff corner ff: -40 C, 0.735 V):

- 0.15 fF or 0.5 fF on node en changed nothing, not even the number of time points, so the node in the message is not where the trouble is.
- The gate-current model (igcmod = 0 in a renamed copy of the ff card) switched off in the bias and pump, the detector-side cells, the stage, the taps, the bench's own devices or all of them moved the stop to 360, 405 or 376 ns or, in the reference gate alone, let the run finish. GIDL switched off in the same groups changed no time point. No single device group is the cause.
- gear with trtol = 1 stopped at 345 ns; gear at a 3 ps limit passed 410 ns; trap at 4 ps ran the whole scan.

The line runs of the model and loop benches use trap at ff and keep gear at tt and ss, where their fits were made and gear runs through. A reference driven through two kit inverters in place of the 200 ohm pin resistance stopped 1.7 ns in, with GIDL the trigger there, so the pin stays a resistance.

With the rebuilt bias and the 16-times stage, trap stopped too: the model bench at ff (`make model-params`, run of 2026-12-23) lost its 300 MHz scan at 355 ns and its 10 °C drift run at 21 ns, both on node en. With a charge tolerance of 1e-16 C the next model bench at ff lost the same drift run at 37 ns. Copies of that whole 246 ns deck (runs of 2026-12-23):

| Setting | Result |
|---|---|
| trap, chgtol 1e-16 | stops at 37 ns |
| trap, chgtol 1e-16, abstol 1e-9 | stops at 33 ns |
| trap, chgtol 1e-16, 2 ps step limit | runs on past 135 ns, slowly |
| gear | runs through |
| gear, chgtol 1e-16 | runs on past 223 ns |

The line bench at ff, which uses gear at a 4 ps limit, runs through on the rebuilt blocks too (doc/failures/line-ff-clock-edge-stall.md). The line runs of the model and loop benches now take gear at every corner, with the 1e-16 C charge tolerance at ff.
