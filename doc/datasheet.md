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

LOCK_TABLE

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

BLOCK_TABLE

## Not yet measured

The model, the logic, the noise budget, the mismatch run, the crossings and the doubled wire loads are not built or not run, and no margin at doubled wire loads is given yet. signoff/pending lists every such item with its reason.
