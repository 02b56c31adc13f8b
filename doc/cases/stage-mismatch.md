# Stage delay sigma by device

The rising stage delay, from P(n-1) to P(n), sets the spacing of the nine output edges.
The deck benches/stage_mismatch.sp runs one stage between two others, as in the line bench, with its taps and the combiner inputs as loads, on the bias at vmid and band 10.
Each inverter device of the middle stage in turn gets a threshold offset of one sigma (delvtrand of 15 mV over the root of its fin count), and the change of the stage delay is taken against the run without offsets, averaged over four edges.
The stage sigma is the root sum of squares of those changes.

The figures come from the schematic at tt (`signoff sim signoff/mdll.toml stage_mismatch --corner tt`, 2026-12-22).
The stage delay without offsets is 210.7 ps.

| Device | Fins | Threshold sigma (mV) | Delay change (ps) |
|---|---|---|---|
| Nps1, first starve pmos | 128 | 1.33 | 0.000 |
| Npi1, first inverter pmos | 48 | 2.17 | 0.059 |
| Nni1, first inverter nmos | 32 | 2.65 | -0.804 |
| Nns1, first starve nmos | 128 | 1.33 | -0.780 |
| Nps2, second starve pmos | 128 | 1.33 | -0.473 |
| Npi2, second inverter pmos | 48 | 2.17 | -0.596 |
| Nni2, second inverter nmos | 32 | 2.65 | 0.072 |
| Nns2, second starve nmos | 128 | 1.33 | 0.001 |
| Stage (root sum of squares) | | | 1.357 |

The rising delay runs through the falling edge of mid and the rising edge of out, so the first inverter's nmos pair and the second inverter's pmos pair carry nearly all of it.
The inverter devices act through their thresholds against the input edge, and the starve devices through the current they set.
The stage sigma is 0.64% of the stage delay, about 1.43 ps at 222 ps, against the budget of 1.6 ps.
The 20-seed review run of the first cut gave 3.6%, which scales to 0.9% at 16 times the fins. The one-at-a-time sum leaves out the bank switches, the neighbouring stages and any cross terms, so the seeded spacing run stays the judge of the row.

The tap devices were run on a copy of the same deck cut to those four devices (tt, 2026-12-22), for the tap path from P2 to its tap output, whose delay is 7.7 ps.

| Device | Fins | Threshold sigma (mV) | Delay change (ps) |
|---|---|---|---|
| Nn1, input nmos | 16 | 3.75 | -0.585 |
| Np1, input pmos | 16 | 3.75 | 0.374 |
| Nn2, output nmos | 2 | 10.6 | 0.025 |
| Np2, output pmos | 2 | 10.6 | -0.184 |
| Tap path (root sum of squares) | | | 0.719 |

The tap path sigma of 0.72 ps is within the budget of 1.0 ps, and the output pmos is the next device to widen if the spacing run needs it.
The bank's transmission gates of band 10 were not run.
