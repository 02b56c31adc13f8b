# Edge spacing under mismatch

## Bench

The spacing bench (`benches/mdll.py spacing`, tools/mdllbench/spacing.py) runs the top cell of spice/mdll.sp at tt. Its input buffer, line with its taps, combiner and output buffer are flattened from the committed cells in Python, so each of their devices carries its own threshold offset (766 on the 16-times stage, 406 on the first cut), the BSIM-CMG instance parameter delvtrand. The offsets are drawn for each of 20 fixed seeds (1 to 20) from a normal distribution whose sigma is 15 mV over the root of the device's fin count. Every device of those blocks takes an offset, the transmission gates of the banks, their ties and the local complements of the band bits included. The reference buffer, the replica path, the bias and the pump are the committed cells without offsets, so the rebuilt bias's devices are nominal. The detector and its retime latch are left out, kit devices of their input fins load ref_det and fb, and the pump is off with its steering inputs tied idle. The reference is 500 MHz at 40% duty through 200 Ω with 40 ps edges, and clk_out drives 100 fF.

vctl is held through 200 Ω, about the on resistance of the pump's 40-fin preset gates (184 to 247 Ω over 0.3 to 0.5 V at tt). The bias block makes vbp and vbn from it, clocked by the reference buffer. The band is the middle band of model/params/tt.txt at 500 MHz, band 11, which is also the middle band of the 16-times stage at tt (doc/failures/dstage-band-plan.md). That table was fitted on the former blocks. It puts one period at 0.3928 V, where the 16-times line took 2136 ps, so the search on that line starts at 0.4195 V, where a delay inverse to vctl would give 2 ns, with that law's slope of −4.77 ps/mV (START_VCTL and START_SLOPE in the bench). The first cut's run started at the table's 0.3928 V with its slope of −3.23 ps/mV. For the no-mismatch case and for each seed, a secant on vctl runs until the line delay, from a p0 edge to the p9 edge that it makes, is within 0.5 ps of 2 ns, at most five runs. Each run starts from the path state that the run before it left. A run whose output misses an edge in a cycle, as far from lock it can, steers the search by its line delay alone, and a seed fails if that happens with the line delay within 0.5 ps.

The bias settles slowly. After power-up the whole macro's line delay still crept by 0.5 ps a cycle at 45 ns, with a tail of about 10 ns. So the bias alone (reference buffer, bias and pump, with the starve gates of the fifteen stages as idle devices of 3840 fins on each of vbp and vbn) is first run to a settled state at vctl levels 10 mV apart, for 40 cycles from power-up or 24 from a neighbouring level. Each run of the path starts its bias nodes on the straight line between the two levels around its vctl. At 0.3998 V the bias alone settled vbp at 0.27410 V and the whole macro at 0.27415 V after 57 ns, so the path's switching does not move the bias. The path then settles within a cycle. A seed's first run lasts six reference cycles and each later run four. The figures come from the last whole cycle, and the cycle before it is kept as a check.

The nine intervals are those between the output's own rising edges in one cycle, from the edge that follows the cycle's p0 edge, with the ninth the wrap to the next cycle's first edge. Each edge's error is its distance from an even grid through the cycle's first edge. As output phase, 2π e / (T/9), the errors repeat every reference cycle, and their Fourier coefficient at m f_ref is the sideband at m f_ref from the 4.5 GHz carrier (small-angle phase modulation). ref_spur_dbc is the largest of m = 1 to 4, and the bench prints each. The measurement is tools/mdllmeas/spacing.py with its tests in tests/test_spacing.py.

The runs take gear at a 4 ps step, as the line bench does. Against a 2 ps step, seed 1's first eight intervals moved by at most 0.3 ps and its line delay by 0.9 ps, which the search takes out. The bench runs up to MDLL_SPACING_RUNS ngspice runs at a time (default 4, `make spacing SPACING_RUNS=N`), each on one thread in a folder of its own.

## First attempt, the first cut's fins

These figures come from the schematic at tt (`MDLL_SPACING_RUNS=2 signoff sim signoff/mdll.toml spacing --corner tt -j 4 --out build/spacing-tt`, run of 2026-12-22). They are the first recorded attempt at edge_spacing, on the line whose stage and taps had the first cut's fins.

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

### Stage sigma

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

### Run time

The run took 2459 s of wall time at two ngspice runs at a time and 4421 s of ngspice CPU: 5 bias levels and 52 path runs, at most three for a seed. The machine was shared, and a path cycle took about 16 s of one thread. At four runs at a time the bench takes about 20 minutes here (CPU over four, plus the first bias levels).

## Second attempt, the 16-times stage

These figures come from the schematic at tt (`MDLL_SPACING_RUNS=3 signoff sim benches/spacing.toml spacing --corner tt --out build/spacing-tt`, run of 2026-12-22). The stage has 16 times the first cut's fins with transmission-gate banks, the tap inputs have 16 fins, and the bias is the rebuilt sampled bias. The row is met at every seed.

| Figure | Value | Limit |
|---|---|---|
| worst peak to peak of the nine intervals (spacing_pp_ps), seed 6 | 8.49 ps | at most 15 ps (met) |
| seed 6's intervals | 219.77, 223.38, 220.56, 224.60, 225.50, 219.30, 225.11, 217.01, 224.62 ps | |
| seed 6's spur (ref_spur_dbc), at f_ref | −31.4 dBc | at most −35 dBc (stretch, missed) |
| seed 6's spur at 2 f_ref, 3 f_ref and 4 f_ref | −39.7, −41.8 and −31.6 dBc | |
| peak to peak over the 20 seeds, least, median and worst | 3.18, 6.40 and 8.49 ps | |
| no mismatch, peak to peak and spur | 2.47 ps and −35.3 dBc | |
| no mismatch, intervals | 222.02, 222.37, 222.29, 222.71, 223.29, 222.58, 222.46, 220.82, 221.34 ps | |
| lock vctl with no mismatch, and over the seeds | 0.4417 V, 0.4382 to 0.4469 V | |
| largest line delay error, and move between the last two cycles | 0.17 ps and 0.23 ps | |
| largest interval move between the last two cycles | 0.32 ps | |

| Seed | pp (ps) | spur (dBc) | Seed | pp (ps) | spur (dBc) |
|---|---|---|---|---|---|
| 1 | 5.04 | −32.4 | 11 | 6.48 | −37.1 |
| 2 | 4.92 | −30.2 | 12 | 6.37 | −26.7 |
| 3 | 6.77 | −30.8 | 13 | 7.81 | −25.9 |
| 4 | 7.92 | −27.2 | 14 | 6.48 | −34.3 |
| 5 | 7.65 | −27.8 | 15 | 7.34 | −34.6 |
| 6 | 8.49 | −31.4 | 16 | 6.19 | −30.4 |
| 7 | 3.18 | −39.1 | 17 | 5.06 | −31.7 |
| 8 | 4.91 | −30.5 | 18 | 5.57 | −34.4 |
| 9 | 4.38 | −31.4 | 19 | 6.44 | −31.8 |
| 10 | 6.54 | −32.6 | 20 | 5.49 | −30.6 |

The seeds are drawn again over the new devices, so a seed here is not the same draw as in the first attempt. The spur row is met at seeds 7 and 11 only, and with no mismatch at −35.3 dBc. The 16-times line locks near 0.442 V, 49 mV above the committed table's 0.3928 V, because that table was fitted on the former blocks.

### Stage sigma

The stage delay sigma is 1.54 ps at a stage delay of 222.2 ps, 0.69% of the stage, against the 1.6 ps budget (DR-35). The path from a line node to its output edge adds 0.91 ps a sigma on each edge, against 1.0 ps (DR-36). The one-device-at-a-time study (doc/cases/stage-mismatch.md) estimated 1.43 ps at 222 ps and 0.72 ps for the tap alone.

| Device | Fins | Sensitivity (ps/mV) | Share of the stage variance |
|---|---|---|---|
| first nmos starve (Nns1) | 128 | −0.680 | 39.6% |
| first inverter nmos (Nni1) | 32 | −0.314 | 32.8% |
| second inverter pmos (Npi2) | 48 | −0.296 | 17.1% |
| second pmos starve (Nps2) | 128 | −0.377 | 9.8% |
| first inverter pmos, second inverter nmos | 48, 32 | 0.033, 0.029 | 0.5% |
| bank gates and ties, complements, side taps, other starves | | under 0.011 | 0.1% |

The bank's transmission gates and ties are fitted as one sum, and so are the complements of the band bits.

### Run time

The run took 3236 s of wall time at three ngspice runs at a time and 9452 s of ngspice CPU: 5 bias levels and 84 path runs, four for every seed. A path cycle took about 22 s of one thread on the shared machine. A start at the lock vctl, near 0.442 V, would save about one run a seed.

## Third run, the table's middle band

The second run held band 11 at 0.442 V, while the committed tt table, fitted on the present blocks, puts T in the middle of band 9 at 0.389 V. The bench now takes the table's middle band and starts its search at the table's lock vctl with the table's slope. These figures come from the schematic at tt (`MDLL_SPACING_RUNS=2 signoff sim benches/spacing.toml spacing --corner tt -j 1`, run of 2026-12-24 on the blocks of ebc1d97, with the pump before its resize for mismatch, which stays off in this bench). The row is met at every seed, and the stage sigma is over its budget at this band.

| Figure | Value | Limit |
|---|---|---|
| band, and the table's lock vctl where the search starts | 9, 0.3892 V | |
| worst peak to peak of the nine intervals (spacing_pp_ps), seed 6 | 9.89 ps | at most 15 ps (met) |
| seed 6's intervals | 219.67, 223.24, 220.55, 224.66, 226.23, 219.24, 225.24, 216.33, 224.87 ps | |
| seed 6's spur (ref_spur_dbc), at f_ref | −30.0 dBc | at most −35 dBc (stretch, missed) |
| seed 6's spur at 2 f_ref, 3 f_ref and 4 f_ref | −37.8, −41.9 and −30.9 dBc | |
| peak to peak over the 20 seeds, least, median and worst | 3.26, 6.60 and 9.89 ps | |
| no mismatch, peak to peak and spur | 2.95 ps and −35.3 dBc | |
| no mismatch, intervals | 221.87, 222.56, 222.06, 222.40, 223.59, 222.88, 222.45, 220.64, 221.59 ps | |
| lock vctl with no mismatch, and over the seeds | 0.3869 V, 0.3842 to 0.3912 V | |
| largest line delay error, and move between the last two cycles | 0.32 ps and 0.12 ps | |
| largest interval move between the last two cycles | 0.34 ps | |
| stage delay sigma at 222.2 ps, and path sigma from a line node to its output edge | 1.71 ps and 0.93 ps | 1.6 ps and 1.0 ps (budget) |

| Seed | pp (ps) | spur (dBc) | Seed | pp (ps) | spur (dBc) |
|---|---|---|---|---|---|
| 1 | 5.11 | −32.4 | 11 | 6.72 | −36.0 |
| 2 | 5.40 | −29.2 | 12 | 6.47 | −26.7 |
| 3 | 7.43 | −30.4 | 13 | 9.53 | −24.9 |
| 4 | 8.47 | −25.9 | 14 | 6.76 | −34.9 |
| 5 | 8.05 | −27.5 | 15 | 7.86 | −33.1 |
| 6 | 9.89 | −30.0 | 16 | 6.49 | −30.1 |
| 7 | 3.26 | −39.7 | 17 | 6.15 | −30.6 |
| 8 | 4.52 | −30.6 | 18 | 6.11 | −34.7 |
| 9 | 4.97 | −31.0 | 19 | 7.53 | −31.5 |
| 10 | 7.76 | −31.2 | 20 | 5.82 | −31.0 |

Band 9 holds less bank capacitance than band 11, so T is reached at a lower vctl and a smaller starve current, and the starve devices set more of the stage delay. The first nmos starve's share of the stage variance rises from 39.6% to 49.6% and the stage sigma from 1.54 to 1.71 ps, and the worst seed from 8.49 to 9.89 ps.

| Device | Fins | Sensitivity (ps/mV) | Share of the stage variance |
|---|---|---|---|
| first nmos starve (Nns1) | 128 | −0.840 | 49.6% |
| first inverter nmos (Nni1) | 32 | −0.299 | 24.5% |
| second inverter pmos (Npi2) | 48 | −0.288 | 13.3% |
| second pmos starve (Nps2) | 128 | −0.460 | 12.0% |
| first inverter pmos, second inverter nmos | 48, 32 | 0.037, 0.032 | 0.5% |
| bank gates and ties, complements, side taps, other starves | | under 0.013 | 0.1% |

The run took 1815 s of wall time at two ngspice runs at a time and 3606 s of ngspice CPU: 4 bias levels and 42 path runs, at most two a seed, because the search now starts at the lock vctl.

## Fourth run, the bias's stage-gate copy and local band bits

The bias now drives the stage gates through a matched output copy with 2 pF on vbp and vbn, and each stage takes local copies of the band bits (doc/failures/intervals-gate-kicks.md). These figures come from the schematic at tt (`MDLL_SPACING_RUNS=2 signoff sim benches/spacing.toml spacing --corner tt -j 1`, run of 2026-12-24 on the tree of af1ba8a, band 9 of the table refitted on these cells). The row is met at every seed. The no-mismatch spread fell from 2.95 to 0.92 ps and its spur from −35.3 to −45.7 dBc, while the worst seed moved from 9.89 to 9.98 ps and its spur from −30.0 to −26.4 dBc, so the mismatch of the stage devices now sets the row.

| Figure | Value | Limit |
|---|---|---|
| worst peak to peak of the nine intervals (spacing_pp_ps), seed 10 | 9.98 ps | at most 15 ps |
| seed 10's intervals | 221.89, 218.02, 221.09, 220.96, 228.00, 222.93, 223.36, 221.38, 222.41 ps | |
| seed 10's spur (ref_spur_dbc), at f_ref | −26.4 dBc | at most −35 dBc (stretch, missed) |
| seed 10's spur at 2, 3 and 4 f_ref | −34.1, −54.1 and −36.9 dBc | |
| peak to peak over the 20 seeds, least, median and worst | 3.57, 6.30 and 9.98 ps | |
| no mismatch, peak to peak and spur | 0.92 ps and −45.7 dBc | |
| no mismatch, intervals | 222.08, 222.38, 221.96, 222.11, 222.49, 222.77, 222.42, 221.85, 221.98 ps | |
| lock vctl with no mismatch, and over the seeds | 0.3877 V, 0.3839 to 0.3910 V | |
| largest line delay error, and move between the last two cycles | 0.28 ps and 0.06 ps | |
| largest interval move between the last two cycles | 0.23 ps | |
| stage delay sigma at 222.2 ps, and path sigma from a line node to its output edge | 1.67 ps and 0.82 ps | 1.6 ps and 1.0 ps (budget) |

| Seed | pp (ps) | spur (dBc) | Seed | pp (ps) | spur (dBc) |
|---|---|---|---|---|---|
| 1 | 5.69 | −29.7 | 11 | 6.71 | −34.3 |
| 2 | 4.23 | −30.2 | 12 | 5.00 | −31.0 |
| 3 | 6.89 | −34.9 | 13 | 6.63 | −29.8 |
| 4 | 6.34 | −29.7 | 14 | 8.05 | −30.2 |
| 5 | 8.10 | −30.9 | 15 | 6.59 | −33.0 |
| 6 | 5.96 | −37.1 | 16 | 6.33 | −26.4 |
| 7 | 3.57 | −35.4 | 17 | 4.04 | −33.7 |
| 8 | 4.35 | −36.3 | 18 | 4.26 | −33.5 |
| 9 | 5.16 | −36.0 | 19 | 6.27 | −30.2 |
| 10 | 9.98 | −26.4 | 20 | 8.64 | −28.9 |

| Device | Fins | Sensitivity (ps/mV) | Share of the stage variance |
|---|---|---|---|
| first nmos starve (Nns1) | 128 | −0.857 | 54.0% |
| first inverter nmos (Nni1) | 32 | −0.296 | 19.4% |
| second pmos starve (Nps2) | 128 | −0.484 | 16.3% |
| second inverter pmos (Npi2) | 48 | −0.260 | 9.7% |
| second inverter nmos, first inverter pmos | 32, 48 | 0.041, 0.017 | 0.5% |
| bank gates and ties, bit copies and complements, side taps, other starves | | under 0.006 | 0.04% |

The run took 3083 s of wall time at two ngspice runs at a time, beside other runs, and 4961 s of ngspice CPU: 4 bias levels and 41 path runs, at most two a seed.
