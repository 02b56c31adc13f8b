# Bias amplifier slew at wake-up

The first bias sizing used a single-fin tail on the error amplifier and a 2 pF total of compensation and gate filtering. Its tail current of about 1 uA could not slew the compensation capacitor, so the reference current was still at 3.9 uA instead of 20 uA some 80 ns after en rose (build/work/biascp/tb1.sp, tt). The tail was widened to two fins, the compensation capacitor reduced to 500 fF behind a 50 kohm zero resistor, and the gate filter moved outside the loop, which brought the wake-up under a dozen reference cycles.
