# hemclock-multiplier datasheet

The macro multiplies a 300 to 500 MHz reference by nine and drives a 100 fF fabric clock. It is an edge-combining delay-locked loop on ASAP7 low-threshold FinFETs at 0.7 V, with a synthesisable controller that searches the band, acquires and watches lock. Every transistor figure below is from the schematic (netlists with estimated wire loads of 0.15 fF a net and ideal passives scaled by the corner), every model figure is from the real-number model fitted to schematic block runs at the same corner, and each names the run that made it. Nothing comes from an extracted layout, because nothing analog is drawn.

## Pins of the macro

| Pin | Direction | Function |
|---|---|---|
| ref | in | reference clock, 300 to 500 MHz, 40 to 60% duty, only rising edges are used |
| en_line | in | opens the reference into the delay line (changes only while ref is low) |
| en_pfd | in | opens the reference into the replica path and the detector (changes only while ref is low) |
| clr | in | holds the phase detector cleared |
| pump_en | in | connects the charge pump currents to vctl |
| pre_lo, pre_mid, pre_hi | in | preset vctl to vlo, vmid or vhi (one at a time) |
| bias_en | in | enables the bias, the ladder and the pump mirrors |
| b0 to b4 | in | band code, a higher code is a slower band |
| clk_out | out | fabric clock at nine times ref |
| ref_clk | out | buffered reference, clocks the bias and the controller |
| sign | out | arbiter decision of the last detector event (1 when the line was late) |
| win | out | 1 when up and dn were both high 25 ps after the first of them rose |
| vctl | analog | control voltage on the 1.5 pF loop capacitor |
| vdd, vss | supply | 0.7 V ±5% |

The controller `mdll_ctrl` (rtl/) drives every control pin from ref_clk. Its own ports are these.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | ref_clk of the macro |
| rst_n | in | 1 | asynchronous reset, active low, released through a two-flop synchroniser |
| sign, win | in | 1 each | from the macro, through two-flop synchronisers |
| reg_we, reg_addr, reg_wdata | in | 1, 3, 16 | register write, sampled on clk |
| reg_rdata | out | 16 | read data of reg_addr |
| band | out | 5 | b4 to b0 |
| en_line, en_pfd, pfd_clr | out | 1 each | from falling-edge flops of clk |
| pump_en, pre_lo, pre_mid, pre_hi, bias_en | out | 1 each | macro controls |
| lock | out | 1 | lock indicator |

## Registers

| Address | Field | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0 control | enable | 0 | 0 | rw | 0 returns to reset from any state |
| | standby | 1 | 0 | rw | enters standby from any state, clearing it wakes |
| | auto_relock | 2 | 0 | rw | search again after a loss of lock |
| | band_override | 3 | 0 | rw | use the override band, confirmed before acquire, with no retry |
| | acquire_preset | 5:4 | 0 | rw | 0 vmid, 1 vlo, 2 vhi, 3 vmid. Relock from standby meets 50 cycles with vmid only. With vlo or vhi it takes more than 50 cycles at ff, and with vhi also at tt |
| 1 band | override band | 4:0 | 16 | rw | a write leaves fail |
| | current band | 12:8 | 16 | ro | the band pins |
| 2 wake | wake count | 7:0 | 12 | rw | cycles from bias_en rising to the first line opening or pump connection |
| 3 lock_count | count | 7:0 | 16 | rw | consecutive win cycles to lock (0 acts as 1) |
| 4 loss_count | count | 7:0 | 4 | rw | consecutive missing win cycles to lose lock (0 acts as 1) |
| 5 status | lock | 0 | 0 | ro | as the lock port |
| | loss | 1 | 0 | ro, write 1 to clear | sticky loss of lock, a new loss wins over a clear in the same cycle |
| | search_done | 2 | 0 | ro | band confirmed |
| | search_fail | 3 | 0 | ro | set on entering fail |
| | state | 6:4 | 0 | ro | state code of the table below |
| 6 reading | settle | 3:0 | 6 | rw | cycles with the preset set and the line closed before a reading or pairing (below 3 acts as 3) |
| | sign_wait | 7:4 | 10 | rw | cycles from line opening to the last sign sample (below 5 acts as 5) |
| 7 result | c_lo | 4:0 | 0 | ro | lowest code that read late at vlo |
| | c_hi | 12:8 | 0 | ro | highest code that read early at vhi |

## Modes

| Code | State | Pins | Leaves when |
|---|---|---|---|
| 0 | reset | bias, line, detector, pump and presets off, pfd_clr high | enable set (to standby if standby is set) |
| 1 | search | bias on, pump off, one-shot sign readings at vlo or vhi | the band is confirmed (to acquire); a failed full search or override goes to fail, and a kept band that fails its confirmation gets a full search |
| 2 | acquire | preset for the settle count with the pump off, en_line and one cycle later en_pfd, then the preset released and the pump on | lock_count win cycles (to locked); after 200 cycles a new search, or fail for an override or on the third attempt |
| 3 | locked | line, detector and pump on, lock follows the detector | loss_count missing win cycles set the loss flag; with auto_relock a new search |
| 4 | standby | bias_en, en_line, en_pfd and pump_en low, band kept | standby cleared: an interrupted search starts over, a band that held lock at standby is read once at vhi, and any other kept band is confirmed at vlo and vhi |
| 5 | fail | pre_mid, pump off, bias on, lock low, search_fail set | a band write or enable toggled |

Start-up follows the table from reset. The search makes two binary searches on the sign: c_lo is the lowest code that reads late at vlo and c_hi the highest that reads early at vhi, and the band is the middle code of the two, rounded up, because with a delay of about 1/vctl the code that locks nearest vmid lies at or above the middle. One reading closes both gates with the detector cleared for the settle count (the line empties in three cycles), presets vctl to the extreme, opens en_line before reference edge k and en_pfd one cycle later, and takes the first detector decision, which is the sign of D − T. Every band that the search did not confirm, an override included, must read late at vlo and early at vhi before acquire, so a code near 2T is never used. Every wake from standby waits the wake count with bias_en high before the preset is released. A band that held lock when standby was entered is read once, at vhi, and that reading takes its value at the first look, so the pump connects 26 cycles after the wake. A line that has slowed past the band reads late there and starts a full search. A line that has become faster than the band is not read, and the loop locks below vlo with less drift margin, or the acquire bound ends the attempt (doc/failures/relock-confirmation.md).

## Performance

Every corner takes the specification's two-run form in the loop bench (`signoff sim signoff/mdll.toml loop --corner X`). Every figure of the table comes from the bench's runs of 2026-12-26 (`signoff sim signoff/mdll.toml loop --corner X -j 1` at tt, ss and ff on the tree of 78ce610, schematic for the transistor runs, behavioural and schematic for the settling runs), on the tables of `make model-params` of 2026-12-24 that are committed. The settling deck then gave the detector's and retime's latches their idle state, and the model settled its bias at the first preset only (doc/failures/settling-fit-start.md, model/README.md), so the settling figures differ from those of the runs of 2026-12-24, where the model started settled at each preset and the deck left the latches to the solver (14.0%, 3.9% and 13.8% against the settling run then). The transistor runs take KLU, and gave the figures of the sparse solver's runs of 2026-12-25 within 0.03 ps, 0.01 mW and 0.01 points. The settling run is 80 reference cycles from the vlo preset of the band, with the controller RTL in d_cosim and the band override on. Its stages (input buffers, line, replica and dummies) and its bias are behavioural, fitted by the bench's own script from the corner's committed table (benches/behav/README.md): each stage takes its delay from the band's fit against the starve current, and the bias forms the replica part, the once-a-period trim and the output pole of the model. The reference gates, tap buffers, detector, retime, pump and the bias's ladder and pump mirror are transistors, and every behavioural node reaches a transistor cell through two kit inverters. The combiner and output buffer are left out, and each tap output carries the gate load of one combiner input. bias_en is held high by the bench from the start, as the model starts its bias settled. The transistor run is the whole macro without the logic, at a 2 ps step (gear at tt and ff, trap at ss) with a 1e-16 C charge tolerance. Its pins are set as in acquire, the line and pump from the first low phase and the detector one cycle later, and it starts at the band's lock vctl from the line's delay over the control range (the model bench's stair of that band, kept in the model table as loop_lock_vctl, which the model_table row holds to the same spec check's fit), with the bias settled there by a 16-cycle pre-run in which a bench source holds vctl through 200 Ω. After 18 compared cycles at tt and ss and 22 at ff the reference period steps from 500 to 495 MHz. The model is compared with the settling run cycle by cycle and with the transistor run over the period step, each after its own pre-step mean is removed, and step_error_pct is the larger. The lock figures of the transistor run are taken over the 10 cycles before the step, the edge count over those and every cycle after it, and the sign of every correction outside 2 ps is judged through the step. The reference is 500 MHz at 40% duty through 200 Ω with 40 ps edges, and the output drives 100 fF.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band held | 9 | 2 | 13 |  |
| settling run (fitted line and bias): first error, largest error over the last 20 cycles | 428 ps, 2.18 ps | 163 ps, 0.44 ps | 476 ps, 7.75 ps | at least 100 ps, at most 10 ps |
| model's own settling: first error, largest error over its last 20 cycles | 399 ps, 1.71 ps | 152 ps, 1.51 ps | 490 ps, 1.08 ps |  |
| compared cycles of the settling run, and cycles until the error stays within 5 ps | 50, 22 | 50, 12 | 50, 34 |  |
| transistor run: start vctl | 0.388 V | 0.334 V | 0.422 V |  |
| first phase error, and the last before the step | -1.79 ps, -0.79 ps | -5.08 ps, -0.47 ps | 1.31 ps, -0.81 ps |  |
| largest error over the 10 cycles before the step | 0.99 ps | 1.68 ps | 0.93 ps |  |
| drift over the cycles before the step | 0.02 ps a cycle | 0.09 ps a cycle | -0.02 ps a cycle |  |
| first error after the step, less the pre-step mean | -19.9 ps | -19.9 ps | -19.7 ps |  |
| model against the settling run | 6.5% | 5.7% | 4.3% | at most 20% |
| model against transistors, period step | 8.3% | 8.0% | 8.5% | at most 20% |
| corrections against the error (outside 2 ps) | 0 of 4 | 0 of 14 | 0 of 4 | none |
| output rising edges in each reference cycle, before and after the step | 9 | 9 | 9 | exactly 9 |
| supply power at 4.5 GHz into 100 fF | 3.53 mW | 2.93 mW | 4.08 mW | at most 20 mW |
| output duty cycle | 52.75% | 52.72% | 53.16% (missed) | 47 to 53% (stretch) |
| nine output intervals, peak to peak, no mismatch | 0.77 ps | 0.47 ps | 1.90 ps (missed) | at most 1 ps |
| closed-loop bandwidth on transistors, and the tail's ratio a cycle | 18.3 MHz, 0.837 | 23.6 MHz, 0.846 | 10.4 MHz, 0.901 | 8 to 25 MHz |
| closed-loop bandwidth of the model at the same band | 24.2 MHz | 22.1 MHz | 11.5 MHz |  |
| CPU time of the bias pre-run, the transistor run, its kick and the settling run | 388 s, 1386 s, 1402 s, 1256 s | 384 s, 1065 s, 1052 s, 1065 s | 400 s, 1714 s, 1685 s, 1373 s |  |

The closed-loop bandwidth rows come from the same loop bench runs of 2026-12-26, whose responses agree with those of the sparse solver's runs of 2026-12-25 within 0.03 ps a cycle (18.2, 23.6 and 10.4 MHz then). The transistor run is made twice from the same bias state, the second time with 4 fC drawn from vctl by a bench current source of 40 µA for 100 ps in the middle of the cycle after the fifth reference edge. The first run carries the same source at zero, so both take the same time steps up to the kick, and their line delays agree to 0.000 ps before it. The difference of the line delay P9 − P0 − T of the two runs, cycle by cycle, is the closed loop's impulse response from the detector input to the line delay. Both runs cross the period step, which the difference removes. The transfer of the response is read against its own DC value, so the pump's gain drops out, and the response is continued past the run by a geometric tail whose ratio comes from the last twelve cycles (a tail that has crossed zero and holds under 5% of the response adds nothing). The model takes the same kick on the committed table at the same band (the kick scenario of model/README.md). At the crossings `make crossings` (runs of 2026-12-25, schematic, doc/crossings.md) holds the band that the search picks there and reads 15.0 MHz at ss and −40 °C (band 4, tail 0.846) and 11.5 MHz at ff, 0.735 V and 125 °C (band 12, tail 0.853). At ff, 0.665 V and 125 °C (band 9) the response overshoots and rings with a period of about seven cycles, and the transfer is −2.7 dB at 25 MHz and dips to −2.9 dB at 34 MHz before it crosses −3 dB at 80.4 MHz, over the row (doc/failures/loop-bandwidth-estimate.md).

| Line delay change after the kick, ps | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.65 | 7.42 | 8.44 | 6.45 | 3.83 | 1.87 | 0.94 | 0.70 | 0.78 | 0.92 | 0.91 |
| ss | 0.34 | 2.47 | 4.02 | 4.40 | 4.05 | 3.38 | 2.63 | 1.94 | 1.36 | 0.92 | 0.61 |
| ff | 4.82 | 15.77 | 14.17 | 8.25 | 3.83 | 2.57 | 2.93 | 3.44 | 3.43 | 2.85 | 2.33 |
| ss, −40 °C | 0.69 | 3.56 | 5.09 | 5.27 | 4.76 | 4.00 | 3.23 | 2.56 | 2.02 | 1.59 | 1.26 |
| ff, 0.735 V, 125 °C | 3.57 | 14.50 | 14.07 | 8.43 | 3.84 | 1.91 | 1.83 | 2.26 | 2.53 | 2.35 | 2.05 |
| ff, 0.665 V, 125 °C | 3.18 | 14.53 | 14.52 | 7.46 | 0.67 | −2.18 | −1.39 | 0.78 | 2.22 | 2.17 | 1.26 |

| Corner | Nine output intervals in lock |
|---|---|
| tt | 222.01, 222.31, 221.87, 221.99, 222.30, 222.60, 222.39, 221.89, 222.64 ps |
| ss | 222.11, 222.22, 222.10, 222.11, 222.22, 222.33, 222.30, 222.07, 222.53 ps |
| ff | 221.91, 222.44, 221.52, 221.94, 222.65, 223.24, 222.68, 221.34, 222.21 ps |

The band held at ss is the loop bench's own, band 2, where the model bench's scan on the present stage now puts T in the middle of band 3. The model settles to 1.08 to 1.71 ps where it settled to 0.16 to 0.43 ps on the former pump. The resized pump's sink is two fins narrower than its replica so that equal short pulses carry equal charge (doc/failures/cp-drain-capacitance.md), and its DC down current at the lock point is about 4% below the up current in the pump runs that the model is fitted on (101 against 97 µA at tt), so the model holds a small static offset that the transistor run does not show in the same way.

At tt, when acquire starts after the confirmation's reading at vhi, the fitted bias is still coming back from vhi, because the trim follows the return a period at a time, so the line starts 427.6 ps late, as the whole settling on transistors of `make lock` (426 ps) does. The model follows its bias through every preset after the first and starts at 399.0 ps, where it started at 366.9 ps while it settled its bias at each preset. The first two compared cycles differ by 28.5 and 17.1 ps; from the third on the two agree within 7.5 ps, and from the seventh within 2.5 ps. At ss the model starts at 152.2 ps against 162.6 ps, and at ff at 490.4 ps against 475.5 ps. At ff the loop is still settling over the last 20 of the 50 compared cycles in ngspice and in the model alike (5.2 ps and 4.8 ps at the 33rd), so the 7.75 ps there is the tail of the settling, which a run of about 100 cycles would take past the plan's 25 minutes. With the model's pump currents doubled in a scratch copy of the tt table, the model's runs against the tt settling and transistor runs of 2026-12-24 read 35.0% on the settling and 44.7% on the period step, so the comparison catches a pump off by a factor of two.

With the reference at 60% duty at tt (`signoff sim benches/search.toml loop_duty60 --corner tt`, outside CI) the bench stopped on b564250, because the settling deck's operating-point limits, then set at every corner, left its operating point unsolved. The figures below are pieced from the settling run rerun alone on 52c337d and the transistor run of the stopped bench, measured by the bench's own steps (runs of 2026-12-24, behavioural and schematic). The model drives its reference at 40% duty in both.

| Figure at tt | 40% duty | 60% duty |
|---|---|---|
| settling run: first error, largest error over the last 20 cycles | 427.6 ps, 2.39 ps | 427.3 ps, 3.19 ps |
| model against the settling run, and against the period step | 14.0%, 8.2% | 13.96%, 13.45% |
| nine output intervals, peak to peak | 0.76 ps | 0.75 ps |
| output duty cycle, supply power | 52.75%, 3.53 mW | 52.75%, 3.53 mW |
| output edges a cycle, corrections against the error | 9, 0 of 4 | 9, 0 of 7 |

The model's bias follows the sampled circuit: a replica part that follows vctl through one pole, a trim stepped once a reference period toward C_s·f_ref·vctl, and the output copy's pole between the trim's diode and the stage gates (model/README.md). A period step leaves vctl and the replica alone, so it reaches the model's line only after the first long period, as on transistors. After the step at tt the transistors corrected 2.5, 8.0 and 7.1 ps in the first three cycles. Without the output pole the model corrected 6.9, 7.5 and 4.6 ps, and the period step read 20.7%, 13.1% and 18.3% at tt, ss and ff (doc/failures/model-output-copy-pole.md). With it the fitted pole is 354, 478 and 254 ps and the period step agrees within 8.3%, 8.0% and 8.5% (loop bench runs of 2026-12-26). With the former two-pole fit of the bias the period step missed at tt and ff by 39.0% and 54.8%. The intervals spread by 0.77, 0.47 and 1.90 ps with no mismatch, against 2.27, 1.14 and 4.58 ps before the stage-gate copy and the local band bits and 4.96, 3.66 and 26.7 ps on the former bias. The rest at ff, with stage 6 long and stage 8 short, is not traced (doc/failures/intervals-gate-kicks.md).

The whole settling on transistors at tt on the present blocks (`make lock`, that is `signoff sim benches/search.toml lock --corner tt -j 1`, run of 2026-12-24 on bb65278, schematic, with the controller RTL co-simulated; the run on the tree of 4121e38 of the same blocks gave the same figures) started 426 ps from lock in band 9, searched for 22 cycles, acquired for 30 and was locked for 28. Over its last 20 cycles the phase error stayed within 0.79 ps, with nine output edges in every cycle, 3.53 mW, a duty cycle of 52.76% and intervals spreading by 0.74 ps. Against the model with the output pole on the tables of 2026-12-24 it agrees within 13.6% on the settling and 7.9% on the period step (the model runs of the bench's agreement on that run's recorded errors; the model without the pole gave 13.7% and 18.2%). The settling run took 3491 s of one thread and the step run 2730 s, so the whole settling stays outside CI. Its first error after the period step, less the pre-step mean, was -19.4 ps. The run on the tree of e974e3f, before the stage-gate copy, held 0.83 ps with intervals of 2.24 ps. Before that, the run on the former pump groups, with band 11 held, searched for 22 cycles, acquired for 45 and was locked for 13. It held 16.5 ps over its last 20 cycles at a loop gain of 0.109 (loop bench run of 2026-12-23, doc/cases/rebuilt-blocks.md).

The model bench (`signoff sim signoff/mdll.toml model --corner X -j 1`, here the runs of `make model-params` of 2026-12-24 on the bias with its stage-gate copy and the stage with local band bits, with the bias's output pole, whose fits are committed as model/params/) gives these model figures. Every parameter is fitted from schematic block runs at the corner. The bench runs its block runs side by side, at most four at a time, each on one thread in a folder of its own. The middle band's stair and the drift runs start as soon as the 500 MHz scan has chosen the band, and the bench counts the parameters of the committed table that differ from its own fit by more than one part in a million (row model_table). The pump ratio falls with the band group (DR-31): bands 0 to 3, 4 to 11 and 12 to 31 are groups 0, 1 and 2. The search rounds the middle of c_lo and c_hi up (DR-23).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| middle band at 500 MHz (c_lo, c_hi), pump group | 9 (5, 12), 1 | 3 (1, 4), 0 | 13 (7, 18), 2 |  |
| lock vctl | 0.388 V | 0.378 V | 0.422 V |  |
| line slope at the lock point | 3.03 ps/mV | 1.73 ps/mV | 3.81 ps/mV |  |
| pump current at the lock point (up, down) | 101, 97 µA | 139, 135 µA | 48.6, 47.1 µA |  |
| closed-loop bandwidth, the model's kick at the middle band | 24.2 MHz | 15.2 MHz | 11.5 MHz | 8 to 25 MHz |
| loop gain a, with the input buffer term | 0.208 | 0.141 | 0.151 | 0.12 to 0.22 budget |
| first-order estimate of the bandwidth from a, from the static line slope and the pump current without the bias's own dynamics (the closed loop is faster at ss) | 18.6 MHz | 12.1 MHz | 13.0 MHz |  |
| relock from standby, wake count 12, with acquire_preset at vmid (reset value) | 34 cycles | 37 cycles | 32 cycles | at most 50 |
| bias wake in the model | 5 cycles | 9 cycles | 3 cycles | at most 10 |
| bias fit: replica ratio and pole, trim gain a period and pole, rms of the step | 1.254, 1.24 ns, 0.429, 0.37 ns, 0.0067 | 0.645, 1.74 ns, 0.258, 0.02 ns, 0.0054 | 1.817, 1.04 ns, 0.628, 0.84 ns, 0.012 |  |
| output copy's pole | 354 ps | 478 ps | 254 ps |  |
| detector reset and retime window in the model | 39.4 ps, 25 ps | 47.1 ps, 25 ps | 34.6 ps, 25 ps |  |
| drift margin at 50 °C either way | 9.57% | 5.33% | 13.8% | at least 1% |
| model assertion failures | 0 | 0 | 0 | none |

The closed-loop bandwidth row is the model's own kick at the middle band, the measurement of the loop bench (the model bench's measurement on the committed tables, run of 2026-12-25 on b0fc885). The model bench also prints the first-order estimate (loop_bw_estimate_mhz) from the static slope and the pump current. The bias fit's trim delay came out at zero at every corner, and its trim pole carries the lag. A wake into a band that held lock reads it once at vhi, so the model connects the pump 27 cycles after the wake at every corner and then acquires. Before that change the kept band was read at vlo and vhi and relock took 46, 55 and 44 cycles (doc/failures/relock-confirmation.md). At ss the present stage puts T in the middle of band 3, in pump group 0, where the loop gain is 0.141. The loop bench holds band 2 at ss, also in group 0.

The range rows read the model bench's own scan of every band at vlo and vhi with the bias clocked at 500 and at 300 MHz (DR-46), which the fit uses as well. The line bench (`make line CORNER=X`, that is `signoff sim signoff/mdll.toml line --corner X -j 1`) makes the same scan with one stage between true neighbours and the pump's input diode in place of the pump, and stays outside CI for design and the crossings. On the same tree, before the bias's stage-gate copy and the local band bits, the two agreed within 0.12% on every figure (runs of 2026-12-24). The model bench figures below come from the present blocks (`make model-params`, 2026-12-24) and the line bench figures from those earlier runs, which were not repeated. They are not equal, because the model bench holds each code for two reference periods where the line bench holds it for three at 500 MHz and two at 300 MHz, wakes the bias over two slots where the line bench gives it 120 ns, and loads ibias with the pump cell.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| output range, model bench (300 MHz low end, 500 MHz high end) | 1.404 to 7.659 GHz | 1.287 to 5.494 GHz | 1.398 to 9.307 GHz | 2.7 to 4.5 GHz covered |
| output range, line bench | 1.406 to 7.677 GHz | 1.288 to 5.488 GHz | 1.399 to 9.371 GHz | |
| least overlap of adjacent bands, model and line bench | 83.39%, 83.17% | 70.92%, 70.63% | 88.26%, 87.98% | at least 10% |
| largest band span, model and line bench | 1.4839, 1.4809 | 1.3329, 1.3312 | 1.5849, 1.5812 | at most 2 |
| least band span, model and line bench | 1.3405, 1.3394 | 1.1939, 1.1927 | 1.4912, 1.4943 | at least 1.222 (plan) |
| largest adjacent step, model and line bench | 5.78%, 5.84% | 5.67%, 5.72% | 5.98%, 6.04% | 7% (plan) |
| order violations | 0 | 0 | 0 | none |
| code 0 after code 31 against after power-up (line bench) | 0.011% | 0.005% | 0.023% | |

With the wire load doubled to 0.3 fF (`signoff sim signoff/mdll.toml line --corner tt --at cwire=0.3e-15 -j 1`, run of 2026-12-23, schematic) the codes stay monotonic at tt (no adjacent code out of order, largest step 5.82%), with range_low 1.402 GHz, range_high 7.676 GHz, band_overlap 83.3% and band_span 1.484, all met.

The static phase error is untrimmed, so the pfdcp bench runs at ss with 20 fixed seeds of threshold offsets (15 mV over the root of the fins) on every device of both reference gates and input buffers, the R0 dummy, the taps, the detector and the pump. On the present blocks its worst seed gives 13.30 ps against 10 ps, missed, and the run with no offsets 0.22 ps, with a sigma of 4.99 ps over the seeds (`MDLL_PFDCP_RUNS=7 signoff sim signoff/mdll.toml pfdcp --corner ss -j 1`, run of 2026-12-24 on the tree of 65de047, schematic, doc/cases/pfdcp-mismatch.md). The former run's draw gave 8.18 ps with a sigma of 4.22 ps; the deck's devices changed, so each seed draws anew, and a worst of 20 under 10 ps wants a sigma of about 4.5 ps or less. The replica path's sigma was 2.50 ps against the plan's 1.6 ps. The oneshot bench runs in the spec check at tt, ss and ff on a short reading deck: the macro without the combiner and output buffer, each tap loaded with the combiner's own input gates, with the codes that bracket T taken from the committed model table. It reads 0 of 16 signs wrong at tt and ss and 2 of 16 at ff, where code 8 at 300 MHz and vlo, 0.6 ps early in the table, reads late by 4.17 and 6.18 ps (`make oneshot CORNER=X`, runs of 2026-12-24 on the present blocks, schematic, doc/cases/oneshot.md); the former whole-macro deck gave the same signs, and 4.06 and 5.63 ps at that reading. The first-edge deck's 500 MHz halves read the first edge after three idle cycles within 4.78 ps of the steady one at tt and within 8.38 ps at ff (runs of 2026-12-24, first_edge in signoff/pending). The logic bench (model, run of 2026-12-23) made 467 checks with no failure on the fits of all three corners. The Icarus reset test leaves no output unknown.

`make crossings` (runs of 2026-12-25 on the present blocks, schematic) runs the block benches at ss and −40 °C, at ff and 125 °C at 0.665 V and at the corner's 0.735 V, and at ss and ff with the passives at the other extreme, and the loop bench at the three supply and temperature crossings; doc/crossings.md holds every figure. Every judged block row is met there but static_phase_error, 11.3 to 14.9 ps at the worst of 20 seeds. The loop holds nine edges a cycle and meets power at all three, misses intervals at all three (1.42, 1.26 and 1.41 ps) and the duty cycle at ff and 125 °C (53.09% and 53.24%), as at ff, and misses the closed-loop bandwidth at ff, 0.665 V and 125 °C (80.4 MHz). At ff with the passives at 1.15 the pfdcp deck stops on its time step in 17 of its 21 runs and gives no figure. signoff refuses the passive crossings of seven block decks, and runs with the one passive each deck accepts stand in (doc/failures/crossing-passives-refused.md).

## Blocks

| Block | Devices | Function |
|---|---|---|
| refgate | 6 | NAND2 and inverter, gates and squares the reference (three instances) |
| dstage | 58 | two current-starved inverters at 16 times the first cut's fins, each with a 5-bit bank of transmission gates whose off capacitors are tied to the node's idle level, and local complements and copies of the band bits, so a band wire sees one inverter gate a stage (fifteen instances: two per input buffer, nine in the line, two dummies) |
| tapbuf | 4 | two-inverter side tap (26 instances, the three dummy taps of each input buffer loaded as a combiner input) |
| combiner | 84 | nine NAND2 pulse gates, three NAND3 and a NOR3 with rotated stacks |
| outbuf | 6 | three tapered inverters into 100 fF |
| pfd | 70 | static tri-state detector with a resistor reset delay |
| cp | 61 | current-steering pump with a replica-servoed sink, an input copy of three legs selected by band group (bands 0 to 3, 4 to 11 and 12 to 31), dummy-node buffer, presets and loop capacitor |
| bias | 215 | sampled V-to-I (ramp copy of the starve current, ping-pong ramp capacitors, integrator at vctl, two flying capacitors onto a held gate whose switch phases and complements turn over together), replica preset for the wake, an output device and diode for the trim and a matched copy with 2 pF that drives only the stage gates, 2 pF on vbn, preset ladder |
| retime | 78 | sign arbiter with a decision latch, and the window flop |

The controller synthesises to 975 generic cells with 149 flops, all with asynchronous reset, three of them on the falling edge, and no latch (`make rtl-synth`, Yosys with read_slang). Its area on the kit's cells comes with the flow.

## Block figures

Each figure comes from the block's own testbench on the schematic. The bias figures were made on the rebuilt sampled bias with the stage gate load at 16 times the former fins (`signoff sim signoff/mdll.toml bias --corner tt`, runs of 2026-12-22, doc/cases/bias.md, where the other corners stand). The other figures come from `signoff sim signoff/mdll.toml BENCH --corner X -j 1` at tt, ss and ff: the pump bench's from runs of 2026-12-24 on the pump resized for mismatch with wire on the bench's own nets, the pfd and retime figures from runs of 2026-12-24 with the gate capacitors on their delay nodes (doc/cases/delays-wire.md, where the runs at 0.3 fF stand too), the combiner's at tt and ss and gate_phase at tt from runs of 2026-12-23 on the rebuilt blocks (doc/cases/rebuilt-blocks.md), and the other figures from runs of 2026-12-22 on the cells as they then were. The stage bench's band_order of 0 at every corner is repeated by the runs of 2026-12-23. The Row column names the project row in signoff/mdll.toml that gates the figure in CI, at the corners where the plan binds it.

| Block | Figure | Value at tt | Budget |
|---|---|---|---|
| bias | stage current against 32·C_s·f_ref·vctl, worst of vlo, vmid, vhi at 300 and 500 MHz | -3.3% | 5% |
| bias | stage-current spread over the nine T/9 windows, 500 and 300 MHz | 0.65%, 0.69% | 1% |
| bias | settling after a 20 mV control step, 500 and 300 MHz | 5, 6 cycles | |
| bias | wake from bias_en to I_s and the stage currents within 2%, worse rate | 7 cycles | 10 |
| gate_phase | first line edge when en_line rises in the high phase | 296 ps early, 502 ps runt | |
| gate_phase | first edges with the enables 40 ps apart in the high phase | 40.0 ps apart | |
| combiner | duty cycle, edges per reference cycle, 4.5 GHz | 50.8%, 9 | |
| combiner | rise and fall at clk_out, 4.5 GHz | 20.7 and 19.5 ps | 33 ps |

| Bench | Figure | tt | ss | ff | Budget | Row |
|---|---|---|---|---|---|---|
| gate_phase | line gate against replica gate on one reference edge, the line gate opened in the low phase before it | 0.00 ps | 0.00 ps | 0.00 ps | 1 ps at tt | gate_match (tt) |
| cp | up and down mismatch, worst of vlo, vmid and vhi | 0.79% | 3.41% | 4.84% | 5% at tt | pump_match (tt) |
| cp | pump current over the bias reference current I_s at vmid, bands 4 to 11 | 5.47 | 5.32 | 5.56 | 2.9 to 8.8 | pump_ratio (tt, ss, ff) |
| cp | pump current at vmid | 103 µA | 104 µA | 96 µA | | |
| cp | preset error after two cycles | 3.6 mV | 11.4 mV | 0.5 mV | | |
| pfd | reset pulse with equal inputs | 39.5 ps | 47.4 ps | 34.6 ps | 30 to 60 ps | reset_pulse (tt, ss, ff) |
| retime | sign bias (skew at which the sign flips) | 0.9 ps | 1.6 ps | 0.6 ps | 3 ps at tt | sign_bias (tt) |
| retime | lock window | 25.5 ps | 27.5 ps | 25.5 ps | 15 to 35 ps | lock_window (tt, ss, ff) |
| pfd, retime | reset pulse, window and sign bias with the wire at 0.3 fF | 45.4, 27.5, 0.9 ps | 56.6, 29.5, 2.1 ps | 38.2, 26.5, 0.6 ps | as above | |
| pfdcp | static phase error, worst of 20 mismatch seeds (no mismatch) | | 13.30 ps (0.22 ps), missed | | 10 ps at ss | static_phase_error (ss) |
| combiner | spread of the nine pulse-start paths, 4.5 GHz | under 0.01 ps | under 0.01 ps | under 0.01 ps | 1 ps at tt | pulse_paths (tt) |
| combiner | output rising edges in one reference cycle, 4.5 GHz | 9 | 9 | 9 | 9 at ss | pulse_survival (ss) |
| stage | codes not slower than the code below, vmid, 500 MHz | 0 | 0 | 0 | none | band_order (tt, ss, ff) |
| stage | least and largest adjacent step | 1.67%, 5.51% | 1.79%, 5.64% | 1.92%, 5.80% | 7% largest (plan) | |
| stage | stage delay of code 0 and code 31 | 136.5, 386.8 ps | 188.4, 546.0 ps | 116.8, 340.9 ps | | |

The pump ratio's band is the plan's loop-gain budget carried to the pump. The loop gain is a = α·β·C_s/C, with C_s/C of 0.059 to 0.065 (the model tables' fitted sampling capacitor over the loop capacitor at the three corners), so a mirror ratio off by a factor of two takes a out of the plan's 0.12 to 0.22 at the middle bands. The pump bench selects band 4, in group 1 (bands 4 to 11). Under 20 fixed seeds of offsets on the pump, the bias's pump copy and its ramp device (`make pump-seeds CORNER=X`, runs of 2026-12-24, schematic, doc/cases/pfdcp-mismatch.md) the ratio spreads by 19.1% sigma at tt and 11.5% at ss. The highest seed gives 7.46 at tt and the lowest 3.94 at ss. The script scales the committed table's loop gain at the loop band's pump group by each seed's ratio over the nominal one. On the present tables (the tt run of 2026-12-24 on the tree of a14b6f8, 0.204 at a ratio of 5.48) the highest seed gives a = 0.277 and 25.9 MHz at tt, still over 25 MHz, and the lowest 0.120 and 10.2 MHz. The ss seeds scaled to the present ss table (0.179 at 5.32) give 0.133 and 11.3 MHz at the lowest. The preset error at ss misses the pump bench's own 5 mV bound (preset_ok), which no row gates (doc/failures/crossing-cp-xss_cold.md). The stage bench holds vctl at vmid through the pump's mid preset gate and steps the band code every two reference periods at 500 MHz, after 20 periods for the bias to wake (60 until 2026-12-23; every code's delay moved by at most 0.006%), with the stage between a stage and a stage and their taps as in the line. Its least step is the carry from code 15 to 16, where the bank history of DR-29 shows. The two gates and the nine pulse paths are equal to the solver's rounding, because the two gates carry the same load and the combiner's stacks are rotated (doc/failures/combiner-stack-skew.md).

## Bench times

CPU time of one run on one thread, user and system, from `/usr/bin/time` around `signoff sim signoff/mdll.toml BENCH --corner X -j 1 --out build/rows/BENCH-X` (runs of 2026-12-22 on this machine, with other runs beside them; the stage bench's are of 2026-12-23, from `/usr/bin/time` around ngspice on the bench's deck with 20 wake periods, six runs on the eight cores; so a time can move by a third between two runs). In CI the benches share eight cores, and signoff runs each one only at the corners where a row takes its figures.

| Bench | Rows | Corners in CI | tt | ss | ff |
|---|---|---|---|---|---|
| gate_phase | gate_match | tt | 78 s | 76 s | 82 s |
| cp | pump_match, pump_ratio | tt, ss, ff | 100 s | 104 s | 113 s |
| pfd | reset_pulse | tt, ss, ff | 48 s | 43 s | 46 s |
| retime | sign_bias, lock_window | tt, ss, ff | 30 s | 35 s | 35 s |
| combiner | pulse_paths, pulse_survival | tt, ss | 24 s | 30 s | 34 s |
| stage | band_order | tt, ss, ff | 332 s | 338 s | 335 s |
| line | range_low, range_high, band_overlap, band_span | tt, ss, ff | 1582 s | | |
| spacing | edge_spacing, reference_spur | tt | 4961 s in 45 runs, 3083 s of wall time at two runs at a time (run of 2026-12-24) | | |

On the rebuilt bias and the 16-times stage (runs of 2026-12-23 with other runs beside them), the loop and oneshot benches took this much CPU, as ngspice and the bench count it. The model bench's figure is its wall time, beside up to sixteen other runs on the eight cores.

| Bench | Corners in CI | tt | ss | ff |
|---|---|---|---|---|
| loop, two-run form: bias pre-run and transistor run | tt, ss, ff | 464 s, 1536 s | 475 s, 1208 s | 473 s, 2012 s |
| loop, two-run form on the present blocks: bias pre-run, transistor run and ngspice settling run (runs of 2026-12-24) | tt, ss, ff | 457 s, 1613 s, 1236 s | 439 s, 1343 s, 1083 s | 456 s, 2126 s, 1360 s |
| loop, whole settling at tt, band 11 (make lock, outside CI): settling and step runs | | 4497 s, 3678 s | | |
| loop, whole settling at tt, band 9 (make lock on bb65278, outside CI): settling and step runs | | 3491 s, 2730 s | | |
| model, wall time | tt, ss, ff | 5341 s | 5397 s | 5765 s |
| oneshot, former whole-macro deck (runs of 2026-12-24 on the present blocks) | | 5106 s | 4184 s | 9418 s |
| oneshot, short reading deck: bias settling and reading runs (runs of 2026-12-24) | tt, ss, ff | 582 s, 1920 s | 589 s, 1805 s | 1254 s, 2308 s |

Each fault was planted in a copy of the tree (patch -p1) and its bench run there at each corner.

| Fault | Row | Bench | tt | ss | ff |
|---|---|---|---|---|---|
| pump_mirror_x4 | pump_ratio, 2.9 to 8.8 | cp | 9.15, missed, 138 s | 5.52, met, 118 s | 14.7, missed, 142 s |
| band_bits_swapped | band_order, none | stage | 15 codes, missed, 329 s | 15 codes, missed, 287 s | 15 codes, missed, 349 s |
| logic_no_vhi_confirm | logic_bench | logic | 399 s for the bench on the clean tree, no corners | | |

On the rebuilt blocks (runs of 2026-12-23 on patched copies at tt and ff) the mirror fault gives a pump ratio of 10.57 and 15.70 and the band-bit fault 15 codes out of order at both. The mirror fault does not move the pump ratio out of its band at ss. Its 1-fin diode needs 0.55 V on ibias there, against 0.41 V for the 4-fin diode, which leaves the bias block's pump copy 0.12 V from the supply and puts it in triode, so the pump current rises from 96 to 128 µA instead of four times (ngspice runs of the pump bench's first 61 ns at ss on both trees, 2026-12-22). signoff's fault check needs one item that the fault turns from passing to failing, which tt and ff give.

Before these rows the two faults reran the model bench and the line bench at three corners, and the line bench alone takes 1582 s at tt. They now rerun the pump and stage benches, about 400 s and 970 s of one thread over the three corners. The block rows add about 1800 s of one thread to the spec check, in runs of at most seven minutes, while its length of 2386 s in the last CI run is set by the loop and line benches. With the logic bench's 399 s, the fault check holds about 1800 s of one thread in runs of at most seven minutes, against 1328 s of wall time for the last CI run's fault check. That run took 4624 s in all. The clean-clone run of ead62a7, which also held the spacing bench (4421 s of one thread at tt, in 57 runs of about 80 s, four at a time) and had two search runs on transistors beside it, ended in SIGNOFF ERROR after 5400 s of spec check, because the model bench at ss passed its 90-minute time-out (doc/failures/ci-spacing-time.md). The spacing bench now runs outside CI (`make spacing`). Without the spacing bench, the CI run of c06c898 passed in 4558 s, and the clean-clone run of e0e3a2a (2026-12-22) in 4598 s, of which 4157 s were the spec check and 362 s the fault check. On the rebuilt bias and the 16-times stage, the clean-clone run of 1062660 (2026-12-23) passed in 7190 s, past the plan's 90 minutes, and that of 1361c11 (2026-12-23), with ten benches at a time, the loop bench starting from the model table's lock point and the stage bench's shorter wake, in 5330 s: 4920 s of spec check, which the model benches end at 76 to 82 minutes, and 332 s of fault check (doc/failures/ci-spacing-time.md).

On the resized pump (runs of 2026-12-24 on patched copies at tt and ff) the mirror fault, a 4-fin input diode against the 16 fins its copies assume, gives a pump ratio of 14.66 and 18.30, and pump_ratio catches it (doc/cases/pfdcp-mismatch.md).

The clean-clone CI run of e974e3f (2026-12-24, empty HOME, CI=true, nothing else on the machine) took 3183 s: 67 s of unit tests, 2868 s of spec check and 238 s of fault check. The line bench no longer runs in CI, because the range rows read the model bench's scan (DR-46). The model benches ended the spec check at 43 to 48 minutes of wall time each, the loop benches at 28 to 40 minutes, and the pfdcp bench's 21 runs at ss took 1308 s of wall time at four at a time. The CI run of bb65278 (2026-12-24), the commit that closed the rebuilt line and its bias, passed in 3692 s when it landed; its per-bench times were not kept.

The clean-clone `.ci/run` of 78ce610 (2026-12-26, empty HOME, CI=true, nothing else on the machine) took 6038 s and exited 0 with SIGNOFF OPEN: 106 s of unit tests (375 passed), 5581 s of spec check (34 of 41 items passed, every failure on the pending list) and 344 s of fault check (PASS, 3 of 3). The loop benches ended at 57 to 69 minutes and the model benches at 52 to 61; the one-shot benches, moved from niceness 10 to 0 by hand at minute 50, ended at 78 to 84, and the spacing and pfdcp benches at niceness 10 at 93 and 92 (doc/failures/ci-spacing-time.md). The landing run of a842be7 exited 2 after 7034 s, and its kept output does not name the failing item. The clean-clone `.ci/run` of 9812339 (2026-12-26, empty HOME, CI=true; for its first 17 minutes two ngspice runs of a design study ran beside it) took 6553 s and exited 0 with SIGNOFF OPEN: 117 s of unit tests (373 passed), 6149 s of spec check (34 of 41 items passed, every failure on the pending list) and 278 s of fault check (PASS, 3 of 3). The pfdcp and spacing benches ended at 76 and 77 minutes, the one-shot benches at 81 to 95, the model benches at 84 to 93 and the loop benches at 92 to 105, ff last, 7 minutes inside its 110-minute limit. The run of f955897 took 6072 s and ended on the loop rows at ss, whose settling run the bench then read as failed on a pivot warning (doc/failures/loop-settling-pivot.md), and those of 4fd6023 and 91a64a9 took 6900 s and 5944 s, all past the plan's 90 minutes (ci_time in signoff/pending).

The clean-clone `.ci/run` of 91a64a9 (2026-12-24, empty HOME, CI=true) exited 0 after 5944 s: 85 s of unit tests, 5578 s of spec check (SIGNOFF OPEN, 33 of 40 items passed, every failing item on the pending list) and 272 s of fault check (PASS, 3 of 3). It held the ngspice settling runs, the spacing bench and the three one-shot benches, fourteen long benches at sixteen at a time. A loop bench at 60% duty ran beside it at niceness 19 until about minute 65, when it passed its time-out, and a second one at niceness 10 from minute 71 to 86, when it was stopped. The spacing bench ended at 56 minutes (4949 s of one thread), the one-shot benches at 56 to 65 minutes (2510, 2331 and 3295 s), the loop benches at 63 to 77 minutes (settling runs 1362 s and 1174 s at tt and ss) and the model benches, whose block runs at niceness 10 waited for the cores, at 89 to 95 minutes. The pfdcp bench at ss passed its 30-minute time-out, so static_phase_error has no figure in that run; its time-out is now 60 minutes. The whole run is past the plan's 75 and 90 minutes (ci_time in signoff/pending).

## Edge spacing under mismatch

The spacing bench (`make spacing`, here `MDLL_SPACING_RUNS=2 signoff sim benches/spacing.toml spacing --corner tt -j 1`, run of 2026-12-24 outside CI) gives these figures from the schematic of the 16-times stage at the committed table's middle band 9, on the blocks before the pump's resize (the pump is off in this bench). Every device of the input buffer, line, taps, combiner and output buffer takes a threshold offset of 15 mV over the root of its fins, over 20 fixed seeds, and each seed's line delay is set to one period on vctl through the real bias (doc/cases/spacing.md). The run of 2026-12-22 at band 11 gave 8.5 ps, and the first cut's line 31.5 ps.

| Figure | Value | Limit |
|---|---|---|
| worst peak to peak of the nine output intervals (seed 6) | 9.89 ps | at most 15 ps (met) |
| median and least over the seeds | 6.60 and 3.26 ps | |
| no mismatch | 2.95 ps | |
| reference spur, worst seed's pattern | −30.0 dBc | at most −35 dBc (stretch, missed) |
| stage delay sigma at 222 ps | 1.71 ps | 1.6 ps budget (missed) |
| line node to output edge, sigma an edge | 0.93 ps | 1.0 ps budget |

| Stage device | Fins | Share of the stage delay variance |
|---|---|---|
| first nmos starve | 128 | 50% |
| first inverter nmos | 32 | 24% |
| second inverter pmos | 48 | 13% |
| second pmos starve | 128 | 12% |
| all others | | under 1% |

## Search on transistors

The search runs (`make -j 2 search`, that is `signoff sim benches/search.toml search500 --corner tt` and `search300`, runs of 2026-12-22 on the schematic of the former bias and the first-cut stage, and the 500 MHz run again on 2026-12-23 on the rebuilt bias and the 16-times stage) close the whole macro on transistors at tt with the controller co-simulated and the band override off, so the logic reads the line's own first edges to choose the band. Each starts from a bias settled at vlo and the acquire preset of the register's reset value (vmid). The table band is the middle band that the committed model table of tt puts T in, from its line delays at vlo and vhi at the run's reference rate.

| Figure | 500 MHz | 300 MHz |
|---|---|---|
| codes read in the search | 15, 7, 3, 5, 6, then 16, 8, 12, 14, 15 | 15, 7, 11, 9, 8, then 16, 24, 28, 26, 25 |
| band chosen (table band, its c_lo and c_hi) | 10 (11, 7, 15) | 17 (18, 10, 25) |
| cycles of search, of acquire, and from acquire to lock | 157, 27, 27 | 152, 23, 23 |
| phase error over the last 20 cycles, largest | 0.08 ps | 0.53 ps |
| output edges in each reference cycle, last 20 | 9 | 9 |
| nine output intervals, peak to peak | 5.17 ps (221.4 to 224.6 ps) | 46.9 ps (347.9 to 394.8 ps) |
| supply power in lock | 0.81 mW | 0.63 mW |
| CPU time of the run, one thread | 7554 s | 10191 s |

At 500 MHz the readings place c_lo and c_hi each one code below the table (6 and 14 against 7 and 15), because the first edge through an idle line is slower than the line bench's steady delay (DR-37), and the band chosen is one code below the table's. At 300 MHz c_lo reads two codes low (8 against 10) and the band is again one code below the table's. Both runs lock with nine edges a cycle, but at 300 MHz the bias ripple (DR-34) spreads the nine intervals by 46.9 ps with no mismatch, three times the spacing limit. Each run took one thread for two to three hours beside other runs, and CI does not run them.

On the rebuilt bias and the 16-times stage the 500 MHz run (`signoff sim benches/search.toml search500 --corner tt -j 1`, run of 2026-12-23 on the blocks of f7b830d, schematic) read codes 15, 7, 3, 5 and 4 at vlo, then 16, 8, 12, 14 and 13 at vhi, and confirmed band 9, which is the table band (c_lo 5 and c_hi 12, as in the table). It searched for 147 cycles, acquired for 19 and was locked 19 cycles after acquire began, with a largest phase error of 0.19 ps over the last 20 cycles, nine output edges in every cycle, 3.03 mW and a duty cycle of 52.75%. Its nine intervals (222.22, 222.52, 221.37, 222.06, 222.85, 223.33, 222.65, 221.02 and 221.98 ps) spread by 2.31 ps, as in the loop bench at tt. The run took 9749 s of one thread and its bias pre-run 414 s. The 300 MHz run on the present blocks (`make search300`, run of 2026-12-24 on the tree of 17150bb, schematic, with the bias's stage-gate copy and the stage's local band bits) confirmed band 14, which is the table band (c_lo 8 and c_hi 19 in the table). It searched for 147 cycles, acquired for 22 and was locked 22 cycles after acquire began, with a largest phase error of 1.22 ps over the last 20 cycles, nine output edges in every cycle, 2.52 mW and a duty cycle of 52.79%. Its nine intervals (370.00, 370.73, 369.62, 370.02, 370.86, 371.54, 370.99, 369.25 and 370.07 ps) spread by 2.28 ps with no mismatch, against 46.9 ps on the former bias. The 500 MHz run was not repeated on the present blocks.

## Model

The real-number model (model/) holds the line delay of every band against the starve current I = C_s·f_ref·vctl, fitted at a 300 and a 500 MHz bias clock, the input buffer and replica tuning, the pump currents over the control range, the loop capacitor, the detector reset pulse, the retime window, the bias as a replica part, a trim stepped once a reference period and the output copy's pole to the stage gates, and its wake time. It runs around the controller RTL in Verilator, with assertions on lock, band and standby. model/README.md gives its equations and parameters. The model bench (`benches/mdll.py model`) fits it at its corner from its own block runs and counts the parameters of the committed table that differ from that fit (row model_table). The loop bench and the logic bench read the committed tables.

## Not yet measured

The noise budget, the doubled wire loads of every bench but the detector and retime, and the flow are not built, and the model does not take the reference's duty. At the crossings (doc/crossings.md) the blocks miss static_phase_error, and the loop misses intervals, the duty cycle at ff and 125 °C and the closed-loop bandwidth at ff, 0.665 V and 125 °C. The one-shot readings on them miss 2 of 16 at ff and none at tt and ss (doc/cases/oneshot.md). The first-edge deck's 300 MHz half has no figure on them. signoff/pending lists every open row and every part not built, with its reason.
