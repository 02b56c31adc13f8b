# Bias wake-up under the line load

With the fifteen delay stages on vbp and vbn, the first bias took about 15 reference cycles after en to settle its currents, and the stage currents overshot to nearly three times their final value (build/work/wake/w1.sp, tt, vctl at vlo). The amplifier tail had to charge 500 fF of compensation from ground, x had to charge 1 pF from ground, and vbp slewed through 10 kohm from a one-fin diode that carried only a quarter of I_s. The filter and compensation capacitors were split, with one part of each held at vdd while en is low, so x and oz start close to their settled values, and the diode, its driver and the vbn copy were widened so that both bias nodes are low impedance. A single 4 kohm filter section then passed 13 mV of sampling ripple to vbp at vmid (build/work/wake/w7.sp, tt), so the filter was split into two 4 kohm, 100 fF sections and a 10 fF capacitor was placed on o1.
