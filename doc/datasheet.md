# hemclock-multiplier datasheet

The macro multiplies a 300 to 500 MHz reference by nine and drives a 100 fF fabric clock. It is an edge-combining delay-locked loop on ASAP7 low-threshold FinFETs at 0.7 V. Every figure below is from the schematic (transistor netlists with estimated wire loads of 0.15 fF a net and ideal passives), and each names the run that made it. No figure here comes from the model or from an extracted layout, because neither exists yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ref | in | reference clock, 300 to 500 MHz, 40 to 60% duty, only rising edges are used |
| en_line | in | opens the reference into the delay line (change only while ref is low) |
| en_pfd | in | opens the reference into the replica path and the detector (change only while ref is low) |
| clr | in | holds the phase detector cleared |
| pump_en | in | connects the charge pump currents to vctl |
| pre_lo, pre_mid, pre_hi | in | preset vctl to vlo, vmid or vhi (one at a time) |
| bias_en | in | enables the bias, the ladder and the pump mirrors |
| b0 to b4 | in | band code, a higher code is a slower band |
| clk_out | out | fabric clock at nine times ref |
| ref_clk | out | buffered reference, clocks the bias and the control logic |
| sign | out | arbiter decision of the last detector event (1 when the line was late) |
| win | out | 1 when up and dn were both high 25 ps after the first of them rose |
| vctl | analog | control voltage on the 1.5 pF loop capacitor |
| vdd, vss | supply | 0.7 V ±5% |

## Start-up sequence

The control logic is not built yet. In the lock run the control pins are driven from the deck through inverter drivers, in the order the logic is to use. bias_en rises with the supply, the band is set and vctl is preset to the control extreme farther from the period, with clr high and both gates closed. en_line opens in the low phase before a reference edge, the preset is released and the pump is connected at the same time, and one cycle later en_pfd opens and clr falls, so the first comparison is the replica of the next edge against the line copy of this one.

## Performance

These figures come from the closed lock run at tt (`make lock`, that is `signoff sim signoff/mdll.toml loop --corner tt`, and the same bench in the CI run of `signoff run`). The whole macro is transistors at the schematic level, band 6, reference 500 MHz at 40% duty through 200 Ω with 40 ps edges, output into 100 fF.

| Figure | Value | Limit |
|---|---|---|
| phase error at the first compared edge (vctl preset to vlo) | 323.1 ps | at least 100 ps |
| largest phase error over the last 20 cycles | 3.16 ps | at most 10 ps |
| first compared cycle from which the error stays within 5 ps | 10 | |
| output rising edges in each of the last 20 reference cycles | 9 | exactly 9 |
| supply power in lock at 4.5 GHz | 0.83 mW | at most 20 mW |
| output duty cycle | 46.1% | 47 to 53% (stretch, missed) |
| the nine output intervals of the last cycle | 221.0, 223.8, 225.5, 226.2, 224.8, 222.1, 219.4, 217.9, 219.3 ps | |
| P9 - P0 - T in lock | -0.32 ps | |
| CPU time of the lock run, one thread | 1032 s and 1153 s in two CI runs | budget 600 to 1020 s |

The CPU time was taken with the other benches of the CI run sharing the machine, and it is over the budget of 10 to 17 minutes. The step limit of 2 ps that the models need here (doc/failures/loop-timestep.md) and the ten cycles of bias wake-up before the line opens account for most of it.
The intervals are nominal, with no mismatch, and their spread is a systematic pattern of the first-cut line.

## Blocks

| Block | Devices | Function |
|---|---|---|
| refgate | 6 | NAND2 and inverter, gates and squares the reference (three instances) |
| dstage | 18 | two current-starved inverters, each with a 5-bit switched-capacitor bank (fifteen instances: two per input buffer, nine in the line, two dummies) |
| tapbuf | 4 | two-inverter side tap (26 instances) |
| combiner | 84 | nine NAND2 pulse gates, three NAND3 and a NOR3 with rotated stacks |
| outbuf | 6 | three tapered inverters into 100 fF |
| pfd | 70 | static tri-state detector with a resistor reset delay |
| cp | 43 | current-steering pump with a replica-servoed sink, dummy-node buffer, presets and loop capacitor |
| bias | 49 | switched-capacitor V-to-I with an amplifier, filtered mirrors, preset ladder |
| retime | 78 | sign arbiter with a decision latch, and the window flop |

The macro holds 722 transistors.

## Block figures at tt

Each figure comes from the block's own testbench, run as `signoff sim signoff/mdll.toml BENCH --corner tt` on the schematic. The bias and pump figures were made on the final cells. The detector, retime and combiner figures were made on the same cells by the same benches before the bias and pump were reworked, which does not touch these cells.

| Block | Figure | Value | Budget |
|---|---|---|---|
| bias | G against C_s·f_ref, worst of vlo, vmid, vhi | +14.2% | 5% (missed, open as bias_gain) |
| bias | ripple on vbp, peak to peak | 2.1 mV | |
| bias | settling after a 20 mV control step | 3 cycles | |
| bias | wake from bias_en to the stage current within 2% | 8 cycles | |
| cp | pump current at vmid | 116 µA | |
| cp | up and down mismatch, worst over vlo to vhi | 4.7% | 5% |
| cp | preset error after two cycles | 3.6 mV | |
| pfd | reset pulse with equal inputs | 42.5 ps | 30 to 60 ps |
| retime | sign bias (skew at which the sign flips) | 1.1 ps | 3 ps |
| retime | lock window | 25.5 ps | 15 to 35 ps |
| combiner | spread of the nine pulse-start paths | under 0.01 ps | 1 ps |
| combiner | duty cycle, edges per reference cycle, 4.5 GHz | 50.8%, 9 | |
| combiner | rise and fall at clk_out, 4.5 GHz | 20.7 and 19.5 ps | 33 ps |
| gate_phase | first line edge when en_line rises in the high phase | 296 ps early, 502 ps runt | |
| gate_phase | first edges with the enables 40 ps apart in the high phase | 40.0 ps apart | |

At ss and ff the same benches gave a reset pulse of 56.0 and 33.5 ps, a sign bias of 1.9 and 0.6 ps and a lock window of 32.5 and 20.5 ps (pfd and retime benches), and a pump mismatch of 3.0 and 2.0% before the loop capacitor and bias change (cp bench).

## Not yet measured

The model, the logic, the noise budget, the mismatch run, the crossings and the doubled wire loads are not built or not run, and no margin at doubled wire loads is given yet. signoff/pending lists every such item with its reason.
