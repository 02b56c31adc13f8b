# One-shot reading run on a longer step limit

The reading runs of the short one-shot deck were tried with step limits longer than 2 ps to take CPU out of them (hand runs of 2026-12-24 on copies of the tt deck at 500 MHz and vlo, on the blocks of ba62283, schematic). With an 8 ps limit the reading run stopped at 58 ps with "timestep too small ... trouble with node ref", with gear and with trap, and at 61 ps with a 0.1 ps first step. A 20 ps limit with a 0.1 ps first step ran 14 ns through, but the settling run of the bias stopped on node ref with that limit, at 1.03 ns with trap and at 11.0 ns with gear. An 8 ps limit ran the settling run through in about the CPU of the 2 ps one, because its steps are set by the bias's own switching.

With the 20 ps limit the first reading's phase error moved by 2.0 ps and its line delay by 1.5 ps against the 2 ps limit, which is more than the margin of the nearest codes. With a 4 ps limit and a 0.1 ps first step they moved by 0.14 and 0.37 ps, at half the CPU (107 s against 217 s for 14 ns, both with KLU, which alone took 17% off the sparse solver's time).

## Fix

The reading runs take a 4 ps limit and a 0.1 ps first step with KLU at every corner. The settling runs keep trap and the 2 ps limit (1 ps at ff) and take KLU.
