# Loop bandwidth taken from the first-order estimate

The bandwidth row read the −3 dB point of a first-order sampled loop from the line's static slope at the lock vctl and the pump current (18.6, 12.1 and 13.0 MHz at tt, ss and ff). That formula has no place for the bias's two paths. The replica carries a share ρ of a control step at once (0.65 at ss, 1.25 at tt and 1.82 at ff in the committed tables) and the sampled trim carries the rest a period at a time, so the line answers a control change with a lead-lag. Measured as the closed loop's answer to 4 fC drawn from vctl in lock, against the same run without it, the transistors read 23.6 MHz at ss, nearly twice the estimate. There the response rises for three cycles before it falls. At ff the lead shows as a dip and a second hump (15.8, 14.2, 8.2, 3.8, 2.6, 2.9, 3.4 ps) and the figure is 10.4 MHz (loop bench runs of 2026-12-25, schematic).

A reading at fast transistors, 0.735 V and 125 °C had given 5.7 MHz, with half the correction in a tail of 0.935 a cycle. That miss was not reproduced. All runs below are at band 12, with 4 fC drawn over 100 ps (runs of 2026-12-25, schematic, the model bench's fit from `signoff sim signoff/mdll.toml model --corner ff --at temp=125`).

| Run | −3 dB point | tail a cycle |
|---|---|---|
| loop bench at the crossing (`signoff sim signoff/mdll.toml loop --corner ff --at temp=125`), lock point 0.413 V, gear, 2 ps | 11.46 MHz | 0.853 |
| pair from the bench's bias state at 0.413 V, no period step, trap, 2 ps | 11.5 MHz | 0.888 |
| the same with gear at 1 ps | 11.7 MHz | 0.886 |
| pair with the bias settled at vmid (0.422 V), the kick after 18 cycles, gear, 2 ps | 11.0 MHz | 0.924 |
| pair after a wake in the sequencer's order (vmid preset for 12 cycles, pump and en_line, en_pfd a cycle later, the kick 20 cycles after the pump), gear, 2 ps | 11.0 MHz | 0.917 |
| the model's kick on the model bench's fit at that crossing | 12.0 MHz | 0.894 |

Each run's first cycles agree with the 5.7 MHz reading (3.3 to 3.6, 14.4, 14.0 to 14.2, 8.6, 3.9, 1.8 to 2.0 ps), and from the eighth cycle on the response falls by 0.88 to 0.92 a cycle from about 2.5 ps, where the reading held about 2.9 ps for two cycles and fell by 0.935. The model bench's first-order estimate there is 13.0 MHz, as at ff and −40 °C. The row holds at every corner and crossing measured, so the circuit is not changed.

The fix is in the benches. The loop bench measures the closed loop itself (row closed_loop_bandwidth, at tt, ss and ff in the spec check and at the supply and temperature crossings by `make crossings`), and the model bench's loop_bw_mhz is the same kick on the model, so the two can be compared. The formula is kept as loop_bw_estimate_mhz. At tt the model reads 24.2 MHz against 18.2 MHz on transistors, which the model's bias fit does not yet explain.
