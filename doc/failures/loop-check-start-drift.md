# Check run drifting after its start in lock

In the two-run check run at ss (CI run of cbb6617, band 2), the phase error over the 11 compared cycles was 50.3, 16.2, 10.6, 5.0, 1.5, −1.2, −3.2, −4.5, −5.5, −6.1 and −6.4 ps, still moving by −0.3 ps a cycle at the end. At ff it started at 31.7 ps and swung to −45.9 ps on the next cycle. The period step compares the two responses after each loses its mean over the 8 cycles before the step, so a drift that goes on through the step is counted as a difference between model and transistors.

The pump is off during the 16-cycle bias pre-run, and the loop capacitor leaked 15 mV at ss in that time. The bench set vctl back to the lock level at the start of the check run, so the bias began 15 mV behind vctl. The pre-run now holds vctl at the lock level through a 200 Ω bench source (Vhold and Rhold in the bias deck of tools/mdllbench/loop.py), and vctl ended within 1 µV of the lock level at ss and ff.

That did not remove the drift. With the hold, the ss check run (`signoff sim signoff/mdll.toml loop --corner ss`) read 33.4, 10.8, 6.4, 3.0 and 0.6 ps, fell to −5.6 ps at cycle 12, and climbed back by 0.17 ps a cycle over the 8 cycles before the step (−4.4 ps at cycle 18). The first comparison is of the line's first pass after en_line rises, about 18 ps slower than the second at ss and 68 ps at ff, and at ss the pump integrates it (vctl rose by 2.3 mV on that cycle). The pre-run also settles the bias with the line idle, and the line only starts to load the bias when en_line rises. At ss the loop gain is about 0.12 a cycle, so the loop takes tens of cycles to settle out these kicks. The causes are inferred from the time course, and no run isolated them. At ff the check run settled at vctl = 0.4163 V, against the lock level of 0.4252 V that the line stair gives for band 10, so it started 43 ps early and settled by about a fifth a cycle, to 0.07 ps at cycle 22 (`signoff sim signoff/mdll.toml loop --corner ff`).

The check run now steps after 18 compared cycles at ss and 22 at ff, and prints check_drift_ps_per_cycle, the slope over the 8 cycles whose mean the comparison removes. It read 0.17 ps at ss and 0.22 ps at ff. At ss the difference from the model grows from 6.5% of the step on the first cycle after it to 15.7% on the twelfth, at about the rate of that drift, so most of step_error_pct at ss is the start transient. At ff the largest difference, 16.7%, is on the first cycle after the step, where the transistors read 16.9 ps and the model 20.3 ps, and what is left of the drift is under 1 ps. Running the line and the detector in the pre-run with the pump off, so that the bias and the bank capacitors settle under the line's load, and correcting the start level by the pre-run's phase error, has not been tried.

On the resized stage (doc/failures/dstage-band-plan.md) band 10 at ff lies near the low end of the band range, and its check run started 251 ps from lock with a drift of 1.0 ps a cycle at the step, which gave 37.6% against the model. The loop bench now holds the middle band 16 at ff, which starts 124 ps from lock and drifts 0.05 ps a cycle, and the period step still differs from the model by 22.1% (loop bench in the CI run of ddc0698). That miss is not the start transient, and its cause is not traced yet.
