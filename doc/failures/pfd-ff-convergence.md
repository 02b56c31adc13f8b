# Operating point and time step failures at ff

At ff (-40 C) the pfd and retime benches failed either in the operating point (gmin and source stepping both failed, with singular-matrix warnings on device internal nodes) or later in the transient with "timestep too small, trouble with node ri" during a reset.
The failures moved with the time step and the integration option, and gear did not avoid them.
Both benches now set rshunt=1e9 (a 1 Gohm shunt on every node, far below any switching current) and keep the trapezoidal rule with a 1 ps step limit, and then complete at all three corners.
The retime latches are also given their power-up state with .ic, because a symmetric latch has no preferred state in the operating point.

With the tap buffers' inputs at 16 fins the bench at ff stopped again, at 5.08 ns with "timestep too small, trouble with node ri" (`signoff sim signoff/mdll.toml pfd --corner ff -j 1`, run of 2026-12-23). Copies of its deck ran through with a charge tolerance of 1e-16 C, with abstol at 1 nA, with gear, and with a 0.5 ps step limit, and gave a reset pulse of 33.46, 33.46, 33.60 and 33.40 ps. The bench takes chgtol at 1e-16 C, which tightens the step control, as the loop bench's lock runs do (doc/failures/loop-bias-edge-stall.md).

The retime bench at ff stopped in the same way at 0.23 ns, in three of its skew runs (same run). A 1e-16 C charge tolerance alone left two of them stopping and abstol at 1 nA four, while gear, gear with the tighter charge tolerance, and trap with a 0.5 ps step limit ran every skew through, each with a sign bias of 0.625 ps and a lock window of 20.5 ps. The retime bench takes gear with the tighter charge tolerance.
