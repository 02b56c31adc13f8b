# Model's bias answered a period step within the cycle

The model took the sampled bias as a two-pole step response to C_s·f_ref·vctl. Its fast pole (0.67 ns at tt, weight 1.17; 0.56 ns at ff, weight 1.41) followed a change of the reference period within the same cycle, while the circuit's replica does not see the period at all and its trim answers only once the long period has ended. After the loop bench's period step from 500 to 495 MHz the model corrected 11.3 ps in the first cycle at tt where the transistors corrected 3.6 ps, and the model against transistors read 39.0% at tt and 54.8% at ff against 20% (loop bench runs of 2026-12-23).

The model now follows the circuit, with a replica part that follows vctl through one pole and a trim stepped once a reference period through a pole of its own (model/README.md). The model bench fits both to its bias block run, and the step fit's rms fell from 0.106, 0.022 and 0.182 of the step to 0.0094, 0.0074 and 0.015 at tt, ss and ff. On the tables of `make model-params` (2026-12-23) the period step agrees within 11.7%, 10.2% and 9.2%, and the clean-clone CI run of 4cb076e printed the same (doc/cases/rebuilt-blocks.md).

The former fit also handed least_squares times in seconds, where its finite-difference step (at least about 1.5e-8 for any value under one) is far coarser than a pole of a few nanoseconds, so the poles were poorly determined. The new fit works in units of the period.
