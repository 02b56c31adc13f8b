# Reset and window delays hung on wire

The detector reset (33 kΩ) and the retime window (80 kΩ) were resistors into nodes whose capacitance was mostly wire, 0.15 fF against 0.21 fF and 0.08 fF of gates.
With the wire doubled to 0.3 fF the reset pulse was 75.5 ps at ss against 60 ps, and the window 40.5 ps at tt against 35 ps.
At ss the window bisection ended at 10.5 ps, where the flop never fires, and the sign bias was 4.4 ps.

A 1 fF capacitor written `{1f*cscale}` on each node, with the resistors cut to 8.7 kΩ and 15 kΩ, took the wire off the delay nodes but not the spread.
Its RC follows rscale times cscale, 0.72 at ff and 1.32 at ss, a ratio of 1.83, while the pulse row allows 2.0 from the fastest case to the slowest with the gate nodes' own wire added.
The pfd bench gave 34.9 ps at ff and 66.3 ps at ss, and 81.9 ps at ss with 0.3 fF, and the retime bench a window of 37.5 ps at ss.
With stronger reset gates and a 15 kΩ resistor, a scratch run of the detector's first event still gave 31.7 ps at ff and 64.1 ps at ss with 0.3 fF.

The capacitor is now the gate of a 24-fin nmos on each delay node.
Its capacitance on the falling edge is 1.15 fF at ss and 1.75 fF at ff, so the RC holds nearly still over the corners and the wire is 8 to 9% of the node at tt.
The reset nand's pull-downs, the reset pull-downs of the state nodes, the pull-ups of the output latches and the reset pull-up were widened so that the wire on the gate nodes moves the pulse less (9.2 ps at ss from 0.15 to 0.3 fF, against 15.6 ps with the former gates).
With the shorter pulse, the one-fin retime decision latch at ss with 0.3 fF did not close before the detector outputs fell, so a 10 ps lead of up left sign low, and win settled after the bench's reading at 0.32 ns.
The filter, the grant gating and the latch were widened to two fins and the arbiter to three, and the bench now reads its outputs at 0.48 ns.
The reset pulse is 34.6 to 56.6 ps and the window 25.5 to 29.5 ps over the three corners at both wire loads (doc/cases/delays-wire.md).
