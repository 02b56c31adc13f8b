# Model bench line launch pulse

To shorten the model bench, its line runs were first tried with 3 ns slots and a 0.7 ns launch pulse. At ss with the bias clocked at 300 MHz and vctl at vlo the pulse shrank by about 0.25 ns in each starved stage, and from code 20 upwards it vanished in the second stage, so p2 gave no clean edge. The runs now use 4 ns slots with a 1.5 ns pulse, as the line bench found for the same reason, and the code 31 delay at ss, 300 MHz and vlo (9.5 ns for the line) is measured cleanly.
