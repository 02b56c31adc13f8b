# Bias ripple from the reference duty cycle

The continuous switched-capacitor V-to-I drew its charge in two half-size packets, one on each clock phase. With the reference at 40% duty the two packets came 0.8 ns and 1.2 ns apart at 500 MHz, so the sawtooth on the sampled node had a large component at f_ref itself, and the fast amplifier loop passed it to the reference gate (72 mV at f_ref on vbpi). After the two filter sections vbp still carried 9.9 mV peak to peak and the stage current 9% (build run of the bias block with the fifteen-stage load, tt, 40% duty). Averaged over nine windows of T/9 the stage current spread 8.2%, which with a stage delay exponent near 0.55 predicts about 10 ps between the nine output intervals, the pattern seen in the first closed loop. The 50% duty of the former bias bench hid most of it (2.1 mV).

The V-to-I was rebuilt as a sampled loop. Each sampling capacitor takes the whole reference current for one full period, rising edge to rising edge, so the duty cycle never enters the charge. The charge is compared with C_s·vctl once a period on an integrator, and the driver gate is updated once a period through a flying capacitor, so in steady state every node that sets the stage current is constant. The bias bench now runs at 40% duty and prints the windowed stage-current spread at 500 and 300 MHz.

The sampled-loop bias described here was set aside before the lock runs at the corners (bias-sampled-loop.md), and the macro keeps the continuous bias.
