# Reference gate opening against the reference phase

The scratch deck build/work/cases/gate_phase.sp drives the reference pin at tt through 200 Ω (40 ps edges, 500 MHz, 40% duty) into the line and replica reference gates, each loaded by a band 6 stage biased at vmid from the stand-in, with every enable raised through an inverter driver.
Reference rising edges cross mid-supply at the gate inputs at 2.520 ns and 4.520 ns, and the three cases run in 29 s (gate_phase.log).

| Case | Reference at en_line | en_pfd (ns) | en_line (ns) | Replica gate edge (ns) | First line gate edge (ns) | Line minus replica (ps) |
|---|---|---|---|---|---|---|
| (a) | high | open | 2.818 | 2.534 | 2.830 | +296 |
| (b) | low | open | 3.718 | 4.534 | 4.534 | 0.0 |
| (c) | high | 2.818 | 2.858 | 2.830 | 2.870 | +40.0 |

An enable that rises while the reference is high opens the gate at once, so the line gate output rises 11.5 ps after en_line instead of with a reference edge and makes a 503 ps runt pulse that ends on the reference falling edge.
An enable that rises in the low phase passes the next reference edge, 13.7 ps after it at the gate output and exactly with the replica gate.
With both enables in the high phase and en_line 40 ps after en_pfd, the first gate edges differ by 40.0 ps, which a one-shot sign reading adds to D - T, so the enables must change only while the reference is low.
