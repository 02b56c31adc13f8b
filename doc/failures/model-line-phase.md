# Line edges against the bias clock phase

With 4 ns slots and the bias clocked at 300 MHz, each line edge left at a phase of the reference 0.2 periods later than the one before. The starve current ripples at the reference rate, so the delay of one code moved by about 1.5% with that phase, and code 0 measured at the start and the end of a scan differed by 1.1% at tt and ss, which voided the runs. The slots of the model bench are now two reference periods long, so every edge leaves at the same phase, as the line's own edges do in the loop.

At ss the delays still drifted by 1.4% over a 130 ns scan at 500 MHz as the bias kept settling. Each scan now repeats code 0 at its end, and the delays between the two are brought to the later value on a straight line in time; a drift over 3% voids the run.
