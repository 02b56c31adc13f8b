# Override confirmation read before the bias followed the preset

To save run time the lock bench first wrote a settle count of 3 and a sign wait of 6 into the logic's reading register. With the bias and stage bank of the netlist at 23:03 (tt, band 7), the confirmation at vlo read late correctly (+535 ps), but the reading at vhi, taken 2.4 cycles after pre_hi rose, compared the replica edge at 25.066 ns with a line edge at 25.079 ns and read late as well, where the line bench gives D(vhi) - T = -405 ps. The bias had not yet followed vctl from vlo to vhi, so the logic failed the overridden band and both lock runs ended in the fail state.
The bench now writes the logic's own reset values (settle count 6, sign wait 10), which adds about 14 reference cycles before acquire to each lock run.
