# Detector and pump bench bias start

Started from the operating point, the bias block took about 20 ns to settle, because its filter node charges only through the switched capacitor and the series zero of the amplifier is slower still.
The static phase error at ss then followed the bias, with 1.18 ps for a sweep centred 9 ns into the run and 0.39 ps for one centred 13 ns in (build/work/pfdcp, runs i_ss and j_ss), so a short run did not measure the settled loop.
The bench now sets the filter node, the amplifier output and the zero node to their settled values at each corner with .ic, taken from 80 ns runs of the bias block at vctl = vmid, and the same sweep then gave 0.24 ps (run k_ss). Those values belong to the bias revision of that time, not to the present one (pfdcp_start in signoff/pending).
A run at another supply takes the values of the nearest corner supply and may settle more slowly.
