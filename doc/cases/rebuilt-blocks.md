# Block and loop benches on the rebuilt bias and the 16-times stage

Each bench was run at the corners where a row takes its figures, with `signoff sim signoff/mdll.toml BENCH --corner X -j 1` on the tree of branch integ (runs of 2026-12-23, schematic). Up to fourteen runs shared the eight cores, so no CPU time here is a bench time. The row verdicts are those that signoff sim printed.

| Bench | Row | tt | ss | ff |
|---|---|---|---|---|
| bias | bias_spread_500 | 0.61% | 0.32% | 1.09% (missed) |
| bias | bias_spread_300 | 0.70% | 0.48% | 1.01% (missed) |
| bias | bias_wake_block | 7 cycles | 10 cycles | 9 cycles |
| line | range_low | 1.41 GHz | 1.29 GHz | 1.40 GHz |
| line | range_high | 7.68 GHz | 5.49 GHz | 9.37 GHz |
| line | band_overlap | 83.2% | 70.6% | 88.0% |
| line | band_span | 1.48 | 1.33 | 1.58 |
| stage | band_order | 0 codes | 0 codes | 0 codes |
| cp | pump_match | 4.85% | 2.81% | 1.81% |
| cp | pump_ratio | 5.39 | 4.55 | 5.86 |
| pfd | reset_pulse | 42.5 ps | 56.0 ps | 33.5 ps |
| retime | sign_bias | 1.13 ps | 1.88 ps | 0.63 ps |
| retime | lock_window | 25.5 ps | 32.5 ps | 20.5 ps |
| combiner | pulse_paths | 0.001 ps | 0.001 ps | |
| combiner | pulse_survival | 9 edges | 9 edges | |
| gate_phase | gate_match | 0 ps | | |
| pfdcp | static_phase_error | | 1.06 ps | |

The line bench also gives a largest adjacent step of 5.84%, 5.72% and 6.04%, a least span of 1.339, 1.193 and 1.494, a code-0 move with history of 0.011%, 0.005% and 0.023% and no order violation at tt, ss and ff. The least span at ss is below the plan's 1.222 (band_plan in signoff/pending). The pump bench's preset error is 3.6, 11.4 and 0.5 mV, and ss misses its own 5 mV bound as before (doc/failures/crossing-cp-xss_cold.md).

The pfd and retime benches at ff stopped on their time step at a reference edge, with the tap buffers' inputs at 16 fins, and were run again with their new solver settings (doc/failures/pfd-ff-convergence.md). The figures above are from those second runs.

## Loop

The loop bench at ss (two-run form, on the lock runs' 1e-16 C charge tolerance) meets every row: lock error 0.47 ps, first error 143.6 ps, nine edges a cycle, power 2.42 mW, duty cycle 52.7% and the model's period step within 8.2% of the transistors'. Its nine intervals spread by 1.15 ps (222.16, 222.35, 221.77, 222.16, 222.57, 222.58, 222.34, 221.46 and 222.62 ps), against 3.66 ps on the former bias and the 1 ps row (intervals). The bias pre-run took 1111 s.

The first loop bench runs at tt and ff passed the bench's 90-minute time-out with the other runs beside them. A second run at tt, with fewer runs beside it, ended inside it: bias pre-run 581 s, settling run 4497 s and step run 3678 s of CPU, against 1224 and 1013 s for the lock runs on the former blocks. Both lock runs went through the breakpoint at 20.6 ns where they had stopped before (doc/failures/loop-bias-edge-stall.md). With band 11 held, the settling run searched for 22 cycles, acquired for 45 (36 on the former blocks) and was locked for 13, so its last 20 cycles still hold the end of the acquisition.

| Figure at tt, band 11 | Value | Limit |
|---|---|---|
| first error, largest error over the last 20 cycles | 595 ps, 16.5 ps (missed) | at least 100 ps, at most 10 ps |
| output rising edges in each of the last 20 cycles | 9 | exactly 9 |
| power | 3.34 mW | at most 20 mW |
| duty cycle | 53.05% | 47 to 53% (stretch, missed) |
| nine intervals | 222.53, 222.78, 221.85, 222.48, 223.08, 223.46, 222.91, 221.64, 219.24 ps | |
| their peak to peak | 4.22 ps (missed) | at most 1 ps |
| model against transistors, settling and period step | 9.5%, 68.7% (missed) | at most 20% |
| step run: lock error, first error after the step, final error | 22.8 ps, -26.7 ps, -15.3 ps | |

The step run ends about 15 ps from lock, where the model locks, which sets the 68.7%. The loop gain a at tt is 0.109 on the rebuilt blocks, below the plan's 0.12, and the held band 11 lies two bands above the new middle band 9, so the slow acquisition and the late lock come first to the pump ratio of group 2 and to the held band.

## Middle bands and the two-run form at every corner

The tt runs above held band 11 in pump group 2, where the loop gain was 0.109. The 4-fin pump group now reaches up to band 11, and the loop bench holds the middle band at every corner (doc/failures/cp-group-middle-band.md). A whole settling on transistors takes over an hour of one thread at every corner on these blocks, so the spec check takes the two-run form at tt as well, as it did at ss and ff. The whole settling at tt stays as `make lock`, outside CI. Its run on this tree was started and then stopped, to give the cores to the model benches, so it has no figure.

The pump bench on the new decode gives the same figures as before at every corner: pump_match 4.85%, 2.81% and 1.81%, and pump_ratio 5.39, 4.55 and 5.86 at tt, ss and ff (`signoff sim signoff/mdll.toml cp --corner X -j 1`, runs of 2026-12-23). The logic bench meets its three rows with 467 checks and no failure (`signoff sim signoff/mdll.toml logic -j 1`, same day).

The loop bench at tt in the two-run form (`signoff sim signoff/mdll.toml loop --corner tt -j 1`, run of 2026-12-23, committed tt table of that morning) holds band 9. Its transistor run starts at 0.389 V, 3.0 ps from lock, and is within 0.35 ps before the step. No correction of the 9 judged goes against the error.

| Figure at tt, band 9, two-run form | Value | Limit |
|---|---|---|
| model settling: first error, largest error over the last 20 cycles | 365 ps, 0.16 ps | at least 100 ps, at most 10 ps |
| output rising edges in each reference cycle, before and after the step | 9 | exactly 9 |
| power | 3.03 mW | at most 20 mW |
| duty cycle | 52.73% | 47 to 53% (stretch) |
| nine intervals | 222.21, 222.50, 221.36, 222.04, 222.84, 223.32, 222.62, 220.98, 222.13 ps | |
| their peak to peak | 2.34 ps (missed) | at most 1 ps |
| first error after the step from 500 to 495 MHz, less the pre-step mean | -20.5 ps | |
| model against transistors, period step | 39.0% (missed) | at most 20% |
| CPU time of the bias pre-run and the transistor run | 601 s, 2398 s | |

After the step the transistors correct 3.6 ps in the first cycle, 8.3 ps in the second and 7.0 ps in the third, then overshoot to a phase error of 2.3 ps. The model corrects 11.3 ps in the first cycle. Its bias is the two-pole step fit, whose fast pole at tt (0.67 ns, weight 1.17) answers within the cycle. The sampled bias on transistors updates the held gate once a period, so the transistor loop takes the step a cycle later. The 39% is that first-cycle difference (7.9 ps of the 20.2 ps step). The model's bias as a once-a-period update, fitted from the bias bench, is the open bias_model item.

### Final form at every corner

The spec check's loop bench then took a 2 ps step at every corner, gear at tt and ff, and the bias pre-run the corner's method and the lock runs' charge tolerance (doc/failures/loop-timestep.md). The runs below are `signoff sim signoff/mdll.toml loop --corner X -j 1` on that tree (2026-12-23, committed model tables of that morning), and they stand in doc/datasheet.md. The ff runs at 1 ps passed the bench's 90-minute time-out beside the model benches, and a first ff run at 2 ps with trap stopped in its bias pre-run at 1.84 ns on node ref. The ss runs at 2 ps with and without the tolerance in the bias pre-run gave the same figures.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band held (the middle band) | 9 | 2 | 13 |  |
| model settling: first error, largest error over the last 20 cycles | 365 ps, 0.16 ps | 167 ps, 0.22 ps | 537 ps, 0.43 ps | at least 100 ps, at most 10 ps |
| transistor run: start vctl | 0.389 V | 0.335 V | 0.423 V |  |
| first phase error, and the last before the step | -3.0 ps, -0.35 ps | -7.3 ps, -0.60 ps | -0.04 ps, -0.31 ps |  |
| largest error over the 10 cycles before the step | 1.11 ps | 3.03 ps | 0.90 ps |  |
| drift over the 8 cycles before the step | 0.09 ps a cycle | 0.20 ps a cycle | 0.08 ps a cycle |  |
| first error after the step, less the pre-step mean | -20.5 ps | -19.9 ps | -20.3 ps |  |
| model against transistors, period step | 39.0% (missed) | 11.4% | 54.8% (missed) | at most 20% |
| corrections against the error (outside 2 ps) | 0 of 9 | 0 of 18 | 0 of 12 | none |
| output rising edges in each reference cycle, before and after the step | 9 | 9 | 9 | exactly 9 |
| supply power at 4.5 GHz into 100 fF | 3.03 mW | 2.42 mW | 3.62 mW | at most 20 mW |
| output duty cycle | 52.73% | 52.71% | 53.07% (missed) | 47 to 53% (stretch) |
| nine output intervals, peak to peak, no mismatch | 2.32 ps (missed) | 1.17 ps (missed) | 4.48 ps (missed) | at most 1 ps |
| CPU time of the bias pre-run and the transistor run | 464 s, 1536 s | 475 s, 1208 s | 473 s, 2012 s |  |

| Corner | Nine output intervals in lock |
|---|---|
| tt | 222.21, 222.50, 221.36, 222.04, 222.84, 223.30, 222.63, 220.98, 222.13 ps |
| ss | 222.15, 222.36, 221.76, 222.17, 222.56, 222.58, 222.34, 221.46, 222.62 ps |
| ff | 222.08, 222.67, 220.73, 222.08, 223.46, 224.41, 223.02, 219.93, 221.55 ps |

### Model tables on the new pump groups

The model bench refitted every table on the new pump groups (`signoff sim signoff/mdll.toml model --corner X -j 1`, runs of 2026-12-23), and the committed tables of tt, ss and ff are these fits. Against the tables before, 5 parameters moved at tt (the stair of band 11, no longer held, and the gate and tap delays), 17 at ss and 72 at ff. The drift runs of these runs settled vlo in 16 slots.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| middle band at 500 MHz (c_lo, c_hi), pump group | 9 (5, 12), 1 | 2 (1, 3), 0 | 13 (7, 18), 2 |  |
| lock vctl | 0.389 V | 0.335 V | 0.423 V |  |
| line slope at the lock point | 3.01 ps/mV | 2.13 ps/mV | 3.78 ps/mV |  |
| pump current at the lock point | 100 µA | 112 µA | 52 µA |  |
| loop gain a, with the input buffer term | 0.209 | 0.143 | 0.163 | 0.12 to 0.22 budget |
| loop bandwidth | 18.7 MHz | 12.3 MHz | 14.2 MHz | 8 to 25 MHz |
| relock from standby, wake count 12 | 48 cycles | 54 cycles (missed) | 43 cycles | at most 50 |
| bias wake in the model | 5 cycles | 9 cycles | 3 cycles | at most 10 |
| bias step fit: poles, weight of the first, rms | 0.67 and 10.81 ns, 1.17, 0.106 | 2.83 and 2.86 ns, 0.08, 0.022 | 0.56 and 8.08 ns, 1.41, 0.182 |  |
| model assertion failures | 0 | 0 | 0 | none |

With the new grouping the model relocks in 48 cycles at tt. At ss it still takes 54: its pump starts 39 cycles after the wake, after the controller's confirmation at vlo and vhi, and acquires in 15. Model runs with 7/6 and 8/6 of the group-0 pump ratio at ss gave 52 and 50 cycles.

### One-shot readings at ss

On the new pump groups the oneshot bench at ss (`signoff sim benches/oneshot.toml oneshot --corner ss -j 1`, run of 2026-12-23) reads 14 of 16 signs as the line bench does. Code 4 at vhi and 500 MHz, 2003 ps in the line bench, reads 1994.2 ps and early in both enable orders, so the first edge through the idle line is 9 ps faster than the steady one there (DR-37). Its four runs took 5021 s of CPU. A first run of the same day passed the bench's former 50-minute time-out with nine other runs beside it, after its 300 MHz half, whose eight readings were right.

## Faults on the rebuilt blocks

The two analog faults were applied to copies of the tree (`patch -p1`) and their benches run at tt and ff. The pump mirror fault puts pump_ratio at 10.57 at tt and 15.70 at ff, outside 2.9 to 8.8. The band-bit fault makes band_order count 15 codes at tt and ff. Both are caught.

## Model

The model bench refits every parameter from block runs on the rebuilt blocks (`signoff sim signoff/mdll.toml model --corner X -j 1`, runs of 2026-12-23; the ss run is the ss part of `make model-params`). The committed tables of tt, ss and ff are these fits.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| middle band (c_lo, c_hi), pump group | 9 (5, 12), 2 | 2 (1, 3), 0 | 13 (7, 18), 2 | |
| lock vctl | 0.389 V | 0.335 V | 0.423 V | |
| loop gain a | 0.109 | 0.143 | 0.163 | 0.12 to 0.22 budget |
| loop bandwidth | 9.17 MHz | 12.3 MHz | 14.2 MHz | 8 to 25 MHz |
| relock from standby | 56 cycles (missed) | 54 cycles (missed) | 43 cycles | at most 50 |
| bias wake in the model | 5 cycles | 9 cycles | 3 cycles | at most 10 |
| drift margin at 50 °C either way | 9.53% | 6.64% | 13.8% | at least 1% |
| bias step fit, poles and rms | 0.67 and 10.8 ns, 0.106 | 2.84 and 2.86 ns, 0.022 | 0.57 and 8.1 ns, 0.182 | |
| model assertion failures | 0 | 0 | 0 | none |

The loop gain at tt falls below the plan's 0.12. The fitted sampling capacitor over the loop capacitor is 0.061 there (94.4 fF over 1541 fF), and the middle band 9 is in pump group 2. The model bench at ff first stopped on the time step of its 300 MHz scan and of a drift run with trap. The ff figures come from its run with gear and the 1e-16 C charge tolerance (doc/failures/line-ff-gear-stall.md).

## One-shot readings

With the code table taken from the line bench runs above, the oneshot bench at tt reads all 16 signs as the line bench does (`signoff sim signoff/mdll.toml oneshot --corner tt -j 1`, run of 2026-12-23), where the interim bias and the former banks read 8 of 16 late. The ss run on the same table was not finished this day, and ff still has no table.

## Sampled bias in the model

The model's bias was a two-pole fit of the stage current after a control step, whose fast pole answered a period step within the cycle. It now follows the circuit: a replica part, ρ·C_s·vctl/2000 ps through one pole, and a trim whose set value steps at every reference edge by a share g of the period's shortfall against C_s·f_ref·vctl, through a pole of its own (model/README.md). The model bench fits both parts to its bias block run, a 20 mV control step up and back at 500 MHz, and `make model-params` (2026-12-23) gave these fits, which are the committed tables.

| Figure | tt | ss | ff |
|---|---|---|---|
| replica ratio ρ, replica pole | 1.235, 1637 ps | 0.529, 1924 ps | 1.818, 1306 ps |
| trim gain a period, trim pole | 0.449, 320 ps | 0.322, 57 ps | 0.641, 925 ps |
| rms of the step fit, as a share of the step (two-pole fit before) | 0.0094 (0.106) | 0.0074 (0.022) | 0.015 (0.182) |
| model against transistors, period step (two-pole fit before) | 11.7% (39.0%) | 10.2% (11.4%) | 9.2% (54.8%) |
| relock from standby (two-pole fit before) | 46 (48) cycles | 55 (54) cycles | 44 (43) cycles |

The period-step figures are the loop bench's model runs on these tables against the transistor runs of `signoff sim signoff/mdll.toml loop --corner X -j 1` of the same day, on the same blocks. At tt the transistors correct 3.64, 8.31 and 7.04 ps in the first three cycles after the step, and the model 5.72, 7.95 and 5.43 ps, where the two-pole fit corrected 11.3 ps in the first. The fit's trim delay came out at zero at every corner, and the trim pole carries the lag. The model's own settling from the vlo preset over 80 cycles at ff does not stay within 5 ps of its final value in its last 20 comparisons, which the bench reports and no row judges. The logic bench meets its three rows on these tables with 467 checks (`signoff sim signoff/mdll.toml logic -j 1`, same day).
