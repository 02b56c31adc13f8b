# Line bench time step

With the bias block in the line bench, a maximum time step of 8 ps or more stopped the transient at tt with "timestep too small" at the first or second reference edge, naming node en, pre_lo or refp, with gear and with trap alike.
The stall follows the reference edges into the refgate inputs (it went away with a static reference) and did not respond to gmin, tolerances, itl4 or an added pin capacitance, so it is a numerical limit of the models at large steps rather than a circuit fault (build/work/line2/stall.sp).
At a 5 ps step the bench completed at tt and ss but stopped at ff in both runs at the first line edge, again on en, which then also enabled the line gate.
With the line gate always on and a 4 ps step, the ff vlo run completed and the ff vhi run still stopped on en at 36 ns, so the fast corner remains unsolved (build/work/line2/final2_ff.log).
