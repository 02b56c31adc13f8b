# Driver gate restarting from vmid after wake-up

When the wake-up hold ends, the integrator voltage is zero, so the first update of the flying capacitor puts the driver gate at vmid whatever the corner and reference rate. The settled gate is 0.33 V at tt and 300 MHz, 0.35 V at tt and 500 MHz and 0.40 V at ss and -40 °C, so the stage current restarts 2.4 times too high at tt and 300 MHz, and about 40% low at ss and -40 °C. The loop then needs 9 cycles at tt and 500 MHz, 14 at tt and 300 MHz and 13 at ss and -40 °C to bring the stage current within 2% (bias bench), over the 10 cycles of the wake budget. Holding the driver gate during wake-up at a replica level, a diode-connected copy of the driver fed with about the mid-range current, and presetting the integrator voltage to the difference from vmid would start every corner within some 20%; this is not yet built.

The sampled-loop bias described here was set aside before the lock runs at the corners (bias-sampled-loop.md), and the macro keeps the continuous bias.
