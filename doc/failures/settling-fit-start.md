# The settling run on the fitted blocks found no operating point

The first decks of the loop bench's settling run on the fitted stage and bias (benches/behav/mdll_fit.sp) stopped before their first time step, with "The operating point could not be simulated successfully" or, started from initial values with the supplies ramped, "Timestep too small; initial timepoint" (hand runs of 2026-12-24 at tt, behavioural and schematic).

| Deck at tt | Result |
|---|---|
| fitted bias and three fitted stages behind a transistor reference gate | runs |
| the same with kit gate-only loads (drain and source on a rail) on a stage input | no operating point |
| one fitted stage with kitbuffer on its output, vbn from a source | no operating point |
| the same with 10 Ω between the stage's inner node and its port | no operating point |
| the same, started from initial values with the supply ramped over 500 ps | stops at the first time point |
| the same with the second half's slew replaced by a linear pull to its rail | runs |
| the same with the inner nodes of the stage given as initial values | runs |

The cause is the slew of the stage's inner nodes. Each half pulls its node toward a rail with a current that saturates a few tens of millivolts from that rail, so at the operating point, where the node capacitors are open, the pull has no slope away from the rail and the Newton steps run off. With a kit gate on the port the solver took those steps. The deck now gives every stage's inner nodes their levels before the first edge (mid at the supply, out at ground, all inputs low) as initial values, and the operating point completes by source stepping.

The first edges of the same run showed a second fault. The bias's trim was armed by a held level that leaked a thousandth through the clock gates as they crossed, and with the set value's gate at 1 S on 1 pF that leak moved the trim by about 3 µA on the first edge, whose ramp is not a whole period. The arm is now taken through a threshold, and the bias holds its settled current from the first edge (within 0.001 µA over 19 ns at 18.9 µA).

The kit gate-only loads on the stage inputs and on the tap outputs were replaced by the capacitance that they present (4.5 fF and 0.22 fF at tt).

At ff the deck with those initial values still found no operating point (loop bench run of 2026-12-24, `signoff sim signoff/mdll.toml loop --corner ff -j 1`): gmin stepping and source stepping both gave up on their default 100 iterations, with the gate-capacitor devices of the detector and retime reported singular on the way. With itl1 and itl6 at 1000, dynamic gmin stepping completes at ff (hand run of the same deck over 3 ns), so the settling deck now sets both.

The same limits at tt left the operating point of the tt deck with the reference at 60% duty unsolved (loop_duty60 bench run of 2026-12-24 on b564250), while that deck with the default limits completes by source stepping (hand run over 3 ns). The limits are therefore set for ff alone, in the loop bench's corner table (op_iterations).

With the integrator's input filter in the bias and its behavioural node in the fitted bias, the 10-fin middle pump group and the tables refitted on them, the ff deck again found no operating point (loop bench run of 2026-12-26): gmin stepping, source stepping and the transient operating point all failed, with the node voltages running off through the detector, retime and pump nodes and then to NaN. More iterations (200 to 5000), finer gmin and source steps, KLU, `optran` and `uic` did not help. Each of the three changes alone, on the former files, failed the same way (hand runs of 2026-12-26 over 2 ns). The cause is the detector's and the retime's latches. Before the first reference edge ref, fb and clr are low, so these latches hold any state they are given, and the deck gave them none. The former ff deck had solved to the metastable point of their loops, every latch node near mid-supply with up and dn both high, which gmin stepping reached on that one combination of files. At tt and ss the detector solved idle, but the retime's output latch sat at 0.34 V on both sides. The deck now gives both cells their idle state as initial values (`idle_latches` in tools/mdllbench/settle.py): up, dn, sign and win low. With them the ff deck, the tt and ss decks and the three single-change ff decks solve by dynamic gmin stepping (hand runs of 2026-12-26 over 2 ns). Given as `.nodeset` in place of initial values, or with only the detector's up and down latches, ff stayed unsolved. The values assume clr low at the operating point, where the logic's bridge held it in every deck run.
