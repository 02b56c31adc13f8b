# Closed-loop time step

With a 4 ps step limit the closed loop stopped with "timestep too small" on the reference pin, on a control driver or on a tap node, with trap and with gear, at the moment the detector reset cleared up and dn (build/work/lockA, tt, 67.65 ns).
The retime bench at 4 ps stops the same way at ff, and removing the retime cell from that bench lets it finish, so the stall comes from the detector outputs and the cells they drive rather than from the pin.
Neither a larger gmin, more Newton iterations per step, looser tolerances nor a shunt on every node moved it.
The loop bench holds trap with a 2 ps step limit, at which the retime bench completes at tt and ss. At ff only a 1 ps step completes, so the closed loop at ff needs the 1 ps step and about twice the run time.

On the rebuilt bias and the 16-times stage the lock runs take a charge tolerance of 1e-16 C (doc/failures/loop-bias-edge-stall.md). With it the two-run form's runs at ss go through at a 2 ps step with trap (loop bench run of 2026-12-23). At ff trap stopped the bias pre-run at 1.84 ns on node ref ("timestep too small"), so ff takes gear, as tt does, and the bias pre-run takes the corner's method and the same tolerance. The ff runs at 1 ps had passed the bench's 90-minute time-out beside other runs.
