# Edge spacing under threshold mismatch

The spacing bench gives 31.5 ps peak to peak over the nine output intervals at its worst seed (seed 8 of 20), against the 15 ps of edge_spacing, and 23.5 ps at the median seed. With no mismatch the same bench gives 5.5 ps. These are the schematic at tt, band 11 at 500 MHz, with the line delay set to one period on vctl and the real bias (`signoff sim signoff/mdll.toml spacing --corner tt`, run of 2026-12-22, doc/cases/spacing.md).

The cause is the devices that set the stage delay. Their offsets give a stage delay sigma of 6.1 ps, 2.75% of the 222 ps stage, against the 1.6 ps that the budget allows, and the tap and combiner path from a line node to the output edge adds 3.2 ps an edge against its 1.0 ps. A fit of the stage delays on the offsets of each stage's own devices puts 99% of the stage variance in four devices that make the stage's rising edge: the first inverter's 2-fin nmos (31%) and 8-fin nmos starve (31%), and the second inverter's 3-fin pmos (26%) and 8-fin pmos starve (12%). The side taps' 1-fin input pairs add little to the stage itself. They are the first devices of the path from the line node to the output edge, whose 3.2 ps this bench does not split by device.

The fix is in the sizing (DR-35 and DR-36). Every device that sets the stage delay takes about 10 times its fins to meet the row at the worst seed and about 15 times by this run's sigma to meet the 1.6 ps budget (the plan allows up to 25 times), with the bank scaled alike, and each tap input device takes 7 fins or more within the 10% input-load rule. The bias must then carry 7 to 14 pF of starve gates through its wake. The row stays in signoff/pending until the resized line is run on this bench.

The stage and the tap inputs then took 16 times their fins, with the bank on transmission gates (doc/failures/dstage-band-plan.md). On that line the spacing bench gives 8.5 ps at its worst seed (seed 6 of 20), 6.4 ps at the median and 2.5 ps with no mismatch, with a stage delay sigma of 1.54 ps and 0.91 ps for the tap path (`MDLL_SPACING_RUNS=3 signoff sim benches/spacing.toml spacing --corner tt`, run of 2026-12-22, schematic). The row is met. It stays in signoff/pending only because the bench runs outside CI.
