# Code-0 delay creep in the line bench

The line bench runs every code at vlo and at vhi with the bias clocked at 500 and at 300 MHz, and repeated code 0 at the end of each run to show that the bias had not moved. It failed when code 0 had moved by more than 1%, and then printed no range figures.
That check failed at ss (1.03%) and ff (2.48%), and earlier at tt (1.09%), ss at -40 C and with passives against transistors, while the same stage on an ideal current bias held its delay to four digits. It was first put down to the bias still settling after its wake.

At ss it is not the bias (runs of 2026-12-21, `signoff sim signoff/mdll.toml line --corner ss`). A wake of 120 ns in place of 30 ns left the move at 1.09%, and with the code held at 0 for a whole 500 MHz vlo run the same slots moved by -0.17%.
The last code 0 follows code 31, the first followed power-up. A bank capacitor behind its off nmos switch floats and keeps the level it was left at (doc/failures/dstage-bank-history.md), and at 125 C the off switches leak enough between that level and the stage node to move the edge. Code 0 measured 208.4 ps per stage after power-up, 210.3 ps after the scan's slot of code 31 and 214.7 ps after code 31 held through the wake, at ss, 500 MHz and vlo. Holding code 31 before the first slot, for the wake or for one slot with an edge, therefore moved the check to 2.0% the other way.

The bench now judges the bias by the current of a replica of the stage's starve pair (the same devices, drains at mid-supply, taken out of the idle load so the bias sees the same gates), averaged over the period before the first slot and before the last, with the same 1% limit. The code-0 move is printed as code0_move_pct and not judged. The dependence of a code's delay on the codes before it is a property of the nmos bank, open under band_plan.

The replica check then caught the bias still following a change of control level in the model bench's line runs: 1.1% over the vhi slots at ff after one settling slot in the level stair, 2.1% over the vhi codes of the 500 MHz scan at ss after six, and 2.0% in the ss drift run at 75 C after three. vctl climbs to vhi through the preset switch and the ladder decoupling, and the bias follows with a tail of about 13 ns at ss. The stair now settles each level for three slots, and the scans and drift runs settle vhi for sixteen.
