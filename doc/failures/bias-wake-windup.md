# Wake-up taken from a partial period

At bias_en the first sampling capacitor had been charging only since en rose, and the stage gates were still slewing from vdd, so the first measurements read far too little charge. The integrator pushed the driver up by almost its full range, the stage current overshot to 1.5 to 1.8 times its final value, and the wake took 12 to 16 cycles (scratch runs at tt and at ss, -40 °C). Two flops now count the rising edges after en, and until the second one the virtual ground and the integrator output are held at vctl and the driver gate at vmid, so no measurement is taken before a full period of current.

The sampled-loop bias described here was set aside before the lock runs at the corners (bias-sampled-loop.md), and the macro keeps the continuous bias.
