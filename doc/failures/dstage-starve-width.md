# Delay stage starve width

The first sizing used starve devices six times as wide as the single-fin inverter devices (1.5 times the bias reference), which gave a band ratio D(vlo)/D(vhi) of 1.19 at tt but only 1.10 at ss.
At 125 C and low supply the inverter devices dominate the pull resistance, so the wide starve devices sat deep in triode and barely followed the bias.
The ss bands then stopped overlapping (overlap_min_pct of -48 % in benches/line.sp at ss).
A starve width of four times the inverter width restores a band ratio of 1.14 at ss, at the cost of 1.27 at tt and 1.45 at ff, and the capacitor bank was scaled down so that the code-0 step stays below the ss band ratio.
The final stage keeps that ratio with 8-fin starves on 2-fin inverters, because single-fin inverters gave an estimated stage delay sigma of 7 % against 5 % for two fins.
