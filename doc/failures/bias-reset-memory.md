# Incomplete reset of the sampling capacitors

With two-fin, 40 nm reset switches the 115 fF sampling capacitors were not emptied within the low phase at ss and -40 °C. Each measurement then began from the residue of the one two periods earlier, so the bias loop had a memory of two periods and rang with a period of about twelve reference cycles (scratch run of the bias block with the fifteen-stage load, ss, -40 °C, 500 MHz). Four-fin, 20 nm reset and transfer switches empty the capacitor within the phase, and the ringing at that period is gone. Leakage of the wider switches at 125 °C is covered by the bias bench at ff with 125 °C and 0.665 V.

The sampled-loop bias described here was set aside before the lock runs at the corners (bias-sampled-loop.md), and the macro keeps the continuous bias.
