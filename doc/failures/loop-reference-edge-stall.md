# Lock run stall on reference edges at ss and ff

At ss, band 1, with a 2 ps step limit, the co-simulated lock run stopped with "timestep too small" (timestep 2.5e-24 s, on a supply branch) at 7.4 ns in both the settling and the period-step run. That instant is the corner of the falling reference edge in the source, during the first one-shot reading. With the reference at 60% duty the run passed it and stopped in the same way at 17.8 ns, again on the corner of a falling edge, in a quiet stretch with the line and the detector idle. At ff the bias run without any logic stopped at 2 ps on the corner of the first rising edge (1.04 ns, on node ref).
Gear in place of trap, the default trtol for XSPICE devices, a minimum breakpoint spacing of 0.1 ps and 1 fs, reference edges moved 0.31 ps off the grid of whole steps, and an S-shaped 40 ps edge in seven segments all stopped at the same corner. A 1.5 ps step limit passed both corners at ss but stopped in the same way at the corner of the rising edge at 22.6 ns.
The loop bench therefore runs ss and ff at a 1 ps step limit, as doc/failures/loop-timestep.md found for ff, which doubles their run time against tt.
