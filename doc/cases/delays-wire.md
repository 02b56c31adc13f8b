# Detector reset and lock window against wire load

The detector reset pulse and the retime lock window each take part of their delay from a resistor into a capacitor.
In both cells the capacitor is the gate of a 24-fin nmos_lvt with source, drain and body on vss, placed beside the gates that the node drives.
On the falling edge, which starts the reset and the window clock, that gate is in inversion and gives 1.15 fF at ss, 1.39 fF at tt and 1.75 fF at ff (a 0.7 V step through 10 kΩ at each corner's temperature).
The capacitance rises as the threshold falls, while the resistor and the gates speed up, so the RC delay moves against the gate delays over the corners.
A `{1f*cscale}` capacitor would instead spread as rscale times cscale, 1.83 times from ff to ss (doc/failures/pfd-wire-delay.md).

| Node | Resistor | Capacitor | Gates on the node | Wire share, falling edge (tt, ss, ff) | Wire share, rising edge (tt, ss, ff) |
|---|---|---|---|---|---|
| pfd abr (reset delay) | 9.5 kΩ·rscale | 24-fin nmos gate | 5-fin pmos, 2-fin nmos | 8.3%, 11.1%, 5.7% | 12.2%, 15.3%, 9.1% |
| retime obr (window delay) | 12 kΩ·rscale | 24-fin nmos gate | 2-fin inverter | 8.7%, 11.8%, 6.0% | 14.4%, 17.8%, 10.9% |

The wire share is the change of the node's 50% time through 10 kΩ when 0.15 fF·cscale of wire is added, from a scratch deck of each node with its gate loads at the three corners (2026-12-24, schematic).
The rising edge only ends the reset and the window clock, and there the nmos gate is below threshold for most of the swing.

Wider gates around the delays keep the wire on the gate nodes small against their drive.
The reset nand has two-fin pull-downs, since it drives the delay resistor and its capacitor, the reset pull-down of each state node (Nnxr1, Nnxf1) and the pull-up of each output latch (Npyr1, Npyf1) have four fins, and the reset pull-up Npr1 has five.
In the retime cell the delay inverters, the metastability filter, the grant gating and the decision latch have two fins and the arbiter three.
With one-fin decision devices, the latch at ss with 0.3 fF of wire did not close before the detector outputs fell, and a 10 ps lead of up left sign low.

## Runs

Every figure below is from the schematic of the cells of 96409d8, runs of 2026-12-24, one bench at one corner at a time:

    signoff sim signoff/mdll.toml pfd --corner X -j 1
    signoff sim signoff/mdll.toml pfd --corner X -j 1 --at cwire=0.3e-15
    signoff sim signoff/mdll.toml retime --corner X -j 1
    signoff sim signoff/mdll.toml retime --corner X -j 1 --at cwire=0.3e-15

| Figure | Limit | tt | ss | ff | tt, 0.3 fF | ss, 0.3 fF | ff, 0.3 fF |
|---|---|---|---|---|---|---|---|
| pfd.reset_pulse_ps | 30 to 60 ps | 39.48 | 47.37 | 34.55 | 45.38 | 56.60 | 38.23 |
| retime.win_ps | 15 to 35 ps | 25.5 | 27.5 | 25.5 | 27.5 | 29.5 | 26.5 |
| retime.sign_bias_abs_ps | at most 3 ps at tt | 0.875 | 1.625 | 0.625 | 0.875 | 2.125 | 0.625 |
| retime.hold_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd.clr_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd.gain_p5, gain_m5 | | 0.898, 1.305 | 0.899, 1.336 | 0.890, 1.290 | 0.880, 1.296 | 0.884, 1.328 | 0.877, 1.285 |
| pfd.gain_p20, gain_m20 | | 0.969, 1.070 | 0.976, 1.083 | 0.967, 1.069 | 0.968, 1.070 | 0.980, 1.089 | 0.964, 1.067 |

Every signed sign bias is positive (up must lead by that much for sign to rise).
The window bisection runs from 10 ps, where win must be set, to 42 ps, where it must not be, and ends 0.5 ps from its last bound only when the flop fails at one end.
Every run ended inside those bounds, so the window flop fired at 10 ps and stayed low at 42 ps at every corner and both wire loads.
Each run took 15 to 28 s of wall time on one core.
Before the change the same benches gave a reset pulse of 42.49 ps and a window of 25.5 ps with a sign bias of 1.125 ps at tt and 0.15 fF.

The retime bench reads sign and win at 0.48 ns and checks the hold from 0.5 ns.
At ss with 0.3 fF of wire, win crosses mid-supply at 0.321 ns for a skew of 20 ps, 0.171 ns after the source edge, so the former reading at 0.32 ns would have taken it for a miss (scratch run of the bench's deck at that one skew).

## Model bench detector deck

The detector deck of the model bench (tools/mdllbench/blocks.py, `detector_deck` and `measure_detector`) was run alone at tt through `blocks.run_detector`, with the tt header that signoff writes and the nine cells of the macro as the netlist.
It gave a reset of 39.36 ps, a window of 25.0 ps and every sign right from 10 ps of skew, in 73 s.
The whole model bench was not run.

## Wire on the other bench decks

The bias and combiner benches, the pfd and retime benches and the detector deck now carry `{cwire*cscale}` on their own nets, and the loop testbench on the nets that the macro does not load itself.
`signoff sim signoff/mdll.toml bias --corner tt --at cwire=0.3e-15` was refused before the change ("the deck of bench bias never uses {cwire}") and starts its run after it, and so does the combiner bench.
Neither was run to the end at 0.3 fF.
At tt and 0.15 fF the bias bench gives 7 cycles of wake (bias_wake_block), 0.61% and 0.69% of spread (bias_spread_500, bias_spread_300), and the combiner bench a path spread of 0.001 ps (pulse_paths) and 9 edges a cycle, all inside their rows.
The loop bench was not run with its new wire.
