# Bias current kick on a control step

The reference device that sets I_s also charges the filter capacitor on x, so every change of vctl passed a current of C_x·dx/dt to the line on top of the new C_s·f_ref·vctl.
With 1 pF on x, a 40 mV fall of vctl took the stage current from 45 µA to 17 µA in the next cycle before it settled at 40 µA, and a rise overshot by a similar share (build/work/bx, run v0, tt).
In the closed loop this made the line delay ring with a period of four reference cycles, and with a 1 pF loop capacitor the ringing grew until the detector lost its edge pairing (build/work/lockC1 and lockC2, tt).
x was cut to 100 fF, the sampling ripple that this leaves is filtered by 30 fF at the amplifier output, 1 pF of compensation and two 4 kΩ, 250 fF sections on vbp, and the same step now settles without overshoot in about two cycles with 2 mV of ripple on vbp (run v5).
The smaller x raises the sampled voltage above its mean, so the current stands 12 to 14% above C_s·f_ref·vctl at tt (bias bench, tt), against a 5% budget. The ratio still follows C_s, so the loop gain keeps its cancellation of the passive spread, but the absolute gain is off and the item stays open.
With x small, the series zero of the amplifier (50 kΩ against 1 pF) then left the line current creeping by about 1% every 10 ns for some 50 ns after wake, and the locked loop followed the creep with a steady error of up to 34 ps (signoff sim of the loop bench at tt with that bias). The zero capacitor was cut to 200 fF, and the current then holds within 0.1 µA from 24 ns on (build/work/bx, run w2).
