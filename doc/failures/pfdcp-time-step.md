# Detector and pump bench time step

With method=trap and a step limit of 3 ps or 5 ps the bench stopped with "timestep too small" on the pin node ref, on a refgate internal node or on a static control node, at times that moved with the step, and gear stopped in the same way within the first 100 ps.
Relaxing abstol to 1e-10 let a 5 ps run finish, but the edge times then moved by up to 1.5 ps and the charge per cycle no longer fell on a line against skew, which is useless for a zero crossing.
The bench holds the step at 2 ps with trap and rshunt=1e9, where the charge per cycle is linear in skew within 0.05 fC at every corner (build/work/pfdcp, run k_ss, and the signoff runs in build/signoff/pfdcp.sim.tt and .ff).
The band bits and enables come straight from sources, because their inverter drivers were the first nodes to stall.
At ff the step also stalled about 0.6 ns after clear fell when the copy edge tied the replica edge, so the first compare is taken at twice the skew step and the sweep is centred 1 ps off zero.
