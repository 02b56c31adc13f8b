# Behavioural loop

The deck loop_behav.sp closes the multiplying DLL on behavioural stand-ins of every block, using the loop numbers of the architecture. It settles the control polarity, the edge pairing of the acquire sequence and the settling of the loop before the transistor cells are in. The stand-ins are bench files only and are never placed in spice/.

## Stand-ins

Every stand-in has the port order of its transistor cell, so the deck can take the cells in its place. A gate is a behavioural current source that slews a 1 fF node between the rails, and its delay is the time the node takes to reach vdd/2. The slew direction follows the logic level of the input, so every output has a real ramp. Logic levels come from the parameter vdd. The B-sources read node voltages against ground, so vss must be tied to node 0. Reading them against vss doubled the run time, because every source then carries a derivative for vss. The vdd pin is kept for the port order.

| Cell | Ports | Stand-in |
|---|---|---|
| refgate | ref en out vdd vss | ref AND en, 30 ps |
| dstage | in mid out vbn vbp b0 b1 b2 b3 b4 vdd vss | two inverters of half a stage delay each, mid falls half a stage after in rises |
| tapbuf | in out vdd vss | buffer, 30 ps |
| combiner | a1..a9 m1..m9 out vdd vss | nine NAND2 of a_n and m_n merged into one output, low during each pulse, 25 ps |
| outbuf | in out vdd vss | one inversion (standing for the odd chain), 30 ps, 50 Ω drive |
| pfd | ref fb clr up upb dn dnb vdd vss | tri-state detector with rising-edge latches, 40 ps from the later edge to reset |
| cp | up upb dn dnb ibias en pre_lo pre_mid pre_hi vlo vmid vhi vctl vdd vss | pump current gpump·v(ibias) into the loop capacitor, presets through 2 kΩ |
| bias | vctl clk en vbn vbp ibias vlo vmid vhi vdd vss | copies vctl onto the bias lines, preset ladder |
| retime | up dn sign win vdd vss | sign arbiter (set when up rises first), window flop sampling up and dn both high 25 ps after the first edge |

The stage delay is d = (dfast + code·dstep)·(v(vbn)/0.4 V)^−0.3, where code is the band word b4..b0. The bias lines carry the control voltage in place of currents. The bias stand-in drives vbn and ibias to vctl and vbp to vdd − vctl, and drives all three to zero current when en is low. The stage and pump stand-ins take their currents as proportional to v(vbn) and v(ibias), which is I_s = C_s·f_ref·vctl at a fixed 500 MHz reference. clk is therefore loaded but not used, and the stand-in loop holds at 500 MHz only.

The input buffer and the replica are both refgate followed by two stages on the same bias and band, so both tune with vctl. R0 drives its own dummy stage and tap buffer, and P9 drives the dummy stage of the line.

## Loop numbers

| Quantity | Value |
|---|---|
| reference | 500 MHz (T = 2 ns) through 200 Ω, 40 ps edges, 50% duty |
| band | 4 (b2 set), dfast 196 ps, dstep 5.5 ps |
| β | 0.3 |
| C_s, α | 100 fF, 1 (I_s and I_cp both 20 µA at vmid) |
| loop capacitor | α·β·C_s/a = 187.5 fF for a = 0.16 |
| presets | vlo 0.30 V, vmid 0.40 V, vhi 0.50 V |
| detector reset | 40 ps |
| output load | 100 fF |

A stage comes out about 4 ps slower than the formula, because its second inverter sees the slow ramp on mid. dfast is 196 ps so that band 4 gives 222 ps a stage at vmid. The measured line delay is 2185 ps at vlo and 1875 ps at vhi (ratio 1.165), and the loop locks at vctl = 0.403 V.

## Sequence

The control nets are driven inverted through inverter stand-ins, so they switch with real edges. Reference edge k crosses vdd/2 at 1.02 + 2k ns.

| Time | Event |
|---|---|
| 0 | clr and pre_lo asserted, en_line, en_pfd and pump_en low |
| 6.5 ns | en_line rises, in the low phase before edge 3 |
| 8.5 ns | en_pfd rises before edge 4, clr and pre_lo are released, pump_en rises |
| 9.5 ns | first comparison, replica edge 4 against the line copy of edge 3 |
| 121 ns | end of the run, 56 compared pairs |

The parameter prehi=1 presets vhi in place of vlo.

## Results

Run with `cd benches/behav && ngspice -b loop_behav.sp` in ngspice 45 on one thread, a 121 ns transient with a 2 ps maximum step. The deck prints the error of every compared pair and then these figures.

| Figure | Value | Meaning |
|---|---|---|
| start_error_ps | 184.6 | t_fb − t_ref at the first compared pair |
| lock_error_ps | 0.6 | largest error magnitude over the last 20 pairs |
| settling_cycles | 20 | compared pairs before the error stays within 5 ps |
| edges_per_ref | 9 | clk_out rising edges in the last reference cycle |
| edges_per_ref_min, edges_per_ref_max | 9, 9 | the same over the last 20 reference cycles |
| line_delay_start_ps, line_delay_lock_ps | 2184.6, 2000.6 | P9 − P0 for the first and the last line edge |
| line_error_ps | 0.6 | P9 − P0 − T in lock |
| vctl_start, vctl_lock | 0.300, 0.403 V | before the first comparison and in lock |
| dvctl_first_mv | 15.2 | vctl step across the first comparison |
| first_sign, win_lock | 1, 1 | retimed sign after the first pair (late), window flop in lock |
| polarity_ok | 1 | the two polarity checks below |

The run took 2 min 5 s. The pair loop ends on the first meas that finds no further edge, so the log shows the two failed meas of that last pass.

The same deck with the reference at 40% and 60% duty (parameter duty) gives the same settling and nine output edges in every reference cycle.

| duty | start_error_ps | lock_error_ps | settling_cycles | edges_per_ref_min, edges_per_ref_max |
|---|---|---|---|---|
| 40% | 184.4 | 0.2 | 20 | 9, 9 |
| 50% | 184.6 | 0.6 | 20 | 9, 9 |
| 60% | 184.2 | 0.1 | 20 | 9, 9 |

## Findings

The polarity holds end to end. On the first pair the line was late by 185 ps, the detector raised up first, vctl rose by 15 mV during that pulse and the retimed sign read late. vctl then climbed to 0.403 V while the line delay fell from 2185 ps to 2000 ps, so a higher vctl shortens the delay.

vlo is the preset farther from T in band 4. It starts at +185 ps, while vhi starts at −126 ps (a 14 ns run with prehi=1).

The pairing works as planned. After three gated cycles, en_line before edge 3 and en_pfd one cycle later make the first decision compare replica edge 4 with the line copy of edge 3, which gives the sign of D − T. Both gates are opened in the low phase of the reference. A gate opened while the reference is high passes an edge at the moment it opens. In 14 ns runs with both gates opened 80 ps after a rising edge, the first error stayed at 184.6 ps, because the two false edges cancel. With en_line alone opened that way, it read 302.8 ps. The logic must therefore open en_line and en_pfd at the same phase of its clock, and the low phase of the reference is the safe choice.

The first correction shows only 7/9 of its effect on the next pair (error ratio 0.875). The reference edge of that pair passes the replica input buffer at the new vctl, while its line edge passed the line input buffer before the correction. After that the error falls by about 0.83 a cycle, which is the dominant root of z² − (1 − 7a/9)·z + 2a/9 = 0 for a = 0.16, against 0.84 for a plain first-order loop. The error reaches 5 ps after 20 compared pairs and levels off at 0.6 ps. This residual belongs to the stand-ins at a 2 ps step, and it moved from 0.2 ps to 0.6 ps when the reset delay was trimmed by 1 ps.

## Fitted stage and bias

The loop bench's settling run (tools/mdllbench/settle.py) closes the loop in ngspice on two behavioural blocks that follow the real-number model (model/README.md, section Equations) with the numbers of the corner's committed table. The reference gates, tap buffers, detector, retime and pump are the transistor cells, and the controller RTL runs in d_cosim, as in the lock form. mdll_fit.sp holds the macro of spice/mdll.sp with dstage_fit in place of every stage (input buffers, line, replica and line dummies) and bias_fit in place of the bias. The combiner and output buffer are left out. Every tap buffer is kept, and each tap output carries the gate load of one combiner input.

A behavioural node meets a transistor cell only through kitbuffer, two kit inverters of 2 and 4 fins as the bench drivers are. The transistor reference gates drive the stage inputs directly. The bench holds bias_en high from the start, because the model's settling run starts its bias settled, and the bias nodes start at their settled values at vlo.

| Cell | Ports | Behaviour |
|---|---|---|
| dstage_fit | in mid out vbn vbp b0 b1 b2 b3 b4 vdd vss | two inverters of D/18 each, from the band's fit at the starve current that vbn carries |
| bias_fit | vctl clk en vbn vbp ibias vlo vmid vhi vdd vss | replica, sampled trim and output pole of the model, driving vbn and a real ibias |

### Stage

The band word b4..b0 chooses c0, c1 and c2 of the table's line_NN fit, and the stage takes x = ln(I_s/i_norm_ua) with I_s = v(vbn)·bias_ua_per_v. Between line_x_min and line_x_max the line delay is ln D = c0 + c1·x + c2·x², and outside that range it continues on the tangent, as the model's line_delay_ps does. Each half of the stage slews an inner 1 fF node at the rate that takes it from one rail to vdd/2 in D/18, at the present current, so the delay follows the current over the transition as the model's mid-transition reading does. The ports mid and out copy the inner nodes through voltage sources, so their loads leave the delay alone, and every port swings from rail to rail over about 2·D/18. The input presents 4.5 fF, the load of the transistor stage's first inverter.

Against the fit the stage runs 0.1 to 0.5 ps slow a stage at tt, band 9 and 18.9 µA (218.8 to 219.3 ps against 218.78 ps, hand run of 2026-12-24 on the first three stages behind a transistor reference gate, behavioural).

### Bias

The bias takes the rising edges of clk through the transistor bias's own clock input (2 kΩ and two kit inverters). At every rising edge it holds the time and the starve charge since the previous edge and vctl at the edge, and from these it forms, in µA and ns:

| Quantity | Expression |
|---|---|
| C_s | cs_ff + (cs_slow_ff − cs_ff)·(1000·T − 2000)/(10⁶/300 − 2000) |
| target I | C_s·vctl/T |
| replica part | bias_replica_ratio·cs_ff·vctl/2, through the pole bias_replica_tau_ps |
| trim step | bias_trim_gain·(T/2)·(I − Q/T), added to the set value bias_trim_delay_ps after the edge (at least 5 ps), through the pole bias_trim_tau_ps |
| stage current | replica and trim through the pole bias_out_tau_ps |
| wake envelope | 1 − exp(−t·ln 50/bias_wake_ps) from en |

After a 20 mV control step up and back at 500 MHz and tt, the stage current of bias_fit stays within 1.2% of the step of the model's bias equations integrated on the same clock edges (hand run of 2026-12-24 with the tt table, behavioural). The trim is armed from the second edge after en, since the first ramp is not a whole period. While en is low every pole follows its settled value within a picosecond, so a wake starts settled at the present vctl, as in the model. vbn carries the stage current at bias_ua_per_v (50 µA a volt) and vbp its mirror about vdd. The starve current times 32 is drawn from the 128-fin pmos diode of the transistor bias, and the 4-fin copy of that diode sources ibias into the pump, so the pump sees the current and the mirror that it sees in the macro, and its table ratios pumpG_up_K and pumpG_dn_K stay its own. The ladder and its header are those of the transistor bias.

The loop bench writes the table entries into fit.sp in the run folder as .param lines under their own names, with bias_ua_per_v and bias_trim_strobe_ps added. A missing or garbled entry stops the bench.

### Settling runs

The loop bench at each corner (`signoff sim signoff/mdll.toml loop --corner X -j 1`, runs of 2026-12-24, tt on 6742a7d, ss on bab38f0, ff on c6b9420) runs 80 reference cycles from the vlo preset of the corner's band with the band override on. The settling figures are from the fitted stages and bias with the transistor gates, taps, detector, retime and pump (behavioural and schematic), and the model figures from the model with the same table.

| Figure | tt | ss | ff |
|---|---|---|---|
| band | 9 | 2 | 13 |
| start_error_ps (model) | 427.6 (366.9) | 162.6 (166.5) | 475.7 (541.0) |
| lock_error_ps, last 20 compared cycles (model) | 2.39 (1.71) | 0.44 (1.51) | 7.16 (1.08) |
| compared cycles, and cycles before the error stays within 5 ps | 50, 20 | 50, 12 | 50, 36 |
| step_error_settling_pct | 14.0 | 3.9 | 13.8 |
| step_error_period_pct (check run) | 8.2 | 8.0 | 8.6 |
| CPU of the settling run, one thread | 1236 s | 1083 s | 1360 s |

At tt the first two compared cycles set the settling difference. The confirmation reading at vlo before acquire reads 370.0 ps in ngspice against 367.0 ps in the model, but when acquire starts, after the reading at vhi, the fitted bias still carries 13.80 µA against its settled 14.05 µA, because the trim follows the return from vhi a period at a time, and the line starts 427.6 ps late. The model's settling run starts its bias settled at each preset until the pump is first enabled, so it starts at 366.9 ps. From the third compared cycle on the two agree within 6.9 ps, and from the seventh within 2.0 ps, each after its own mean over the last 20 cycles is removed. The whole settling on transistors of `make lock` started 426 ps late on the same blocks.

At ff the loop is still settling over the last 20 of the 50 compared cycles, in ngspice and in the model alike (4.8 ps in the model and 6.0 ps in ngspice at the 33rd), so lock_error_ps there holds the tail of the settling. The model reaches 1.08 ps over its own last 20 of 87 cycles.
