# Preset ladder width

A wider preset ladder was tried for the tuning range, with vlo at 0.414 and vhi at 0.743 of the supply (Rl1 to Rl4 of 350, 300, 275 and 725 ohm) in place of 3/7 and 5/7, and vmid unchanged.
That puts vlo at 0.275 V at ss and vhi at 0.546 V at ff, outside the 0.28 V to 0.52 V over which the bias amplifier and the pump replica are designed to track vctl.
At ff and 500 MHz the code-0 span rose to 1.97, where the ladder ratio alone would have given about 1.79, so the bias current left C_s f_ref vctl at the ends of the range. The 300 MHz spans run some 6 % above the 500 MHz ones at ff, which would have put the slowest bands past the 2:1 limit.
The ladder stays at 3/7 to 5/7 of the supply, and the range comes from the stage (dstage-inverter-width.md).

The four-fin stage with the transmission-gate bank was set aside for the run time of the closed loop (bias-sampled-loop.md), and the macro keeps the two-fin stage with the nmos bank.
