# Sampled bias on its bench

The bias bench (benches/bias.sp) drives the reference through 200 Ω and a 2-fin buffer inverter into the bias clock, and loads vbp and vbn with the starve gates of the fifteen stages of the macro at 16 times the former fins (two 128-fin starve devices per bias node in each stage), as idle kit devices less one starve pair whose drains sit at mid supply. The pump input is a 4-fin diode. The deck runs twice, at 500 and at 300 MHz. Each run wakes the bias at vlo, moves vctl to vmid, steps it by 20 mV and moves it to vhi.

The spread is the largest difference between the nine T/9 window averages of a stage starve current over the last period at each level, as a share of its mean, worst of both starve devices and of vlo, vmid and vhi. The wake is the number of reference cycles from bias_en until I_s and both stage currents stay within 2% of their settled values, worse of the two rates. The gain error is the stage pmos starve current against 32·C_s·f_ref·vctl, worst of the three levels and both rates. The copy of the ramp device with its drain held at vctl reads lower at vhi (down to -27% at ss and 500 MHz), because it sits where the ramp ends. The settling is the number of cycles until the current is within 10% of a 20 mV control step.

All figures come from the schematic. The tt, ss and ff rows come from runs of 2026-12-24 of `signoff sim signoff/mdll.toml bias --corner tt,ss,ff -j 2` on the committed cells of 62569a9, with wire on the bench's own nets: the bias with matched switch phases, a second output device and diode matched to the first that drive only the stage gates with 2 pF on vbp, 2 pF on vbn, and 30 fF on the held gate (doc/failures/intervals-gate-kicks.md). The two crossing rows come from runs of 2026-12-22 of the bias before these changes and before the enable buffer, the clock input resistor and the 450 fF integrator capacitor, with `--corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=0.665`, and are not yet run again.

| Corner | Spread at 500 MHz | Spread at 300 MHz | Wake (500, 300 MHz) | Gain error | Settling (500, 300 MHz) |
|---|---|---|---|---|---|
| tt | 0.27% | 0.26% | 7 (5, 7) | -3.5% | 5, 4 |
| ss | 0.07% | 0.15% | 10 (10, 2) | -9.9% at vhi and 500 MHz, -6.8% or better elsewhere | 4, 6 |
| ff | 0.49% | 0.70% | 9 (3, 9) | -2.9% | 4, 8 |
| ss, -40 °C (former bias) | 0.64% | 0.51% | 9 (9, 6) | -4.8% | 2, 4 |
| ff, 125 °C, 0.665 V (former bias) | 0.85% | 0.64% | 9 (3, 9) | -1.9% | 4, 6 |

The spread rows are met at every corner. Before the matched phases and the stage-gate copy the spread was 0.61 and 0.70% at tt, 0.32 and 0.48% at ss and 1.09 and 1.01% at ff (runs of 2026-12-22), and 1.01 and 0.96% at ff with wire on the bench's nets (2026-12-24): each swap of the flying capacitors lifted the held gate by 2.4 mV, because the pmos halves of the switches let go 20 ps before the nmos halves. At ff the trim gains most per period and starts from a replica current up to 87% high at 300 MHz, so the last period of each level still moves most there. The 450 fF integrator capacitor, up from 300 fF, took the ff wake from 11 to 9 cycles and the ss wake from 7 to 10 cycles. At ss and vhi the integrator output reaches the top of its range, so the stage current stands 10% low there (doc/failures/bias-held-gate.md). The replica preset lifts the stage current 34% over its settled value at tt and 300 MHz and 86% at ff and 125 °C, both within the judged wake.

The detector and pump bench now starts the bias settled at each corner, because from its operating point the sampled bias is still trimming through the 15.7 ns run, and the charge it draws through its input gates read as a static phase error of 89.5 ps at ss. Started settled it gives 1.27 ps at ss against 10 ps (`signoff sim signoff/mdll.toml pfdcp --corner ss -j 1 --out build/pfdcp-ss`, 2026-12-22, schematic), where the former bias gave 0.29 ps.

The bias has 215 transistors against the former 56, so the loop bench's runs cost more per cycle.

The pin en drives one single-fin inverter, and the preset switches and wake flops take a buffered copy. The clock pin reaches the 8-fin input inverter through 2 kΩ, because at ff the reference edge stopped the line bench on its time step (doc/failures/line-ff-clock-edge-stall.md).
