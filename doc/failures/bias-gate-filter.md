# Gate filter loading the bias loop

With a 2 kohm, 500 fF filter between the reference gate and vbp, the filter capacitor loaded the diode node inside the loop and the phase margin was only 50 degrees at a 73 MHz crossover (build/work/biascp/ac1.sp, tt, with the switched capacitor replaced by 20 kohm). The filter resistor was raised to 10 kohm and the capacitor cut to 150 fF, which isolates the capacitor from the loop and gives 86 degrees at about 130 MHz while the ripple on vbp stays at a few millivolts.
