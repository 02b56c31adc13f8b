# Static phase error under mismatch

## Bench

The static phase error is untrimmed, so the row binds under mismatch and reads the worst of 20 fixed seeds. The pfdcp bench (`benches/mdll.py pfdcp`, tools/mdllbench/pfdcp.py) is a command bench at ss. It takes the deck benches/pfdcp.sp and flattens in Python the instances whose devices take an offset: both input buffers with their reference gates, the R0 dummy stage, the six tap buffers, the detector and the pump (443 devices). Each device gets the BSIM-CMG instance parameter delvtrand, drawn for each seed (1 to 20) from a normal distribution with a sigma of 15 mV over the root of the device's fin count. The offsets are drawn in Python because signoff's header sets `.option seed=1` for every run. The copy pin's input buffer stands for line stage 9 and its dummy, the two line stages on p0 are the line's own load, and the bias sets only the size of the pump current, so these keep their nominal devices. The run with no offsets is made beside the seeds.

The deck holds vctl at vmid through a source, and a copy pin fed one period and a skew after the reference pin drives the p9 path. Each skew is held for two cycles and the second is read, because a cycle carries about a tenth of the previous cycle's net charge (doc/failures/pfdcp-skew-steps.md). The points are the centre (1 ps), the centre plus 12 ps and the centre less 12 ps. For each point the net pump charge over the period centred on the detector's reference edge is taken from the hold source (positive for up) against the error p9 − p0. The static phase error is the error at which that charge crosses zero, linear between the two points that bracket it, and it is positive when p9 is late. A charge that does not rise with the error, or a crossing outside the points, fails the run. The step of 12 ps covers errors of about −11 to +13 ps. Over that span the charge per picosecond differed by 3% between the two halves in the run with no offsets, which moves a crossing 8 ps from the centre by less than 0.1 ps. The measurement is tools/mdllmeas/pfdcp.py with its tests in tests/test_pfdcp.py.

The bench runs up to MDLL_PFDCP_RUNS ngspice runs at a time (default 4), each on one thread in a folder of its own, and exits non-zero when a run fails or a crossing is not found. Each run takes 15.7 ns of simulated time at a 2 ps step, about 2.4 minutes of one thread at ss, so the 21 runs take about 13 minutes at four at a time. The operating point warns of a singular matrix at the gate-only tap loads of the input buffers and completes by gmin stepping, as in the nominal deck, so the bench's log check passes that warning and fails on every other error line.

## Pump

The replica that the servo compares is now the size of the source and sink it copies, so up and down differ by the offsets of two equal devices on each side rather than of a 4-fin replica against a 24-fin source and a 2-fin replica against a 12-fin sink. The mirrors carry four times their former fins with the ratios kept, and the replica amplifier's pair 16 fins. The source and its replica have 84 fins rather than 96, which holds the pump ratio at tt near its former value, and the sink is two fins narrower than its 48-fin replica to cancel the longer down pulse that the larger drain capacitance leaves (doc/failures/cp-drain-capacitance.md). The preset switches and the loop capacitor are unchanged.

| Device | Before | Now |
|---|---|---|
| input diode and its series switch | 4, 16 | 16, 64 |
| input copies and their switches, each leg | 2, 8 | 8, 32 |
| source mirror diode | 4 | 16 |
| source and its replica | 24, 4 | 84, 84 |
| sink and its replica | 12, 2 | 46, 48 |
| replica switches (pmos, nmos) | 3, 2 | 18, 12 |
| replica amplifier pair, loads, tail | 4, 8, 2 | 16, 32, 8 |
| dummy buffer pair, loads, tail | 8, 8, 4 | 32, 32, 16 |
| output gate pass gates | 24 | 96 |

The deck benches/line.sp and the other block decks that stand in for the pump's input with one diode on ibias (first_edge, line_power, stage, stage_mismatch, bias and gate_phase) now give it 16 fins.

## First attempt

The first 20-seed run was made on the resized pump and the detector before its delay node took a gate capacitor (`MDLL_PFDCP_RUNS=3 signoff sim signoff/mdll.toml pfdcp --corner ss -j 1 --out build/pfdcp_a1`, run of 2026-12-24, schematic). Seeds 1, 6 and 19 stopped in the operating point (timestep too small at the first time point, after gmin and source stepping failed), so the bench exited non-zero. A copy of seed 1's deck passed the operating point with rshunt = 1e8 in place of 1e9, and with the pump's offsets removed, so the deck now takes rshunt = 1e8. The 17 seeds that ran gave the following static phase errors, with the error of the detector's own inputs (fb − ref_det) and of the replica path (r0 − p0) at the crossing.

| Seed | spe (ps) | fb − ref_det (ps) | r0 − p0 (ps) |
|---|---|---|---|
| 2 | −8.16 | −1.20 | −5.02 |
| 3 | −1.55 | −2.77 | +2.62 |
| 4 | −2.42 | +2.62 | −2.74 |
| 5 | +4.37 | +4.56 | −0.32 |
| 7 | +1.83 | +1.95 | −1.78 |
| 8 | +1.28 | −1.71 | +2.32 |
| 9 | +0.83 | +2.22 | −0.69 |
| 10 | −7.26 | −6.28 | −1.33 |
| 11 | +2.10 | +0.41 | +1.52 |
| 12 | +6.23 | −0.91 | +5.25 |
| 13 | −1.16 | +0.49 | −1.28 |
| 14 | −7.30 | −7.66 | −0.86 |
| 15 | +3.98 | +4.04 | −0.65 |
| 16 | −2.62 | +1.44 | −1.76 |
| 17 | −10.64 | −8.91 | −2.49 |
| 18 | −2.06 | +0.58 | −1.55 |
| 20 | −0.21 | −1.30 | −1.93 |
| no offsets | −1.56 | −1.55 | 0.00 |

Seed 17 misses the 10 ps row and the plan's 8 ps budget. The 17 seeds have a mean of −1.34 ps and a sigma of 4.74 ps, and the charge per picosecond of skew spread from 0.076 to 0.112 fC/ps. Over these seeds the detector's input error at the crossing, which is the detector's and the pump's own offset, has a sigma of 3.86 ps, the replica path 2.40 ps, and the rest (the taps on ref_det and fb) 1.51 ps.

## Second attempt, on the detector with designed delay capacitors

The recorded run is on the same pump with the detector whose reset delay node carries a designed capacitor (merged from main before the run), and with rshunt = 1e8 in the deck (`MDLL_PFDCP_RUNS=3 signoff sim signoff/mdll.toml pfdcp --corner ss -j 1 --out build/pfdcp_a2`, run of 2026-12-24, schematic). Every seed ran. The detector's devices changed, so each seed's draw falls on other devices than in the first attempt and the two runs are not seed for seed alike.

| Figure | Value | Limit |
|---|---|---|
| worst of 20 seeds (spe_abs_ps), seed 12 | +8.18 ps | at most 10 ps (met), plan budget 8 ps (missed by 0.18 ps) |
| no offsets (spe_nominal_ps) | +0.18 ps | |
| mean and sigma over the seeds | −0.94 ps and 4.22 ps | |
| charge per ps of skew, no offsets, and over the seeds | 0.099 fC/ps, 0.081 to 0.113 fC/ps | |
| devices with offsets | 444 | |
| wall time, three runs at a time | 18.2 minutes | |

| Seed | spe (ps) | fb − ref_det (ps) | r0 − p0 (ps) | Seed | spe (ps) | fb − ref_det (ps) | r0 − p0 (ps) |
|---|---|---|---|---|---|---|---|
| 1 | +3.20 | −0.36 | +3.51 | 11 | +4.00 | +2.35 | +1.51 |
| 2 | −5.33 | +1.65 | −5.02 | 12 | +8.18 | +1.22 | +5.07 |
| 3 | +3.95 | +2.65 | +2.71 | 13 | −8.02 | −6.47 | −1.21 |
| 4 | −5.62 | −0.61 | −2.74 | 14 | −0.14 | −0.54 | −0.85 |
| 5 | −0.50 | −0.32 | −0.32 | 15 | −0.99 | −1.03 | −0.54 |
| 6 | −1.40 | +2.37 | −3.58 | 16 | −2.51 | +1.46 | −1.69 |
| 7 | −1.87 | −1.75 | −1.76 | 17 | −2.79 | −0.91 | −2.64 |
| 8 | +3.98 | +0.97 | +2.32 | 18 | −7.81 | −5.33 | −1.43 |
| 9 | −3.81 | −2.35 | −0.77 | 19 | −1.12 | −0.85 | −2.18 |
| 10 | −2.20 | −1.24 | −1.32 | 20 | +2.08 | +0.92 | −1.78 |

Over these seeds the detector's input error at the crossing (the detector's and the pump's own offset) has a sigma of 2.37 ps, the replica path (r0 − p0, both input buffers with their reference gates) 2.50 ps, and the taps on ref_det and fb 1.44 ps. The worst seed is set by the replica path (+5.07 ps of its +8.18 ps), and the next two (seeds 13 and 18) by the detector and the pump. The plan's split (pump 2 ps, input paths 1.6 ps, detector 1 ps sigma) is therefore missed on the input paths, whose cells the pump does not contain. The row is met, and the 8 ps budget is missed by 0.18 ps.

## Pump bench on the resized pump

The pump bench ran on the committed cell at each corner (`signoff sim signoff/mdll.toml cp --corner X -j 1`, runs of 2026-12-24, schematic). The first cut gave pump_match 4.85% and a pump ratio of 5.39 at tt, and pump ratios of 4.55 and 5.86 at ss and ff.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| net charge of equal pulses at vlo, vmid, vhi | −3.48, −0.32, +0.81% | +0.09, +0.47, −1.86% | +0.96, −0.60, +1.28% | |
| pump_match (mismatch_pct) | 3.48% | 1.86% | 1.28% | at most 5% at tt |
| pump current at vmid (icp_ua) | 103.4 µA | 103.6 µA | 95.6 µA | |
| pump ratio (pump_ratio) | 5.47 | 5.32 | 5.56 | 2.9 to 8.8 |
| preset error, wake pulse pairs | 3.63 mV, 0 | 11.42 mV, 0 | 0.52 mV, 0 | |

The pump ratio at ss rises by 17% over the first cut's 4.55, where tt moves by 1.5% and ff falls by 5%. The mirrors now run at a quarter of their former current density, and which device moves the ratio at ss was not traced in a run. With the committed loop gains scaled by the ratio, a becomes 0.212 at tt, 0.167 at ss and 0.155 at ff (0.209, 0.143 and 0.163 before), inside the plan's 0.12 to 0.22. The model tables take the pump currents and are refitted after this change, so these gains are estimates from the ratio alone. The preset error at ss is the known 4 ns preset window (doc/failures/crossing-cp-xss_cold.md).

The planted fault tests/faults/pump_mirror_x4.patch makes the input diode 4 fins against the 16 its copies assume. On a patched copy of the tree the pump bench read a pump ratio of 14.66 at tt (277 µA) and 18.30 at ff (315 µA), both above 8.8, so pump_ratio catches it (`signoff sim signoff/mdll.toml cp --corner tt -j 1` and `--corner ff`, runs of 2026-12-24, schematic).

## Pump ratio under mismatch

`benches/mdll.py pump-seeds` (tools/mdllbench/pumpseeds.py, benches/pump_seeds.toml, outside CI) runs the pump bench up to its pump-ratio reading for no offsets and for seeds 1 to 20, with offsets on every device of the pump, on the bias's pump copy and on the ramp device whose current it copies. The bench's copy of the ramp device, which reads I_s, takes the ramp device's offset. The loop gain is scaled from the committed one by the pump ratio (a = 0.209 at tt and 0.143 at ss at ratios of 5.39 and 4.55), and the bandwidth is −ln(1 − a) · 500 MHz / 2π.

The runs were made at tt and ss (`MDLL_PUMP_SEED_RUNS=1 signoff sim benches/pump_seeds.toml pump_seeds --corner tt -j 1` and `MDLL_PUMP_SEED_RUNS=2 ... --corner ss`, runs of 2026-12-24, schematic). Every run finished, but the script's log check then stopped on the operating point's singular-matrix warning at the lumped starve-gate device, which it now passes as the pfdcp bench does. The figures below were read from those runs' logs with the corrected check.

| Figure | tt | ss |
|---|---|---|
| pump ratio, no offsets | 5.47 (a = 0.212, 19.0 MHz) | 5.32 (a = 0.167, 14.6 MHz) |
| highest seed (seed 9) | 7.46 (a = 0.289, 27.2 MHz) | 6.39 (a = 0.201, 17.8 MHz) |
| lowest seed (seed 3) | 3.24 (a = 0.126, 10.7 MHz) | 3.94 (a = 0.124, 10.5 MHz) |
| sigma over the seeds | 19.1% | 11.5% |

The pump ratio spreads about as much as the 18% sigma estimated for the first cut. By fin count the largest term left is the bias's 4-fin pump copy against its 4-fin ramp device (10.6 mV sigma), which is not resized here, and no run separates the terms. The highest seed at tt puts a at 0.289, above the plan's 0.22.

### On the present tables

The script now takes the loop gain of the committed table at the loop band's pump group (fit.table_loop_gain) and scales it by each seed's ratio over the nominal one. Its tt run on the tables refitted with the bias's output pole (`MDLL_PUMP_SEED_RUNS=4 make pump-seeds CORNER=tt`, run of 2026-12-24 on the tree of a14b6f8, schematic, four ngspice runs at a time) read the same ratios as before to the fourth digit: 5.48 with no offsets, 7.46 at seed 9 and 3.24 at seed 3, 19.1% sigma. With a = 0.204 at the loop band, the highest seed gives a = 0.277 and 25.9 MHz, over the 25 MHz row, and the lowest 0.120 and 10.2 MHz. ss was not rerun; its seeds scaled to the present ss table (0.179 at 5.32) give 0.216 and 19.3 MHz at seed 9 and 0.133 and 11.3 MHz at seed 3.

## On the present blocks

The pfdcp bench on the stage with local band bits and the bias with its stage-gate copy (`MDLL_PFDCP_RUNS=7 signoff sim signoff/mdll.toml pfdcp --corner ss -j 1`, run of 2026-12-24 on the tree of 65de047, schematic, 595 s of wall time at seven runs at a time) misses the row.

| Figure | Value | Limit |
|---|---|---|
| worst of 20 seeds (spe_abs_ps), seed 20 | −13.30 ps (detector offset −4.23 ps, replica path −5.65 ps) | at most 10 ps (missed) |
| next worst, seed 10 | +10.08 ps | |
| no offsets (spe_nominal_ps) | +0.22 ps | |
| mean and sigma over the seeds | −0.95 ps and 4.99 ps | |
| charge per ps of skew over the seeds | 0.070 to 0.115 fC/ps | |
| devices with offsets | 494 | |

The deck's mismatched instances hold 494 devices against 444 in the run above, and the bench draws one offset a device in turn from each seed's generator, so every seed is a new draw and seed 12's +8.18 ps became −2.44 ps. The sigma over the seeds, 4.99 ps against 4.22 ps, is within the spread of a sigma estimated from 20 seeds (about 16%). The worst of 20 normal draws lies near 2.2 sigma, so the 10 ps row wants a sigma of about 4.5 ps or less, and the former pass at 8.18 ps was within what the draw can move. The crossings (`make crossings`, runs of 2026-12-24, doc/crossings.md) give 14.85 ps at ss −40 °C, 12.63 ps at ff 125 °C 0.665 V and 11.91 ps at ss with the passives at 0.85, all at seed 20. Half of the worst seed is the input path (reference gates and input buffers), which was not resized; the row stands in signoff/pending.
