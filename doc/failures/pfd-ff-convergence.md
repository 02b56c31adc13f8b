# Operating point and time step failures at ff

At ff (-40 C) the pfd and retime benches failed either in the operating point (gmin and source stepping both failed, with singular-matrix warnings on device internal nodes) or later in the transient with "timestep too small, trouble with node ri" during a reset.
The failures moved with the time step and the integration option, and gear did not avoid them.
Both benches now set rshunt=1e9 (a 1 Gohm shunt on every node, far below any switching current) and keep the trapezoidal rule with a 1 ps step limit, and then complete at all three corners.
The retime latches are also given their power-up state with .ic, because a symmetric latch has no preferred state in the operating point.
