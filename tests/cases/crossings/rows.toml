[[spec]]
name = "range_low"
figure = "line.fout_min_ghz"
max = 2.7
unit = "GHz"
about = "lowest output frequency reached by any band"

[[spec]]
name = "range_high"
figure = "line.fout_max_ghz"
min = 4.5
unit = "GHz"
about = "highest output frequency reached by any band"

[[spec]]
name = "range_high_model"
figure = "model.fout_max_ghz"
min = 4.5
unit = "GHz"
about = "highest output frequency reached by any band"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
about = "supply power in lock at 4.5 GHz into 100 fF (closed loop, schematic)"

[[spec]]
name = "model_agreement"
figure = "loop.step_error_pct"
max = 20
unit = "%"
about = "largest cycle-by-cycle difference of the detector phase error between the model and the schematic closed loop, after a phase step (settling from a preset error) and a reference period step, as a share of the step"

[[spec]]
name = "lock_typical"
figure = "loop.lock_error_ps"
max = 10
unit = "ps"
about = "largest phase error at the detector over the last 20 reference cycles (closed loop, schematic)"

[[spec]]
name = "lock"
figure = "loop.lock_error_ps"
max = 10
unit = "ps"
about = "largest phase error at the detector over the last 20 reference cycles (closed loop, schematic)"

[[spec]]
name = "lock_start"
figure = "loop.start_error_ps"
min = 100
unit = "ps"
about = "phase error at the detector on the first compared edge, so that the lock run starts out of lock"

[[spec]]
name = "lock_count"
figure = "loop.edges_per_ref_min"
min = 9
max = 9
unit = "edges"
about = "fewest output rising edges in a reference cycle over the last 20 cycles (closed loop, schematic)"

[[spec]]
name = "lock_count_max"
figure = "loop.edges_per_ref_max"
min = 9
max = 9
unit = "edges"
about = "most output rising edges in a reference cycle over the last 20 cycles (closed loop, schematic)"

[[spec]]
name = "duty_cycle"
figure = "loop.duty_pct"
min = 47
max = 53
unit = "%"
stretch = true
about = "output duty cycle in lock (closed loop, schematic)"

[[spec]]
name = "intervals"
figure = "loop.intervals_pp_ps"
max = 1
unit = "ps"
about = "peak to peak of the nine output intervals in lock with no mismatch, the output's own rising edges in one cycle, the ninth the wrap to the next cycle's first (closed loop, transistor run of the loop bench, schematic)"

[[spec]]
name = "closed_loop_bandwidth"
figure = "loop.bw_mhz"
min = 8
max = 25
unit = "MHz"
about = "closed-loop -3 dB bandwidth at a 500 MHz reference, from the line delay's answer to 4 fC drawn from vctl in mid-cycle in lock against the same run without it, read against its own DC value with a geometric tail (transistor runs of the loop bench, schematic)"
