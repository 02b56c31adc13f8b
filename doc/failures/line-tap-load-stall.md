# Unloaded tap buffers and the time step

At ff the line bench stopped with "timestep too small" 42.19 ns into its vhi run with a 4 ps step limit, at the line edge of code 2, and the message named node en.
The node in the message was not where the trouble was. With the gate-current model switched off (igcmod = 0 in a copy of the ff card) the run went through, and switching it off for one group of devices at a time placed the stall in the tap buffers alone, not in the bank switches, the stage inverters, the bias or the pump.
The five taps of the bench drove nothing but their 0.13 fF wire load, so the two-fin output inverter switched a node of a fraction of a femtofarad within a few picoseconds, and with the gate current of its devices on that node Newton failed at every step size down to 1e-23 s.
A 0.5 fF load on each tap output, or igcmod = 0 on the output inverter of the tap alone, let the same run finish.

A lone tap buffer at ff on a 150 ps input edge shows the same limit: unloaded it stops at 20 ps and 50 ps step limits, with 0.5 fF on its output it completes at 20 ps, and with igcmod = 0 it completes at every step tried.
A deck of the reference gate, two stages and four taps on a fixed bias stops at a 5 ps step limit with unloaded taps and completes up to 6 ps with loaded ones.

Each tap of the line bench now drives the pulse-gate input it drives in the combiner (an idle 3-fin nmos and 2-fin pmos), and the three dummy taps of the input buffer carry the same load, since in the closed loop nothing else loads them.
The line bench then completes at ff with the 4 ps step limit.
A second limit remains near 8 ps. There the transient stops on a reference or line-clock edge at the refgate input (node ckr or en), with igcmod = 0 as well, so no bench runs above a 4 ps step limit.
