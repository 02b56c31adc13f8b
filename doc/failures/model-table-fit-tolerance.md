# Model table missed by the bias fit's last digits

Row model_table holds every committed model parameter to one part in a million of the model bench's own fit. Two clean-clone CI runs missed it on four bias parameters (bias_replica_ratio, bias_replica_tau_ps, bias_trim_gain, bias_trim_tau_ps), in the sixth or seventh digit. The run of 4fd6023 missed at tt. The run of 1bbdfdb (2026-12-25, 5567 s, exit 2) missed at ss (four parameters) and at one other corner, which the printed part of its log does not name, after the tt table had been refitted from a run at tt alone.

Cause: the least-squares fit of the replica and trim (fit_sampled_bias in tools/mdllbench/fit.py) stopped at scipy's default tolerances of 1e-8. Its minimum is flat along the trim's pole, which sits at its bound at ss. The bias deck gives the same record to the last bit when it is run twice on one machine. But a change of 1e-12 in the record, as from another machine's floating point, moved the replica share at ss by 1.1e-6 and the trim pole at tt by 3e-5. Those moves are over the row's limit.

A parameter on its bound has a second cause. The trim's delay fits to zero at every corner, but the solver leaves it a margin above its bound of zero that comes and goes with the record's last bits (at ff 2.3e-23 s in the committed table and 1.1e-30 s in the next fit). To a relative test those are different values.

Fix: the solver now runs to 1e-12 in step, cost and gradient, and a parameter left within 1e-4 of a bound (0.2 ps for the times at 500 MHz) is set to the bound. There the same 1e-12 change moves the fitted parameters by at most about 1e-7 at tt, ss and ff (bias records of 2026-12-25, schematic), and the fit takes about 8 s instead of 5 to 7 s. A unit test fits a record twice, once with a change of 1e-12, and holds every parameter to 2e-7. With the former tolerances that test fails. A second test fits a trim without delay and finds a delay of exactly zero. The tables at tt, ss and ff were refitted with `make model-params`.
