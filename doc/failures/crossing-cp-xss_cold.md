# Pump preset and wake at xss_cold

The pump bench at ss with -40 C (`signoff sim signoff/mdll.toml cp --corner ss --at temp=-40`) printed preset_ok = 0 with preset_err_mv = 11.07, and pump_wake_cycles = 4 with an up/down mismatch of 90%, 81%, 54% and 17% in the four pulse pairs after the pump enable. The same bench at ff with 125 C and 0.665 V gave 0.83 mV and no wake cycle. Neither figure has a [[spec]] row, so the run exits 0.

The preset error is not a cold effect. A copy of the run deck with v(vctl) and v(vhi) sampled during the vhi preset showed the same 11 mV at ss with 125 C (11.35 mV, preset_ok = 0). When the vhi preset gate turns on at 141 ns, the 1.5 pF loop capacitor at 3/7 of the supply shares its charge with the vhi tap, which drops from 472 mV to 397 mV at -40 C (460 mV to 384 mV at 125 C), and the tap and vctl then recover together through the ladder. At 145 ns, where the bench takes the reading, vctl is still rising by 11 mV/ns at either temperature and the tap is still 7 mV below its level before the preset. The 5 mV bound is missed because the 4 ns preset window ends before the settling does.

The wake failure is a cold effect. The sink gate (xcp.ng) is set by the replica amplifier, whose tail current comes from ibias. At -40 C the gate is still at 1 mV at 10 ns (114 mV at 125 C), because the bias current, and with it the replica branch, starts later (the source mirror diode xcp.pd is at 605 mV at 10 ns against 457 mV at 125 C). It then rises by about 30 mV/ns as the amplifier charges its 300 fF capacitor. At the pump enable (20 ns) it stands at 246 mV against its settled 464 mV, which it reaches only near 30 ns, so the sink is weak for the first four pulse pairs. At 125 C the gate is within 42 mV at 20 ns and only the first pair misses 5%.
Both items are open. The samples were taken from copies of the run deck in a scratch folder, and the bench and the cells are unchanged.
After the pump took its band groups, the rerun in make crossings gave preset_err_mv = 11.07 and pump_wake_cycles = 3 at ss with -40 C.

After the bias wake mend (doc/failures/bias-wake-window.md), which starts the bias current two cycles sooner, the rerun in make crossings gave pump_wake_cycles = 1 at ss with -40 C, and preset_err_mv = 11.07 as before.
