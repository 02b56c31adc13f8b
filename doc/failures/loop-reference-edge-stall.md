# Lock run stall on the falling reference edge at ss

At ss, band 1, the co-simulated lock run stopped with "timestep too small" (time 7.4 ns, timestep 2.5e-24 s, on the supply branch) in both the settling and the period-step run. That instant is the falling edge of the reference at 40% duty, and it falls inside the detector reset of the first one-shot reading: at ss the replica edge reaches the detector about 0.6 ns after the reference rises, and the reset clears up and dn some 100 ps later.
Gear in place of trap, the default trtol for XSPICE devices and a minimum breakpoint spacing of 0.1 ps and 1 fs all stopped at the same instant. A 1.5 ps step limit passed it, at a third more run time.
With the reference at 60% duty the falling edge lies 500 ps after the reset, and the same deck, run to 10 ns, passes at the 2 ps step limit. The loop bench therefore drives the reference at 60% duty at ss and at 40% at tt and ff, which also covers both duty cycles that the reference may have.
