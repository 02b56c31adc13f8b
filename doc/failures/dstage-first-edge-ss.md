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

At tt and ff the first edge after the idle is early by 6 to 15 ps at every code but 0, past the 5 ps of DR-37, while at ss it was within 0.9 ps at codes 0, 10 and 21.

## Early first edge at tt and ff

A starve device's gate charge changes while it conducts.
At tt, with vbn and vbp at the bench's vlo levels, an nmos starve device takes 0.53 fC from vbn as its node sn rises by the 0.185 V of a transition, and a pmos one 0.68 fC from vbp as sp falls by 0.2 V.
An edge entering the line therefore pulls vbn up and vbp down through the bias's output resistance, and gives the charge back when it leaves the line's end.
In steady running the edges entering and leaving balance, but the first edge after an idle runs with edges entering behind it and none leaving ahead of it, so both its starve gates are stronger than for a steady edge.
The gap grows with the number of edges that enter during the first edge's transit, which is why code 0 (one line delay under a period) shows about 1 ps.

The probed copy of the first-edge deck at tt and 500 MHz (build/trace, ngspice by hand on the signoff netlist, 2026-12-23, schematic) shows it on the bias nodes.
At code 31 the period mean of vbp was 0.35 to 0.41 mV above 319 mV in the three periods after the gate opened and 0.53 to 0.56 mV in the next three, and vbn 0.66 to 0.74 mV above 345 mV against 0.53 to 0.55 mV, with spikes of about 1.8 mV on both at each edge entering the input buffer.
Just before each stage's input edge, the stage's own nodes (bank capacitors, starve nodes, band bit complements) differed by at most 0.1 mV between the first and the sixth edge at code 10, and vctl, the band bits and the held gate g moved by 0.1 mV at most.
At code 31 the out node and its on capacitors had not quite settled from the previous falling edge (2.7 mV above vss), which makes a steady edge slightly earlier and accounts for the 2.2 ps that remains with the bias isolated.
The runs below, all on the same deck at codes 0, 31 and 10, separate the paths (first edge minus the sixth, so a negative gap is an early first edge).

| Variant | Code 0 (ps) | Code 31 (ps) | Code 10 (ps) |
|---|---|---|---|
| as built | -1.20 | -10.94 | -6.39 (signoff run) |
| line starve gates from a 5 ns low-pass copy of the bias outputs (diagnostic only) | +0.17 | +2.19 | +0.46 (second edge) |
| 4096-fin mos capacitors on vbp and vbn | -0.77 | -11.23 | -4.41 |
| 12288-fin mos capacitors on vbp and vbn | -0.76 | -10.04 | -4.04 |
| ramp device gate on a 5 ns low-pass copy of vbp | +1.14 | -14.72 | -4.15 |
| output device gate on a fixed source, no trim | -1.38 | -10.03 | -4.29 |
| charge-balance caps at 0.5 times the starve gate charge | -1.13 | -8.80 | -5.01 |

Decoupling does not help, because a kick's area on the node is the charge times the output resistance whatever the capacitance, and the fill lasts a line delay, far longer than any practical time constant there.
The bias loop's trim is not the cause either, since the gap stays with the ramp device blind to the line or the held gate replaced by a fixed source.

## Fix for the early first edge

Each stage balances the charge with four capacitors between a starve gate line and the starve node of the other inverter, which moves the other way in the same transition (vbn to sp1 and sp2, vbp to sn1 and sn2).
Capacitors matching the starve gate charge (2.65 and 3.7 fF) left gaps of 1.0, 6.7, 3.3, 7.3 and 7.5 ps at codes 0, 31, 10, 21 and 16 at tt, and the gap fell in proportion to the capacitor, so the stage carries 2.5 times that (6.6 and 9.25 fF).
The 500 MHz halves of `signoff sim signoff/mdll.toml first_edge --corner tt` and `--corner ff` on 2026-12-23 (schematic) then gave these delays from P0 to P9. The 300 MHz halves were stopped for run time, so first_edge_ps is not printed.

| Code | tt first (ps) | tt sixth (ps) | tt gap (ps) | ff first (ps) | ff sixth (ps) | ff gap (ps) |
|---|---|---|---|---|---|---|
| 0 | 1545.17 | 1545.74 | -0.57 | 1384.16 | 1377.49 | +6.67 |
| 31 | 4344.46 | 4345.02 | -0.56 | 4068.27 | 4069.14 | -0.87 |
| 10 | 2432.99 | 2430.33 | +2.66 | 2251.43 | 2261.51 | -10.08 |
| 21 | 3416.15 | 3414.36 | +1.79 | 3200.35 | 3195.04 | +5.31 |
| 16 | 2996.37 | 2999.78 | -3.41 | 2779.07 | 2775.49 | +3.58 |

Every code is within 5 ps at tt, but at ff codes 0, 10 and 21 are not, with code 0 now late, so the balance depends on the corner and one capacitor value does not hold it.
The capacitors also load the starve nodes and speed the stage, by 1.7% at code 0 and 0.4% at code 31 at tt and by 3.8% at code 0 at ff, so the line bench, the band plan and the model tables have to be run again on this stage.
The ss corner, the 300 MHz halves and the one-shot bench were not run on it.

This stage is kept in the history as commit a100065 and is not in the macro's cells, which stay as they were until the stage has had its line, loop and model runs at every corner.
The intervals in lock spread for the same reason, kicks of the line's own edges on the shared vbp and vbn (doc/failures/intervals-gate-kicks.md), so a lower output resistance of the bias at the stage gates, or a line run before each reading, is the route that does not depend on the corner.

## On the present blocks

With the stage's local band bits and the bias's stage-gate copy (2 pF on vbp and vbn behind the output copy), the first-edge deck's 500 MHz halves (`signoff sim signoff/mdll.toml first_edge --corner tt -j 1` and `--corner ff`, runs of 2026-12-24, schematic) read the first edge early by 0.18, 4.43, 1.86, 1.78 and 4.78 ps at tt and 0.26, 8.38, 5.31, 3.30 and 7.49 ps at ff at codes 0, 31, 10, 21 and 16, against 1.2 to 11.0 and 1.3 to 15.3 ps on 2026-12-23. tt is within 5 ps at every code; ff still misses at codes 31, 10 and 16. Both runs passed signoff's 30-minute time-out in the 300 MHz half, so the deck printed no first_edge_ps.
