# Detector and pump bench stalls at ff on the sampled bias

With the sampled bias (DR-34) started settled, the detector and pump bench stops at ff with "timestep too small" 2.62 ns into the run, at the first reference edge through the input buffer (node xinline.xg.nx, then ref), where the same deck on the former bias ran and gave 0.12 ps (`signoff sim signoff/mdll.toml pfdcp --corner ff`, 2026-12-22, schematic). At ss it gives 1.27 ps and at tt 0.09 ps. The static phase error row is judged at ss alone, so CI is not affected, but the crossing at ff, 125 °C and 0.665 V runs this deck. The cause is not yet traced. The bias now loads the reference buffer with an 8-fin clock inverter where it had a 1-fin one, which moves the buffer's edge at the stall, and starting the bias's flops settled as well did not help.
