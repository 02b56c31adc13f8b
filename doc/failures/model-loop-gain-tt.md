# Loop gain at tt with the steeper line

The model bench at tt (first run with the present line) reads a line slope of 4.28 ps/mV at the lock point of band 7, against 2.5 to 2.7 ps/mV for bands 5 and 6 when the 1.5 pF loop capacitor was chosen. With 115 uA of pump current into 1513 fF this gives a0 = 0.325 and a = 0.367 with the input buffer term, so the bandwidth is 36.0 MHz, over the 25 MHz limit, while ss reads 16.5 MHz. The pump fraction or the loop capacitor must follow the line's present gain; the model bench rereads it at every corner.

The four-fin stage with the transmission-gate bank was set aside for the run time of the closed loop (bias-sampled-loop.md), and the macro keeps the two-fin stage with the nmos bank.
