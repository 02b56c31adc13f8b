# Model's stage current ran ahead of the output copy

With the bias's stage-gate copy in the macro (a second output device and diode with 2 pF on vbp, and 2 pF on vbn), the loop bench's period step missed the model agreement row at tt. The transistor runs corrected 2.5, 8.0 and 7.1 ps in the first three cycles after the step from 500 to 495 MHz at tt, and the model 6.9, 7.5 and 4.6 ps. The model against transistors read 20.7%, 13.1% and 18.3% at tt, ss and ff against 20% (loop bench runs of 2026-12-24, `signoff sim signoff/mdll.toml loop --corner tt,ss,ff -j 3` on 4121e38, schematic), where the blocks before the copy gave 11.6%, 9.1% and 9.2%.

The model took the stage starve current as the sum of its replica and trim parts. In the circuit that sum sits on the trim's own diode, which the ramp device and the pump copy see, and the stage gates follow it through the copy's diode and 2 pF. The bias fit had only its replica and trim poles to carry that lag, and it came out with a faster trim (100 ps against 320 ps at tt), because the held gate's capacitor fell from 60 to 30 fF.

The model now passes the diode's current through one more pole, τ_o, to the stage gates, while the ramp and the pump keep the diode's current (model/README.md). The model bench takes τ_o from the bias run's voltages on the trim's diode (xbias.vbi) and on vbp, as the single pole through which the one follows the other, and fits the replica and trim with it. On the bias runs of the model bench's deck (2026-12-24, by the bench's own functions on the tree of 8fdb5c9) τ_o is 354, 478 and 254 ps at tt, ss and ff, the step fit's rms falls from 0.0088, 0.0100 and 0.0193 of the step to 0.0067, 0.0054 and 0.0124, and the model's period step taken on those fits against the transistor runs above reads 8.2%, 8.0% and 8.6%.
