# Edge spacing under mismatch

## Bench

The spacing bench (`benches/mdll.py spacing`, tools/mdllbench/spacing.py) runs the top cell of spice/mdll.sp at tt. Its input buffer, line with its taps, combiner and output buffer are flattened from the committed cells in Python, so each of their 406 devices carries its own threshold offset, the BSIM-CMG instance parameter delvtrand. The offsets are drawn for each of 20 fixed seeds (1 to 20) from a normal distribution whose sigma is 15 mV over the root of the device's fin count. The reference buffer, the replica path, the bias and the pump are the committed cells without offsets. The detector and its retime latch are left out, kit devices of their input fins load ref_det and fb, and the pump is off with its steering inputs tied idle. The reference is 500 MHz at 40% duty through 200 Ω with 40 ps edges, and clk_out drives 100 fF.

vctl is held through 200 Ω, about the on resistance of the pump's 40-fin preset gates (184 to 247 Ω over 0.3 to 0.5 V at tt). The bias block makes vbp and vbn from it, clocked by the reference buffer. The band is the middle band of model/params/tt.txt at 500 MHz, band 11, and the search starts at 0.3928 V, where that table puts the line delay at one period, with the table's slope of −3.23 ps/mV. For the no-mismatch case and for each seed, a secant on vctl runs until the line delay, from a p0 edge to the p9 edge that it makes, is within 0.5 ps of 2 ns, at most five runs. Each run starts from the path state that the run before it left.

The bias settles slowly. After power-up the whole macro's line delay still crept by 0.5 ps a cycle at 45 ns, with a tail of about 10 ns. So the bias alone (reference buffer, bias and pump, with the starve gates of the fifteen stages as idle devices) is first run to a settled state at vctl levels 10 mV apart, for 40 cycles from power-up or 24 from a neighbouring level. Each run of the path starts its bias nodes on the straight line between the two levels around its vctl. At 0.3998 V the bias alone settled vbp at 0.27410 V and the whole macro at 0.27415 V after 57 ns, so the path's switching does not move the bias. The path then settles within a cycle. A seed's first run lasts six reference cycles and each later run four. The figures come from the last whole cycle, and the cycle before it is kept as a check.

The nine intervals are those between the output's own rising edges in one cycle, from the edge that follows the cycle's p0 edge, with the ninth the wrap to the next cycle's first edge. Each edge's error is its distance from an even grid through the cycle's first edge. As output phase, 2π e / (T/9), the errors repeat every reference cycle, and their Fourier coefficient at m f_ref is the sideband at m f_ref from the 4.5 GHz carrier (small-angle phase modulation). ref_spur_dbc is the largest of m = 1 to 4, and the bench prints each. The measurement is tools/mdllmeas/spacing.py with its tests in tests/test_spacing.py.

The runs take gear at a 4 ps step, as the line bench does. Against a 2 ps step, seed 1's first eight intervals moved by at most 0.3 ps and its line delay by 0.9 ps, which the search takes out. The bench runs up to MDLL_SPACING_RUNS ngspice runs at a time (default 4, `make spacing SPACING_RUNS=N`), each on one thread in a folder of its own.

## Results

These figures come from the schematic at tt (`MDLL_SPACING_RUNS=2 signoff sim signoff/mdll.toml spacing --corner tt -j 4 --out build/spacing-tt`, run of 2026-12-22). They are the first recorded attempt at edge_spacing on the present line, whose stage and taps have the first cut's fins.

| Figure | Value | Limit |
|---|---|---|
| worst peak to peak of the nine intervals (spacing_pp_ps), seed 8 | 31.54 ps | at most 15 ps (missed) |
| seed 8's intervals | 207.49, 218.69, 239.02, 223.74, 217.15, 218.86, 225.15, 222.02, 227.89 ps | |
| seed 8's spur (ref_spur_dbc), at 2 f_ref | −20.5 dBc | at most −35 dBc (stretch, missed) |
| seed 8's spur at f_ref, 3 f_ref and 4 f_ref | −26.7, −25.7 and −32.1 dBc | |
| peak to peak over the 20 seeds, least, median and worst | 13.68, 23.51 and 31.54 ps | |
| no mismatch, peak to peak and spur | 5.52 ps and −25.2 dBc | |
| no mismatch, intervals | 221.33, 223.17, 224.80, 224.62, 223.93, 221.89, 220.68, 219.29, 220.29 ps | |
| lock vctl with no mismatch, and over the seeds | 0.4003 V, 0.3913 to 0.4128 V | |
| largest line delay error, and move between the last two cycles | 0.49 ps and 0.19 ps | |
| largest interval move between the last two cycles | 0.31 ps | |

| Seed | pp (ps) | spur (dBc) | Seed | pp (ps) | spur (dBc) |
|---|---|---|---|---|---|
| 1 | 29.91 | −23.3 | 11 | 16.43 | −27.3 |
| 2 | 24.76 | −20.1 | 12 | 30.45 | −22.3 |
| 3 | 16.86 | −25.3 | 13 | 23.15 | −18.4 |
| 4 | 14.20 | −29.1 | 14 | 21.94 | −19.0 |
| 5 | 23.87 | −19.7 | 15 | 21.32 | −19.0 |
| 6 | 21.54 | −14.9 | 16 | 25.09 | −16.2 |
| 7 | 29.80 | −20.5 | 17 | 28.03 | −21.9 |
| 8 | 31.54 | −20.5 | 18 | 23.91 | −18.5 |
| 9 | 13.68 | −26.4 | 19 | 20.65 | −17.7 |
| 10 | 21.38 | −18.3 | 20 | 25.95 | −18.7 |

Only seeds 4 and 9 meet 15 ps. The spur row is missed at every seed and with no mismatch, where the bias ripple (DR-34) alone spreads the intervals by 5.5 ps. The largest spur, −14.9 dBc at seed 6, is not at the widest spread, because the spur follows the pattern of the edge errors and not only their range.

## Stage sigma

The stage delays of each seed, less those of the no-mismatch run and centred on the seed's own mean, give a stage delay sigma of 6.11 ps at a stage delay of 222.2 ps, 2.75% of the stage. The path from a line node to its output edge (tap buffer, pulse gate, merge gates and output buffer) adds 3.17 ps a sigma on each edge. A least-squares fit of the 180 stage delays on the offsets of each stage's own devices gives the shares below. The stage's rising edge is the first inverter's fall and the second inverter's rise, so the nmos of the first inverter and the pmos of the second carry almost all of it.

| Device | Fins | Sensitivity (ps/mV) | Share of the stage variance |
|---|---|---|---|
| first inverter nmos (Nni1) | 2 | −0.289 | 30.7% |
| first nmos starve (Nns1) | 8 | −0.585 | 30.6% |
| second inverter pmos (Npi2) | 3 | −0.336 | 25.9% |
| second pmos starve (Nps2) | 8 | −0.386 | 12.1% |
| first inverter pmos, second inverter nmos | 3, 2 | 0.041, 0.031 | 0.7% |
| other starves, bank switches, side-tap inputs | | under 0.006 | under 0.03% |

A sensitivity is the move of the stage delay for a 1 mV offset of the instance parameter. The four dominant devices give 5.6 ps together. The rest of the 6.11 ps comes from devices outside the stage, such as the previous stage's driver that shapes the input edge, and from the fit's scatter. The row needs about 1.6 ps at 222 ps (DR-35), and the tap path about 1.0 ps (DR-36), so the fins of the four dominant devices and of the tap inputs must grow by roughly (6.1 / 1.6)² ≈ 15 and (3.2 / 1.0)² ≈ 10 times.

## Run time

The run took 2459 s of wall time at two ngspice runs at a time and 4421 s of ngspice CPU: 5 bias levels and 52 path runs, at most three for a seed. The machine was shared, and a path cycle took about 16 s of one thread. At four runs at a time the bench takes about 20 minutes here (CPU over four, plus the first bias levels).
