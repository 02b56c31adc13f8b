# One-shot reading run stalling with trap

After the pump gained its band-group decode, the oneshot bench's 300 MHz reading run at vhi at tt (band 16 first) stopped with "timestep too small ... trouble with node ref" at 38.47 ns, with trap and a 2 ps step. The stop falls on a detector reset, with up and dn both high and ref_det and fb a few tens of millivolts above the supply. Seeding the reading run from a settling run with the same band pins, so that the decode starts where the run does, changed nothing but the operating point's path (gmin stepping now fails and source stepping finds it). A 1.5 ps step stopped sooner, at 32.4 ns on the band-pin driver. gear at 2 ps ran the whole 74 ns (runs of 2026-12-21 on copies of that deck).

Fix: the reading runs take gear, and the settling run gives the pump the band pins of the run's first reading. The clean-clone CI run of 5e0917b then ran every reading at tt and ss with gear, and 4 of 16 and 1 of 16 read wrong, as with trap before the pump change.
