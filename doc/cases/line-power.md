# Power by block on the 16-times stage

The deck benches/line_power.sp runs the line path, the replica path, all tap buffers, the combiner, the output buffer into 100 fF and the bias, each block on its own supply source, with the bias at vmid and band 10, next to the middle band 11 at tt.
The detector, the pump and the retiming flop are left out, as are the band-bit drivers.
The supply currents are averaged from 40 to 60 ns, after the bias has woken.
The line ran at 209.6 ps a stage (1.89 ns for nine stages at a 2 ns reference period), so the combiner made nine pulses a cycle, close to lock at 4.5 GHz.

The figures come from the schematic at tt (`signoff sim signoff/mdll.toml line_power --corner tt -j 1`, 2026-12-22), with the bias's output stage scaled by 16 as an interim.

| Block | Power (mW) |
|---|---|
| line path, replica and dummies (fifteen stages, two reference gates) | 1.070 |
| tap buffers (26) | 0.052 |
| combiner | 0.014 |
| output buffer into 100 fF | 0.259 |
| bias, with its ladder and the always-on reference buffer | 1.353 |
| total of these blocks | 2.749 |

The total is well under the 20 mW of the specification. The first cut gave 0.82 mW for the whole macro in lock, so the 16-times stage adds about 2 mW.
