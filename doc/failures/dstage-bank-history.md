# Delay stage bank switch level

With nmos bank switches, a bank capacitor follows its node only up to a threshold below the supply, and near that level the switch conducts so weakly that the capacitor voltage before an edge depended on how long the code had been set.
The line bench sets each code 0.25 ns before its line edge, and at tt code 16 came out 0.8 % faster than code 15 at vlo (3.420 against 3.447 ns), and code 8 only 2.9 % above code 7 against 8.4 % for the step after it, so the steps were uneven wherever a high bit first closed.
The same stage with its bits held by static sources stepped by 3.4 % to 4.9 % from code 15 to code 16 at ss and ff, so the order was broken by the switch and not by the capacitor weights.
When a bit first closed, its capacitor came up from the level at which it had been left, and the charge it took from the high mid node was not yet restored by the starve current at the edge.
The bank now uses transmission gates on local complements of the band bits, so every capacitor sits at the rail before an edge, and the bench sets the code 0.6 ns ahead of the edge.
Each bit is a binary number of one-fin, 0.34 fF units, with its capacitor short by the 0.15 fF wire load of its node, and the codes now step evenly at every corner.

The four-fin stage with the transmission-gate bank was set aside for the run time of the closed loop (bias-sampled-loop.md), and the macro keeps the two-fin stage with the nmos bank.
