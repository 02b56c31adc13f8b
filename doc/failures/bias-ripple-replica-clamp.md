# Bias ripple with a replica wake clamp

This is the third attempt at DR-17, after the sampled loop (doc/failures/bias-sampled-loop.md) and the filtered continuous bias (doc/failures/bias-ripple-filtering.md). It rebuilt the filtered bias and replaced the fixed o1 precharge, which had left the amplifier slewing for about 19 cycles at ss and -40 °C, by a clamp that tracks corner and temperature. None of it was kept, and spice/bias.sp is unchanged.

The design had the amplifier capacitors ten times larger with Rz a tenth, so the zero stayed near 10 ns while the amplifier gain at f_ref fell tenfold. The amplifier tail was copied from I_s at a half. A 200 fF capacitor from vctl to oz carried a control step to the driver gate at once. For about 7 ns after enable, an RC delay of en held oz at a diode copy of the driver and vbf and vbp at a diode copy of the gate diode. It added 18 devices and about 2.3 pF.

The stage-current spread (largest minus smallest mean stage current over the nine T/9 windows of a settled cycle, over the mean, worst of vlo, vmid and vhi) came from a scratch copy of the bias bench with its fifteen-stage load and the reference at 40% duty through 200 Ω. The bench rows came from `signoff sim signoff/mdll.toml bias` at each corner and at the two cold and hot crossings. All are schematic runs of 2026-12-21.

| Corner, reference | Spread, present bias | Spread, third attempt |
|---|---|---|
| tt, 500 MHz | 8.4% | 1.3% |
| tt, 300 MHz | 22.4% | 4.3% |
| ss, 500 MHz | 1.1% | 0.3% |
| ss, 300 MHz | 6.0% | 1.1% |
| ff, 500 MHz | 23.3% | 5.3% |
| ff, 300 MHz | 39.2% | 16.1% |

Only ss at 500 MHz came under the 1% that the 1 ps interval goal needs. Each sampling packet leaves a 180 to 200 mV sawtooth on x, which reaches o1 through gm·Rz, and at ff and 300 MHz the two 1 ns output sections cut it only about sevenfold. Every further cut cost settling or wake. With Cp at 1.2 pF the ff spread at 300 MHz fell to 5.3%, but I_s at vlo was still 65% low at the end of the wake at ss and -40 °C. At 2.4 pF with o1 also clamped it fell to 3.3%, and the tt wake grew to 10 cycles. One and a half times the output capacitors gave 9.8% and a tt settling of 5 cycles instead of 3.

The clamp brought other costs. At ss and -40 °C, I_s at vlo was still 12% low 20 ns after enable, because a low o1 starves the copied tail and the amplifier slews at about 1 mV/ns. The clamp current is set by a resistor, so the stage current overshot by 11% during the wake at ff and 22% at ff, 125 °C and 0.665 V. G moved by +12% at ff. The vctl capacitor loads the 1.5 pF loop capacitor, and its precharge pushes about 56 fC into vctl at enable. The bench drives vctl from a source and can't show either effect.

The ripple comes from the switched-capacitor sampling itself, and three filters placed after it have now failed on wake or settling at one corner or another. A further attempt has to take the ripple out where it is made, for example with a sampling capacitor charged from a held copy of I_s so that x never sees a packet, rather than by filtering it afterwards.
