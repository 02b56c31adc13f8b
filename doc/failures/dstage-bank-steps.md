# Delay stage bank steps

The first bank used an exact binary ladder of 0.4 fF units on a 2.2 fF fixed load (single-fin inverters), and the first code step was 1.16:1 at tt, above the 1.128:1 limit.
The LSB switch adds channel charge that is large next to its capacitor, and the stage delay grows sublinearly with load, so the low bits were worth up to 20 % more delay per unit than the MSB.
Each capacitor is now trimmed by its measured step (0.32, 0.84, 1.84, 3.79 and 7.6 fF on the final two-fin stage), and the unit was reduced until the code-0 step at ss fell well below the ss band ratio.
The line bench now shows a code-0 step of 1.09:1 at tt, ss and ff, and every step at tt and vlo lies between 138 ps and 179 ps of line delay.
