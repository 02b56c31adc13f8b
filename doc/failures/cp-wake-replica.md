# Sink lagging the source after pump enable

When en grounded ibias, the mirror and the replica loop, the sink gate had to be charged from ground through the 300 fF replica capacitor by the replica amplifier tail, while the source mirror recovered within a nanosecond. For several cycles after en the source was stronger than the sink, and equal 400 ps up and down pulses moved vctl by 15% to 90% of a down pulse in the second to fourth cycle (build/work/wake/cpx.sp, tt). The mirror, the replica branch and both amplifiers now run whenever the bias does, and en only connects the source and sink gates through pass gates. Two-fin pass gates let the steering edges kick the isolated gates and raised the mismatch at vlo from 4.5% to 5.8%, so they were widened to 24 fins, which gives 4.7%.
