# Delay stage tuning range at the slow corner

With two-fin inverters on eight-fin starve devices, a band spanned only 1.20 between vhi and vlo at ss and 500 MHz, against 1.22 needed for ±10 %.
At 125 C and 0.665 V the inverter devices carry a large share of the pull resistance, so the stage delay followed the starve current only as I^-0.35.
Widening the preset ladder from 3/7 to 5/7 of the supply to 0.414 to 0.743 of it was tried first (line-ladder-width.md) and dropped.
The inverter devices now have four fins on the same starve devices, which raises the slow-corner slope to about I^-0.42 with an ideal current bias and keeps the starve current and the bias mirrors as they were.
In the line bench runs that completed (tt, ss and three crossings), the narrowest band then spans 1.35 (ss at -40 C) and the widest 1.72 (tt at 300 MHz).
The fixed capacitor was raised to keep code 0 near 1.65 ns at ss, 500 MHz and vhi, which leaves range_high about 17 % of margin.

The four-fin stage with the transmission-gate bank was set aside for the run time of the closed loop (bias-sampled-loop.md), and the macro keeps the two-fin stage with the nmos bank.
