# Reference gate opening against the reference phase

The testbench benches/gate_phase.sp drives the reference pin through 200 Ω (40 ps edges, 500 MHz, 40% duty) into the always-on reference buffer and the line and replica reference gates.
Each gate is loaded by a band 6 stage with its tap buffers, and every enable is raised through an inverter driver.
The stages are biased by the bias block at vctl = vmid, clocked from the reference buffer and loaded by the starve gates of the other thirteen stages and a diode in place of the pump input.
The bias starts from a 1 ns supply ramp and the cases begin at 30 ns, when vbn and vbp have settled (they move by less than 0.4 mV from 28 ns to 42 ns).

The figures below come from the schematic at tt (`signoff sim signoff/mdll.toml gate_phase --corner tt`).
Reference rising edges cross mid-supply at the gate inputs at 30.520, 36.520 and 42.520 ns.
The gap is the first line gate edge minus the replica gate edge of the same reference cycle, and in case (c) minus the first replica gate edge.

| Case | Reference at en_line | en_pfd (ns) | en_line (ns) | Replica gate edge (ns) | First line gate edge (ns) | Gap (ps) |
|---|---|---|---|---|---|---|
| (a) | high | open | 30.818 | 30.534 | 30.830 | +296.0 |
| (b) | low | open | 37.718 | 38.534 | 38.534 | 0.0 |
| (c) | high | 42.818 | 42.858 | 42.830 | 42.870 | +40.0 |

An enable that rises while the reference is high opens the gate at once, so the line gate output rises 11.6 ps after en_line instead of with a reference edge and makes a 502 ps runt pulse that ends on the reference falling edge.
The following reference edge is passed in line with the replica gate.
An enable that rises in the low phase passes the next reference edge, 13.7 ps after it at the gate output and exactly with the replica gate.
With both enables in the high phase and en_line 40 ps after en_pfd, the first gate edges differ by 40.0 ps, which a one-shot sign reading adds to D - T, so the enables must change only while the reference is low.
