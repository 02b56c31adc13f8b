# Start of the co-simulated lock run

The logic holds bias_en low in reset and for two clocks after enable is written, and its registers can only be written on clock edges after its two-flop reset synchroniser has released. Written on the reference clock, the five register writes would have left the bias off for about five cycles at the start of a run whose bias was seeded settled, so the run would have begun with a wake of eight or more cycles.
The bench-only wrapper (benches/cosim/mdll_cosim.sv) therefore clocks the logic from a burst of eleven 10 ps setup clocks at time zero and then hands the clock to ref_clk while the reference is low. bias_en is low for the first 150 ps of the run. In a three-cycle run at tt (band 6, vctl at vlo) the starve bias moved by 27 mV at vbn and 37 mV at vbp in that time and was back within 4 mV of its seed after 2.5 ns, well before the first reading.

Two simulator effects were met on the way.
With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the whole circuit, which tightens the time step of every transistor. The lock runs set `xtrtol=7` in .spiceinit to keep the time-step control of the transistor-only loop; the bridges' 20 ps edges and the 2 ps step limit set the digital timing.
The lock runs start from an operating point with every macro node held at its value from the bias run (.ic without uic), because ngspice takes no .ic for the devices' internal nodes (name#di, name#t) and uic would start those at zero. The operating point reaches the floating thermal nodes only by gmin stepping, which prints a singular-matrix warning before "gmin stepping completed"; the bench accepts that warning there and nowhere else.
