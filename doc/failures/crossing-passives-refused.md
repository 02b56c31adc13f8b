# Passive crossings refused by signoff

The passive crossings of the block benches (ss with cscale = rscale = 0.85, ff with cscale = rscale = 1.15, `make crossings`, runs of 2026-12-21) stopped before any simulation for seven of the eight benches, with "SIGNOFF ERROR: the deck of bench X never uses {rscale}" (line, gate_phase, bias, cp) or "{cscale}" (pfd, retime, combiner).
signoff looks for each --at parameter in the deck's own text and does not look into the cells that the deck instantiates. Every one of these decks places cells whose capacitors and resistors follow cscale and rscale (the bias ladder and filters, the stage banks, the pump's loop capacitor, the detector's reset resistor), so the parameter would act on the circuit and the refusal hides a real crossing.
Only pfdcp, whose pin resistor is written with {rscale}, ran both.

Runs with the one parameter that each deck accepts, the other left at the corner's value, stand in: the line bench met all four rows (ss with cscale 0.85: 1.00 to 6.91 GHz, 65.0% overlap, span 1.47; ff with cscale 1.15: 1.19 to 10.30 GHz, 79.5%, 1.66), the bias wake came to 8 cycles at ss and 9 at ff, and the pump preset held within 4.6 and 2.4 mV. The retime bench at ff with rscale 1.15 stopped with "timestep too small" on node ri 0.24 ns in, not traced.
The item stays open in signoff/pending under crossings.
