# Reference-rate ripple of the continuous bias

The stage current of the continuous bias spreads by 8.4% at 500 MHz and 21.7% at 300 MHz over the nine T/9 windows of one reference cycle at tt (40.9% at ff and 300 MHz). These figures come from a scratch copy of the bias bench that takes that spread at vlo, vmid and vhi with the fifteen-stage load and the reference at 40% duty through 200 Ω (schematic, runs of 2026-12-21). The loop's interval spread follows from it (DR-17). None of the changes below was kept, and spice/bias.sp is unchanged.

| Change | Spread at 500 / 300 MHz, tt | Result |
|---|---|---|
| x held at each phase end onto a split input pair | 43.6 / 82.8% | a limit cycle of four reference periods, because the hold adds up to a period of delay to a loop whose crossover is near f_ref |
| a third 4 kΩ, 250 fF section on vbp | 300 MHz 8.0% | wake 11 cycles at 300 MHz, because the open filter tail sets the wake |
| three times the capacitor on x | 4.2 / 17.2% | a 20 mV control step overshoots by 55% (doc/failures/bias-step-kick.md) |
| amplifier capacitors ten times larger, Rz a tenth | 300 MHz 2.8% | o1 slews from ground, so the wake takes 16 to 18 cycles |
| the same with o1 and the filter precharged, complementary share switches, the filter resistors bypassed for 8 ns after enable, and the amplifier tail copied from I_s | 0.35 / 0.62% (ff 0.69 / 1.84%, ss 1.48 / 0.60%) | wake 7 to 10 cycles at tt, ss and ff, but about 19 at ss and -40 °C, where o1 settles at 0.349 V and its 0.45·vdd precharge leaves 50 mV that the amplifier slews at 1.6 mV a cycle |

The last change added 18 devices. Its G = C_s·f_ref error is +12.7% at tt and -9.2% at ss, and the stage current overshoots by 73% during the wake at ff. It is the second attempt at DR-17 after the sampled loop of doc/failures/bias-sampled-loop.md. An o1 precharge taken from a replica of the driver, or a slew boost for the amplifier, would be needed at ss and -40 °C, and about 1.5 times the output capacitance for ff at 300 MHz. The line, model and loop benches were not run on any of these changes.
