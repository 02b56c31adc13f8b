# Line bench bias start-up

The first version of the line bench with the bias block started from an operating point at full supply, and the stage biases stayed near their off levels (vbn of 0.13 V at tt) for about 18 ns before the bias woke up and settled at 35 ns to 40 ns.
At DC the switched capacitor draws no current, so the operating point holds the reference device off and only the clocked transient turns it on.
The bench now ramps the supply from 0 V in 1 ns, which starts the bias with its gates near the rails, and vbn is within 0.5 mV of its final value 18 ns after the ramp at tt (build/work/line2/ramp.sp).
The first code slot starts at 20 ns, and the bench repeats code 0 in a last slot and fails if its delay moved by more than 1 %.
