# Block benches that CI never ran

signoff runs a bench only at the corners where a row takes one of its figures. The gate_phase, cp, pfd, retime and combiner benches printed their figures but carried no row, so the clean-clone run of 6de835a reported them as "not run, as no row uses them". A change that broke the pump match, the detector's reset pulse, the sign arbiter or the pulse paths would have passed CI, and the block figures of the datasheet were those of the first closed loop.

The two planted faults of the analog blocks were also caught only by the longest benches. The pump mirror fault was aimed at the bandwidth row of the model bench and the band-bit fault at band_overlap of the line bench, so the fault check reran both at three corners and took 1328 s of the 4624 s CI run.

Each block bench now carries project rows for its plan budget, at the corners where the plan binds it. The pump bench prints the pump current over the bias reference current, and the mirror fault is aimed at that row. A one-stage bench (benches/stage.sp) steps the band code at vmid and counts codes that are not slower than the code below them, and the band-bit fault is aimed at that row. doc/datasheet.md gives the figures and the CPU time of each bench and fault.

The mirror fault moves the pump ratio out of its band at tt and ff but not at ss. There its 1-fin diode needs 0.55 V on ibias, which leaves the bias block's pump copy 0.12 V from the supply and puts it in triode, so the pump current rises by 1.33 times instead of four and stays inside the spread of the clean corners. The fault check needs one failing item, which tt and ff give.
