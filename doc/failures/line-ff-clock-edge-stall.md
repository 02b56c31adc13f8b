# Line bench at ff stops at a reference edge

With the rebuilt bias, `signoff sim signoff/mdll.toml line --corner ff -j 1` of 2026-12-22 stopped in its first run with "Timestep too small; time = 4.034e-09 ... trouble with node en", at the second reference edge after enable. tt and ss ran through.

The named node is not the cause. The bias pin en was first given a local buffer, so that it carries one single-fin gate pair, and a copy of the deck cut to 12 ns then stopped at 6.034 ns, again at node en. With a 1 kOhm resistor from en to vdd it stopped at the same time and node. With en tied to vdd the same run named pre_lo. ngspice names the first node of the deck that fails to converge, and en and pre_lo are the first nodes that no source holds, so every node of the deck diverges at once.

At the last accepted step ref_clk rose from 0.15 to 0.55 V and the bias clock node clkb fell from 0.75 to 0.31 V within one 4 ps step. Every stop came at such an edge, and the earlier stop at 1.03 ns (doc/failures/line-ff-ramp-stall.md) at the end of the supply ramp.

A resistor of 2 kOhm (1.7 kOhm at ff) in front of the bias's 8-fin clock inverter ran the cut deck through 14 ns. With 5 kOhm the same deck stopped at 1.03 ns, at the end of the supply ramp. The mend therefore rests on how the edges fall on the time steps and is not shown to be robust. The bench keeps its 4 ps step limit, since 2 ps at every corner doubles its run time.

| Deck, ff, gear, 4 ps | Result |
|---|---|
| bias as merged | stop at 4.034 ns, node en |
| en buffered in the bias | stop at 6.034 ns, node en |
| en buffered, 1 kOhm from en to vdd | stop at 6.034 ns, node en |
| en buffered, en tied to vdd | stop at 6.034 ns, node pre_lo |
| en buffered, 2 kOhm at the clock input | runs through 14 ns |
| en buffered, 5 kOhm at the clock input | stop at 1.03 ns, node en |

The cut decks are copies of the bench's run.sp at ff (-40 °C, 0.735 V) with one transient of 12 to 14 ns, run on 2026-12-22 with the schematic.

The whole line bench at ff with the 2 kOhm resistor ran through all four of its runs (`signoff sim signoff/mdll.toml line --corner ff -j 1`, run of 2026-12-23, 63 minutes of wall time beside other runs). It meets range_low at 1.40 GHz, range_high at 9.37 GHz, band_overlap at 88.0% and band_span at 1.58, with a largest adjacent step of 6.04%, a least span of 1.494, no order violation and a code-0 move of 0.023%.
