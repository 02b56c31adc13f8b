# Continuous bias losing regulation at ss and -40 °C

In the continuous V-to-I the amplifier compared vctl with the sampled node x through an nmos pair whose tail came from vmid. At ss and -40 °C with vctl at vlo (0.285 V) the pair and tail had no headroom, x settled at 0.38 V instead of vctl, and the stage current stood 45% high and crept for over 20 cycles (probe run, build of the former bias block). This is why the line bench found the bias not awake 15 cycles after the supply ramp at that crossing. The sampled bias keeps a virtual ground at vctl, but its integrator tail hangs from vhi and every measurement is a charge, so a slow amplifier only delays the correction.
