# Duty cycle of the macro output

The lock runs give 45.7% at tt, 47.7% at ss and 44.5% at ff, where the combiner bench with ideal taps gives 50.8%. Each output pulse runs from the rise of a stage input to the fall of that stage's mid node, and the first half of a line stage is short. In lock at 500 MHz it takes 96 of 225 ps at tt (0.43 of the stage), 103 of 223 ps at ss (0.46) and 88 of 218 ps at ff (0.40), and 0.42 and 0.40 of the stage at tt and ff at 300 MHz. The tap buffers win back 6.3, 3.3 and 9.6 ps, and the combiner and outbuf add nothing. These figures come from scratch runs of the whole macro built like the loop bench's transistor run, with the pump off and vctl held at the lock point through 200 Ω (runs of 2026-12-21, schematic).

A fixed skew in the output path cannot serve all three corners. Weaker NAND3 or NOR3 stacks, or a 1-fin pulse-gate pmos, stretch the pulse most at ss and least at ff, the wrong way round, and the best of them reached a ff-to-ss gain ratio of 0.62 where at least 0.71 is needed.

A ratio correction does. With each NAND3 pulling down through a foot of its own, 8 fins at l = 40 nm with its gate on vbn, the pulse end follows the line's starve current. The same runs then give 49.9%, 51.2% and 48.6% at 500 MHz and 51.4% at ff and 300 MHz, with the outbuf edges and the power unchanged to within 0.2%. The feet add 24 fins to vbn, about 8% more gate load, and the combiner gains a vbn pin, so the bias wake, the model tables and the loop bench must be run again before the change goes into the macro. It is not in spice/combiner.sp yet.

A second build of the foot gave the combiner a vbn pin, took the combiner bench's vbn from a bias instance clocked by its reference with the fifteen-stage load, and put the feet on vbn in the bias bench and the model bench's bias deck as load. On the former stage the loop bench then gave 49.2% at tt and 50.9% and 49.7% at ss and ff, with every other loop figure within 0.6 points of its value without the feet, and the bias wake did not move (runs of 2026-12-21, schematic). The combiner bench, whose ideal taps have no short first half, gave 54.1%, 53.8% and 55.6%. It was not put in, because the stage was resized for the band plan the same day (doc/failures/dstage-band-plan.md), which raises the first half's share of the stage from 0.449 to 0.475 at tt, 0.469 to 0.507 at ss and 0.424 to 0.443 at ff, so the foot has to be sized again on the new stage.
