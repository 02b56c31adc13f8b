# Held gate of the sampled bias

The rebuilt bias (DR-34) ramps a copy of the starve current onto a 100 fF capacitor over each reference period, dumps the end value against vctl onto an integrator once a period, and a flying capacitor sets the held gate of the output device that far above a replica gate. Four faults were found and mended on the way, in runs of the bias bench deck on the schematic at tt and ss (2026-12-22).

A single flying capacitor left the held gate floating for the half period in which it took the integrator voltage. The channel charge of its switch moved the gate by 1.1 mV between the two phases, which moved the stage current by 2.3% at tt and 300 MHz. Half-size dummy switches brought this to 1.75%. Two flying capacitors in antiphase, so that one of them always holds the gate, brought the spread to 0.6 to 0.7%.

The replica took about 20 ns to reach its level, because its amplifier slewed a 500 fF pole from vdd and 12 µA charged the held gate and the replica diode. The pole node now shares its charge with a capacitor held at vss in standby, the replica diode carries four times I_s, and a capacitor held at vdd presets the replica gate. The replica is then within 2% of its level one cycle after enable.

With the flying capacitors' bottom plates on a buffered copy of vctl instead of the summing node, the trim rang with a period of about eight cycles, and the stage current still moved by 4% 14 cycles after enable. On the summing node each capacitor comes back with the value it gave the held gate, which damps the trim, and the stage current at tt is within 2% 4 cycles after enable.

Two faults remain. At ss, vhi is 0.475 V, the integrator output must sit about 80 mV above it and the load devices leave saturation near 0.52 V, so the summing node falls about 30 mV below vctl and the stage current stands 10% below 32 C_s·f_ref·vctl at 500 MHz (bias bench at ss, 2026-12-22). Loads widened from 96 to 128 fins gained under one point. The replica current vctl/R differs from C_s·f_ref·vctl by the passive spread and the rate, from 0.61 times at ss and 500 MHz to 1.85 times at ff and 300 MHz, so the trim starts from up to 85% and rings at ff, where its gain per period is highest. There the stage current spreads 1.34% and 1.59% over the nine windows at 500 and 300 MHz and wakes in 11 cycles at 300 MHz (doc/cases/bias.md). The integrator capacitor went from 300 to 450 fF, which lowers the trim per period. At ff the spread fell to 1.09% and 1.01% at 500 and 300 MHz and the wake to 9 cycles, and the control step settles within 9 cycles. The ss wake rose from 7 to 10 cycles, the row's limit, so a larger capacitor is closed. The ss gain error moved from -10.0% to -10.2% (bias bench runs of 2026-12-22, doc/cases/bias.md). A replica referenced to the ramp capacitor, so that its start follows C_s·f_ref instead of 1/R, and a wider integrator output range are the next steps.
