# Reworked bias and stage set aside

Two reworked blocks met part of the plan on their own benches and were not kept in the macro.

The sampled-loop bias (a full-period sampling capacitor pair, an integrator at vctl and a flying capacitor onto the driver gate) cut the stage-current spread over the nine T/9 windows from 8.2% to 0.3 to 0.9% at 500 MHz, which predicts 0.4 to 1.1 ps between the output intervals against the 7.4 ps of the continuous bias (bias bench at 40% duty, tt, ss and ff, schematic). It held G = C_s·f_ref within -4 to +2.6% at vlo and vmid. Its wake took 9 to 14 reference cycles (tt 9 at 500 MHz and 14 at 300 MHz, ff 13, ss at -40 C 13, ff at 125 C and 0.665 V 12 to 14), over the 10-cycle row, because the driver gate restarts from vmid, and the line bench still saw the code-0 delay creep by 1 to 2.7% during its runs.

The four-fin stage with a transmission-gate bank met the band plan where the bias had settled: spans of 1.35 to 1.72, adjacent steps under 5.7%, monotonic codes at every corner and crossing that ran (line bench, schematic). It also raised the line slope to about 4.3 ps/mV at tt, so the model bench read a bandwidth of 36 MHz there with the present pump and capacitor.

Together the two blocks added about 430 devices, and the closed loop with the logic co-simulated cost 32 s of CPU a reference cycle at a 2 ps step against 23 s, so the settling run would have needed about 50 minutes at tt, twice its budget. With the time left for this release, the continuous bias and the two-fin stage were kept, and the ripple (DR-17), the wake at the crossings (DR-18) and the band plan (DR-19, DR-22) stay open with these figures as the first attempt at each.
