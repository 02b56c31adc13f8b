# First edge through an idled line at ss with a pmos first bank

The first bank of the stage sits on mid, which idles high while the line is stopped, and the second on out, which idles low.
A bank capacitor behind an on nmos switch on mid crept towards vdd while the line idled, so the first edge after an idle had more charge to remove than a steady edge (DR-37, doc/failures/oneshot-line-delay.md).
A first bank on pmos switches with local complements of the band bits keeps an on capacitor at vdd however long the line idles, and an earlier study found the first edge within 0.82 ps of a steady edge at tt but 15.2 ps at ss.

## Cause

The pmos switch passes the high level of mid and not the low one.
On the falling edge of mid the capacitor side of the switch is its source, and its gate drive falls with the capacitor voltage, so near mid-supply the switch conducts weakly at ss and the capacitor lags mid.
The nmos switches of the second bank do the same on the rising edge of out, so the rising stage delay takes both lagging halves and the falling stage delay neither.
Every stage then narrows the high pulse of the line.

The first-edge deck (benches/first_edge.sp) on the 16-times stage with this bank (commit 234a100), run at ss with the wake shortened to 10 cycles on 2026-12-22, shows it on the line nodes.
The high pulse of 0.92 to 0.99 ns at P0 narrowed by about 6 ps a stage at code 0, 16 ps a stage at code 10 and 40 to 100 ps a stage at code 31, where P9 lost every edge.
At code 31 the first edge reached P7 28 ps later than the fourth (3958 against 3930 ps), because the falling edge ahead of a steady edge had left the stage's nodes and the lagging capacitors in a different state than the long idle.
At code 10 the gap was 4 ps at P9.

The same deck also showed that a band code changed while the last edges of a burst are still in the line pulls their nodes through the capacitors that the change connects, so the deck changes the code half a period before the gate opens, once the line is empty, as the search does.

## Fix

Both banks use transmission gates on the band bits and their local complements, so an on capacitor follows its node to both rails and the rising and falling delays take the same bank.
An off capacitor is tied to the idle level of its node (vdd on mid, vss on out) by a device of a sixteenth of the switch width.
Left floating, it charged through the off switch towards the idle level while the line was stopped, and the off switch's leakage at 125 °C then moved the first edge (DR-29 found the same leakage moving code 0 by 1% after code 31).
With the ties a bit that closes in an idle line shares no charge with its node.

`signoff sim signoff/mdll.toml first_edge --corner ss` on 2026-12-22 (500 MHz at vlo, schematic) gave these delays from P0 to P9.

| Code | First edge (ps) | Sixth edge (ps) | Gap (ps) |
|---|---|---|---|
| 0 | 1862.63 | 1863.53 | 0.90 |
| 10 | 2899.46 | 2900.29 | 0.83 |
| 21 | 4042.79 | 4042.81 | 0.02 |
| 31 | 5084.20 | 5060.92 | 23.3 |

Code 31 at 500 MHz and ss is 2.5 periods long, with five edges in the line at once, and the search never reads a code that far from T.
Its gap was not traced.
The sixth edge of code 16 fell after the end of that run, which now lasts three periods longer, and the 300 MHz half of the run was stopped for run time, so first_edge_ps was not printed.

`signoff sim signoff/mdll.toml first_edge --corner tt` and `--corner ff` on 2026-12-23 (500 MHz at vlo, schematic, the same blocks) gave these delays from P0 to P9. The 300 MHz halves were stopped for run time.

| Code | tt first (ps) | tt sixth (ps) | tt gap (ps) | ff first (ps) | ff sixth (ps) | ff gap (ps) |
|---|---|---|---|---|---|---|
| 0 | 1571.15 | 1572.35 | 1.20 | 1439.47 | 1440.75 | 1.28 |
| 31 | 4361.69 | 4372.64 | 10.95 | 4109.27 | 4123.57 | 14.30 |
| 10 | 2459.57 | 2465.96 | 6.39 | 2292.82 | 2305.25 | 12.43 |
| 21 | 3447.25 | 3457.19 | 9.94 | 3243.01 | 3249.90 | 6.89 |
| 16 | 3016.18 | 3026.26 | 10.08 | 2818.72 | 2833.97 | 15.25 |

At tt and ff the first edge after the idle is early by 6 to 15 ps at every code but 0, past the 5 ps of DR-37, while at ss it was within 0.9 ps at codes 0, 10 and 21. The early first edge at the faster corners has not been traced: the tied-off capacitors and the bias during the idle are the first places to look.
