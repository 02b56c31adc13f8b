# Output intervals spread by kicks on the shared gates

In lock with no mismatch the nine output intervals spread by 2.32 ps at tt and 4.48 ps at ff in the loop bench, against 1 ps. The spacing setup gives the same picture: the path of the spacing bench (input buffer, line, combiner and output buffer) with the real bias, vctl held through 200 Ω at the level where D = T. All figures below are from the schematic, in hand runs of 2026-12-23 made with a scratch driver that calls tools/mdllbench/spacing.py for the no-mismatch search alone (`nominal`, at tt and ff, charge tolerance 1e-16 at ff as the line runs take it). Bias bench figures come from `signoff sim signoff/mdll.toml bias --corner X -j 1` or from the same deck run by hand with a changed bias cell.

## Diagnosis

The spread sits in the stage delays, not in the taps and combiner. Tap-to-output latency varied by 0.2 ps between the nine edges at tt and 0.35 ps at ff, while the stage delays ranged over 2.9 ps at tt (220.54 to 223.43 ps) and 5.4 ps at ff.

| Run at tt, no mismatch | Peak to peak |
|---|---|
| real bias | 2.96 ps |
| stage gates vbp and vbn on DC sources at their mean levels (diagnostic only) | 1.22 ps |
| the same, and the band pins b0 to b4 on DC sources instead of the kit inverters | 0.30 ps |

At ff the real bias gave 4.98 ps and the DC gates 1.55 ps. So about 1.7 ps at tt and 3.4 ps at ff come from the bias nodes, and most of the rest from the band wires.

The sampled bias's own disturbances were the smaller part of the bias share. In the bias bench at tt, vmid and 500 MHz the held gate jumped by 2.4 mV at every flying-capacitor swap, because the complement of each switch phase was taken from the phase's own input, so the pmos halves let go about 20 ps before the nmos halves. The stage current rose 0.64% and decayed over some 300 ps, twice a period. In the path, however, vbp and vbn rippled by 5.7 mV peak to peak with 0.3 to 0.6 mV at f_ref and 2 f_ref, against 0.85 mV on the bias bench, while the held gate carried no more than 0.18 mV at any harmonic. The stage gates' charge kicks both nodes at every edge through the diodes' 100 Ω, and the input buffers, the replica path and the dummy stages add kicks that do not follow the line's T/9 rhythm. The bank gates of every stage hang on the shared band wires, which the kit inverters drive, and the same kicks reach the wires.

## Attempts

| Change | tt intervals | Bias bench |
|---|---|---|
| phase complements through matched delays | 2.73 ps | spread at 500 and 300 MHz: ff 0.66 and 0.94%, ss 0.14 and 0.27%, ss wake 10 |
| and 2 pF from vbp to vdd and vbn to vss on the shared diodes | 1.29 ps | ff: wake 12 cycles, spread 0.54 and 1.00% |
| the same with 6 pF | 1.18 ps | not run |
| the same with 1 pF | not run | ff: wake 10, spread 0.58 and 1.001% |
| phases and 2 pF on vbn alone, with local band bits in the stage | 1.53 ps at D − T = −0.51 ps, search stopped | ff as the phases alone |
| phases and local band bits, no capacitor | 2.13 ps at D − T = −1.20 ps, search stopped | not run |

The capacitor on the shared vbp diode sits inside the trim loop, because the ramp device takes its gate there. It slowed the trim at ff, where the trim gains most per period, so the 300 MHz wake and spread missed. It was moved to a second output device and diode, matched to the first, which drive only the stage gates. The ramp device, the nmos copy and the pump bias stay on the first diode, so the trim never sees the capacitor. The second output device doubles the gate on the held gate, and the ff wake rose from 9 to 10 cycles, the row's limit. The held-gate capacitor went from 60 to 30 fF, which took it back to 9. The stage's bank nmos halves and ties now take a local copy of each band bit, so a band wire sees one inverter gate a stage.

| Run at tt, no mismatch | Peak to peak |
|---|---|
| bias with the matched phases, the output copy and 60 fF, former stage | 1.40 ps |
| the same with the local band bits | 0.87 ps |
| the same with 30 fF (committed cells) | 0.92 ps |

## Result

| Figure | Before | After |
|---|---|---|
| intervals at tt, spacing setup | 2.96 ps | 0.92 ps |
| intervals at ff, spacing setup (60 fF held-gate capacitor) | 4.98 ps | 1.71 ps |
| bias spread at 500 and 300 MHz, tt | 0.61 and 0.70% | 0.27 and 0.29% |
| bias spread at 500 and 300 MHz, ss | 0.32 and 0.48% | 0.07 and 0.15% |
| bias spread at 500 and 300 MHz, ff | 1.09 and 1.01% | 0.56 and 0.81% |
| bias wake, tt, ss and ff | 7, 10 and 9 cycles | 7, 10 and 9 cycles |
| gain error, worst level and rate, tt, ss and ff | -3.3, -10.2 and -2.7% | -3.5, -9.9 and -2.9% |

The after column is from the committed cells (30 fF held-gate capacitor), but for the ff intervals, which come from commits c2a1ec9 (bias, 60 fF) and 2bdcd49 (stage). With 60 fF the bias bench gave 0.22 and 0.24% at tt, 0.06 and 0.12% at ss with a wake of 10 and a gain error of -10.0%, and 0.46 and 0.75% at ff with a wake of 10. The ff intervals still miss 1 ps, with stage 6 long and stage 8 short as before, which points to kicks still on the bias nodes there, not traced. The second output branch adds 32 I_s of supply current. The loop, line and model benches have not been run on these cells.

These cells are kept in the history as commits c2a1ec9, 2bdcd49 and 00e1679 and are not in the macro, whose bias and stage stay as they were until the new cells have had their line, loop and model runs at every corner and the model tables are fitted on them. The early first edge after an idle line comes from the same kicks (doc/failures/dstage-first-edge-ss.md).

## In the macro

The three cells went into the macro together (62569a9), with the 30 fF held-gate capacitor. In the loop bench's transistor runs (runs of 2026-12-24, `signoff sim signoff/mdll.toml loop --corner tt,ss,ff -j 3` on 4121e38, schematic) the intervals spread by 0.76, 0.47 and 1.90 ps at tt, ss and ff, against 2.27, 1.14 and 4.58 ps before, and the spacing bench's no-mismatch case by 0.92 ps at tt. The bias bench gives 0.27 and 0.26%, 0.07 and 0.15% and 0.49 and 0.70% at 500 and 300 MHz, with wakes of 7, 10 and 9 cycles (doc/cases/bias.md). At ff stage 6 is still long (223.2 ps) and stage 8 short (221.3 ps), so the row stays missed there after the three attempts above. The second output branch raised the supply power at tt from 3.09 to 3.53 mW. The copy's pole lagged the model's stage current behind the circuit's, which the model now holds (doc/failures/model-output-copy-pole.md).
