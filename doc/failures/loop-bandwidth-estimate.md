# Loop bandwidth taken from the first-order estimate

The bandwidth row read the −3 dB point of a first-order sampled loop from the line's static slope at the lock vctl and the pump current (18.6, 12.1 and 13.0 MHz at tt, ss and ff). That formula has no place for the bias's two paths. The replica carries a share ρ of a control step at once (0.65 at ss, 1.25 at tt and 1.82 at ff in the committed tables) and the sampled trim carries the rest a period at a time, so the line answers a control change with a lead-lag. Measured as the closed loop's answer to 4 fC drawn from vctl in lock, against the same run without it, the transistors read 23.6 MHz at ss, nearly twice the estimate. There the response rises for three cycles before it falls. At ff the replica's excess shows as a dip and a second hump (15.8, 14.2, 8.2, 3.8, 2.6, 2.9, 3.4 ps) and the figure is 10.4 MHz (loop bench runs of 2026-12-25, schematic).

A reading at fast transistors, 0.735 V and 125 °C had given 5.7 MHz, with half the correction in a tail of 0.935 a cycle. That miss was not reproduced. All runs below are at band 12, with 4 fC drawn over 100 ps (runs of 2026-12-25, schematic, the model bench's fit from `signoff sim signoff/mdll.toml model --corner ff --at temp=125`).

| Run | −3 dB point | tail a cycle |
|---|---|---|
| loop bench at the crossing (`signoff sim signoff/mdll.toml loop --corner ff --at temp=125`), lock point 0.413 V, gear, 2 ps | 11.46 MHz | 0.853 |
| pair from the bench's bias state at 0.413 V, no period step, trap, 2 ps | 11.5 MHz | 0.888 |
| the same with gear at 1 ps | 11.7 MHz | 0.886 |
| pair with the bias settled at vmid (0.422 V), the kick after 18 cycles, gear, 2 ps | 11.0 MHz | 0.924 |
| pair after a wake in the sequencer's order (vmid preset for 12 cycles, pump and en_line, en_pfd a cycle later, the kick 20 cycles after the pump), gear, 2 ps | 11.0 MHz | 0.917 |
| the model's kick on the model bench's fit at that crossing | 12.0 MHz | 0.894 |

Each run's first cycles agree with the 5.7 MHz reading (3.3 to 3.6, 14.4, 14.0 to 14.2, 8.6, 3.9, 1.8 to 2.0 ps), and from the eighth cycle on the response falls by 0.88 to 0.92 a cycle from about 2.5 ps, where the reading held about 2.9 ps for two cycles and fell by 0.935. The model bench's first-order estimate there is 13.0 MHz, as at ff and −40 °C.

The benches now measure the closed loop itself. The loop bench gives row closed_loop_bandwidth at tt, ss and ff in the spec check and at the supply and temperature crossings by `make crossings`. The model bench's loop_bw_mhz is the same kick on the model, so the two can be compared. The formula is kept as loop_bw_estimate_mhz. At tt the model reads 24.2 MHz against 18.2 MHz on transistors, which the model's bias fit does not yet explain.

## Open: the loop peaks at ff, 125 °C and 0.665 V

`make crossings` (runs of 2026-12-25, schematic) gives 15.0 MHz at ss and −40 °C (band 4) and 11.5 MHz at ff, 0.735 V and 125 °C (band 12), but 80.4 MHz at ff, 0.665 V and 125 °C (band 9), over the 25 MHz row. There the response overshoots and rings with a period of about seven cycles: 3.2, 14.5, 14.5, 7.5, 0.7, −2.2, −1.4, 0.8, 2.2, 2.2, 1.3 ps. Its transfer is −0.6 dB at 8 MHz and −2.7 dB at 25 MHz. It dips to −2.9 dB at 34 MHz, rises to −1.6 dB at 66 MHz and crosses −3 dB at 80.4 MHz, so the −3 dB point lies above 25 MHz on any reading.

The cause is the bias's two paths. The replica's share of a control step goes as 1/(R·C_s·f_ref) times the match of its mirrors, so it spreads with the passives and the transistors (0.65, 1.25 and 1.82 in the ss, tt and ff tables). The trim takes 0.26, 0.43 and 0.63 of a period's shortfall in the same tables. Where the share is above one the loop first corrects with the replica's larger gain and overshoots, and the trim takes the excess back over the following periods. A fast trim leaves a slow tail, as at ff and 125 °C at 0.735 V; a slow one lets the overshoot ring.

The model shows the border. On the ff table at band 13, with the share and the trim's take changed and nothing else (model runs of 2026-12-25: `bandwidth()` of tools/mdllbench/model.py on copies of model/params/ff.txt with bias_replica_ratio and bias_trim_gain replaced), the bandwidth stays between 10.9 and 15.8 MHz for shares of 0.6 to 2.5 with a take of 0.4 to 0.9. With a take of 0.2 it reads 23.6 MHz at a share of 1.8 and 37.4 and 62.9 MHz at 2 and 2.5. At a share of 2.5 and a take of 0.2 the response (7.5, 25.8, 23.5, 12.9, 3.4, −1.6, −2.6, −1.6, −0.1, 0.9, 1.2 ps) has the shape of the transistor run at ff, 0.665 V and 125 °C. The reading jumps where the first dip of the transfer stops reaching −3 dB (16.7 to 37.4 MHz at a share of 2 as the take falls from 0.25 to 0.2), and that run's dip is at −2.9 dB.

## The trim's answer to a control step

The bias deck of the model bench (`run_bias` of tools/mdllbench/blocks.py, a 20 mV step of vctl at a reference edge, 500 MHz) fitted at the crossing gives a share of 1.74 and a take of 0.50 at ff, 0.665 V and 125 °C, against 1.82 and 0.63 at ff, 1.88 and 0.52 at ff, 0.735 V and 125 °C, and 0.84 and 0.18 at ss and −40 °C (runs of 2026-12-25, schematic). The crossing that rings is therefore not one of low take. The border from the model sweep above does not hold on transistors: the model at a take of 0.5 reads 11 to 16 MHz, the transistors 80.4 MHz.

The fitted share is not the replica's alone. Per period, the stage current after the step reads 1.20, 1.29, 1.22 of its settled change at tt, 1.71, 1.55, 1.24 at ff and 1.56, 1.56, 1.34 at the crossing. The held gate shows why. At ff it moves 5.6 mV with vrp, the replica's part, but settles at 4.2 mV, and o1 − vg rises 2.0 mV in the step's own period. The integrator compares the ramp charge of the last period, taken at the old current, with C_s times the new vctl, and reads the step as a shortfall. The trim so adds about its take of the step on top of the replica's share, and in the loop it does so after every pump correction. A smaller replica pole (Cpg 100 and 50 fF) and a narrower integrator pair (32 fins) changed the peaks by at most 0.02 and the first period at ss by at most 0.07.

## Attempts

Each attempt is one change to spice/bias.sp. It was run by the loop bench at ff, 0.665 V and 125 °C (`signoff sim signoff/mdll.toml loop --corner ff --at temp=125 --at vdd=0.665 -j 1`, runs of 2026-12-25, schematic, band 9). The step columns come from the bias deck above: the highest period mean of the stage current after the step, as a share of its settled change, at tt, ff and the crossing; the first whole period at ss, where the current rises without overshoot; and the fit's wake at ss. The macro as built reads 1.29, 0.63, 1.71 and 1.56, with a wake of 9 cycles.

| Attempt | Step tt / ss / ff / crossing, wake at ss | Loop at the crossing |
|---|---|---|
| A: Cfb 675 fF for 450 fF, take × 2/3 | 1.24 / 0.60 / 1.59 / 1.54, 10 cycles | no figure: the bench's level run saw the replica starve current move 1.05% at vhi, over its 1% |
| B: Rrep 32 kΩ for 25 kΩ, share × 0.78 | not run at 32 kΩ; 40 kΩ gave 1.15 / 0.58 / 1.43 / –, 10 cycles | 34.3 MHz; 2.8, 13.1, 13.8, 8.2, 2.2, −1.0, −1.1, 0.4, 1.6, 1.8 ps |
| C: the integrator's vctl input through 25 kΩ and 100 fF (2.5 ns, about the current's own lag) | 1.01 / 0.55 / 1.32 / 1.30, 10 cycles (bias bench at tt, ss and ff: wake 7 to 10 cycles, spread at most 0.48% and 0.64% at 500 and 300 MHz) | 36.6 MHz; 3.1, 12.8, 12.5, 7.7, 3.4, 1.1, 0.5, 0.6, 0.8 ps |

C removes the trim's answer to the step, and the loop no longer rings. Its response is that of a fast first-order loop with a delay. Its sum, 45.4 ps for 4 fC, puts the pump at about 88 µA. With the line's 3.97 ps/mV there and the ff table's 1.26 pF, the loop takes about 0.28 of an error a cycle even at a share of one, which reads about 22 MHz as a first-order loop. The share left at ff (1.3) adds to it, and a larger replica resistor to pull it down lowers the share at ss as well (0.52 at 32 kΩ). The wake at ss is 10 cycles in every variant run on the bias deck.

None of the three attempts brings the crossing within 8 to 25 MHz. The best figure of the three is 34.3 MHz (B). To close the row, the trim must stop answering the step (as C does), and the loop gain at fast transistors and low supply must come down.

## The second cause: the pump group follows the band, not the corner

The pump ratio is chosen by band group, because the starved share β of the line delay, and with it the loop gain a = α·β·C_s/C, grows with the band across the corners (DR-31). At ff, 0.665 V and 125 °C the search picks band 9, the middle band at tt, so the loop gets the two-leg group of tt while β is that of fast transistors. The crossing's line slope at its lock point is 3.98 ps/mV against 3.03 ps/mV at tt in band 9, and its pump current about 88 µA against 101 µA, so its gain is about 1.35 times that of tt even with the trim quiet. No band group can tell the two apart, so only the group's ratio can bring both inside the row, tt towards the bottom and the crossing towards the top.

## A fourth attempt

D is C together with a middle pump group of 10 fins in place of 16 (its second leg 2 fins, Nso1 8), with the group of bands 0 to 3 kept at 24 fins (the third leg 14 fins, Nso2 56). The loop bench's transistor run and its kick (`check_run` of tools/mdllbench/loop.py, started by hand on a copy of the macro with D, from the lock points of the committed tables and of the crossing runs of 2026-12-25, which neither change moves; runs of 2026-12-26, schematic) gave these bandwidths.

| Corner | Band | As built (runs of 2026-12-25) | D |
|---|---|---|---|
| tt | 9 | 18.2 MHz | 12.2 MHz |
| ss | 2 | 23.6 MHz | no figure in 27 cycles (20.0 MHz from the record alone); 20.0 MHz in 39 cycles |
| ff | 13 | 10.4 MHz | 11.8 MHz |
| ss, −40 °C | 4 | 15.0 MHz | 9.2 MHz |
| ff, 0.665 V, 125 °C | 9 | 80.4 MHz | 16.6 MHz |
| ff, 0.735 V, 125 °C | 12 | 11.5 MHz | 12.5 MHz |

At the crossing the response is 3.1, 12.9, 13.2, 9.6, 6.3, 4.4, 3.4, 2.7 ps and falls 0.83 a cycle, with no dip below zero. At ss it rises over four cycles to 3.4 ps, falls through zero at the 18th cycle and is still at −0.2 ps at the 27th, which the bench's tail reading refuses. The 39-cycle figure is from a check run of 44 cycles, in which the tail held under 5% of the response. The pump bench reads a ratio of 3.51, 3.57 and 3.53 at tt, ss and ff and an up and down mismatch of 1.82% at tt (`signoff sim signoff/mdll.toml cp --corner tt,ss,ff`, runs of 2026-12-26 on D, schematic).

For D the model's trim compared the ramp charge with the target at vctl behind the integrator input's pole, v_t' = (vctl − v_t)/τ_v, with τ_v taken from vctl and the integrator's input in the model bench's bias run, as the output copy's pole is. The model bench on D (runs of 2026-12-26, schematic blocks) measured τ_v at 2.58, 3.39 and 1.88 ns at tt, ss and ff, and its step fits left an rms of 0.0033, 0.020 and 0.0092 of the step, against 0.0067, 0.0054 and 0.012 for the bias as built with the model as it is. The model's kick, run for 60 cycles with a tail that had stopped at a residue under 5% of the response read as settled, gave 11.6, 14.9 and 11.8 MHz, relock took 36, 42 and 33 cycles and the bias woke in 7, 10 and 5 cycles.

The loop bench at ss and ff on D with those tables (`signoff sim signoff/mdll.toml loop --corner ss,ff -j 2`, runs of 2026-12-26) met the bandwidth (20.0 MHz, the model 19.1 MHz), the intervals (0.32 ps), the duty cycle (52.68%), the lock (3.04 ps) and the period step's agreement (9.6%), but the settling's agreement read 115.4% against 20%. The settling run on the fitted blocks starts acquire 79.7 ps late and the model 171.2 ps. The fitted bias, like the transistor bias, is still coming back from the vhi reading when acquire starts, and at ss the input pole of 3.4 ns holds the trim back longer, while the model started its bias settled at each preset. At ff it gave no figure, because the settling run on the fitted blocks did not find its operating point. With D the model's kick at tt read 11.6 MHz against 12.2 MHz on transistors, where the bias as built reads 24.2 against 18.2 MHz.

Two fixes followed, and both are in the project now. The model settles its bias at the first preset only and follows every later one through its poles and its trim, as the fitted and the transistor bias do (model/README.md). The settling deck gives the detector's and the retime's latches their idle state, without which the ff deck had solved to the metastable point of those latches and, with D, to nothing (doc/failures/settling-fit-start.md). With both, the loop bench on D (`signoff sim signoff/mdll.toml loop --corner X -j 1` at tt, ss and ff, runs of 2026-12-26 on a copy of the project with D and its tables, KLU in the transistor runs, schematic) gave these figures.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| closed-loop bandwidth, tail ratio | 12.26 MHz, 0.847 | 19.96 MHz, 0 (settled residue) | 12.14 MHz, 0.841 | 8 to 25 MHz |
| model against the settling run, and against the period step | 3.5%, 5.9% | 19.4%, 9.1% | 3.4%, 3.5% | at most 20% |
| first compared error of the settling run (model) | 339.0 ps (340.7 ps) | 79.7 ps (91.0 ps), missed | 497.4 ps (504.5 ps) | at least 100 ps |
| lock over the last 20 cycles | 5.45 ps | 3.04 ps | 6.08 ps | at most 10 ps |
| intervals, duty cycle | 0.77 ps, 52.75% | 0.32 ps, 52.68% | 1.90 ps, 53.16% (both missed, as on the blocks as built) | 1 ps, 47 to 53% |
| power | 3.47 mW | 2.93 mW | 4.08 mW | at most 20 mW |

At ss the settling run's first error is 79.7 ps against lock_start's 100 ps, where the blocks as built give 163 ps. The model, now following the presets, reads 91.0 ps there, and 168.5 ps with the input pole taken out of the same table (bias_trim_lag_ps at 0, model run of 2026-12-26). So the input filter itself slows the bias's return from the confirmation's vhi reading: the integrator takes 0.26 of its error a period at ss, and behind a 3.4 ns pole the six settle cycles of the acquire preset leave the line faster than at a settled vlo. D would break a row that holds on the blocks as built, so it is not in the macro.

The filter is needed only with the loop closed. A switch across its resistor while a preset is set would keep the preset steps as fast as on the blocks as built and the closed loop as D's. In the model, with the trim's input taking vctl without the pole while a preset is set (a scratch copy of model/mdll_model.sv, model runs of 2026-12-26 on D's tables), the settling from vlo starts at 398.9, 168.5 and 504.4 ps at tt, ss and ff, and the kick at the middle band reads 11.6, 14.9 and 11.8 MHz, as with the pole throughout. It needs the three preset pins at the bias, a refit of the model tables, since the switch loads the filter's node, and the loop, model and crossing runs again. It is not built.

The circuit as built reads 80.4 MHz at the crossing. The best figure of the four attempts there is 16.6 MHz (D), inside the row, and D misses lock_start at ss. The row is open at that crossing (bandwidth_crossing in signoff/pending).
