| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply power in lock at 4.5 GHz into 100 fF (closed loop, schematic) | at most 20 | 4.223 | mW | ff temp=125.0 | 4.223 | 4.223 | met on the schematic |
| largest cycle-by-cycle difference of the detector phase error between the model and the schematic closed loop, after a phase step (settling from a preset error) and a reference period step, as a share of the step | at most 20 |  | % |  |  |  | not measured |
| largest phase error at the detector over the last 20 reference cycles (closed loop, schematic) | at most 10 |  | ps |  |  |  | not measured |
| largest phase error at the detector over the last 20 reference cycles (closed loop, schematic) | at most 10 |  | ps |  |  |  | not measured |
| phase error at the detector on the first compared edge, so that the lock run starts out of lock | at least 100 |  | ps |  |  |  | not measured |
| fewest output rising edges in a reference cycle over the last 20 cycles (closed loop, schematic) | at least 9, at most 9 | 9 | edges | ff temp=125.0 | 9 | 9 | met on the schematic |
| most output rising edges in a reference cycle over the last 20 cycles (closed loop, schematic) | at least 9, at most 9 | 9 | edges | ff temp=125.0 | 9 | 9 | met on the schematic |
| output duty cycle in lock (closed loop, schematic) | at least 47, at most 53 | 53.236 | % | ff temp=125.0 | 53.236 | 53.236 | missed on the schematic (stretch) |
| peak to peak of the nine output intervals in lock with no mismatch, the output's own rising edges in one cycle, the ninth the wrap to the next cycle's first (closed loop, transistor run of the loop bench, schematic) | at most 1 | 1.4055 | ps | ff temp=125.0 | 1.4055 | 1.4055 | missed on the schematic |
| closed-loop -3 dB bandwidth at a 500 MHz reference, from the line delay's answer to 4 fC drawn from vctl in mid-cycle in lock against the same run without it, read against its own DC value with a geometric tail (transistor runs of the loop bench, schematic) | at least 8, at most 25 | 11.456 | MHz | ff temp=125.0 | 11.456 | 11.456 | met on the schematic |
