# Window flop

The first window flop was a transmission-gate master-slave flop. In the ff run of benches/pfd.sp at the zero-skew event the solution inside its slave loop diverged (the internal node swung to +2.2 V and -2.4 V) and the run stopped.
It was replaced by a flop of clocked inverters, in which no device swaps source and drain. With one-fin clocked inverters the master then settled too slowly, the clock reached the flop first, and the lock window fell below 10 ps at every corner (benches/retime.sp).
A three-fin master pull-up and a two-fin pull-down in the both-high nand bring the master settling to a few picoseconds, and with an 80 kohm window resistor the window is 25.5 ps at tt, 32.5 ps at ss and 20.5 ps at ff.
