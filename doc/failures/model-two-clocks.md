# Line delay at two bias clocks

The model first held the line delay against I = C_s·f_ref·vctl with one C_s, taken from the bias block at 500 MHz. On the first model bench runs the two clocks did not fall on one curve: at tt, code 0 took 1833 ps with the bias clocked at 500 MHz and vctl at vlo, but 1611 ps at 300 MHz and vhi, where C_s·f_ref·vctl is the same. The one-curve fit missed by up to 10.7% at tt and 12.1% at ss, and the controller's search in the model chose band 8 where the line runs give band 7. The model now takes an effective C_s at each clock (cs_ff at 500 MHz from the bias block, cs_slow_ff at 300 MHz chosen for the least fit residual) on a straight line in the period. The fit then misses by at most 2.2% at tt and 2.7% at ss, and the model's search agrees with the line runs.
