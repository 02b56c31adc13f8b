# Stand-in gates switching early

The first stand-in gates slewed their output toward a target set by the input, through a tanh of the difference with a 20 mV scale. The current reached most of its full value while the input was still about 35 mV short of mid-supply, so every inverter fired about 10 ps early and the line ran 12% fast. The loop then started at −66 ps instead of the expected +180 ps from the vlo preset, which hid the choice of preset. The slew direction is now set by the input's logic level and only the rails clamp it, so the output leaves the rail when the input crosses vdd/2. A 20 ns scratch run of benches/behav/loop_behav.sp showed the fault and the fix.
