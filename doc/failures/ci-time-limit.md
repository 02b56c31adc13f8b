# CI past its time limit

The CI run of 8292111 was stopped at its 7200 s limit while signoff ran the faults. The spec check had finished and printed its table. The clean-clone run of 5e0917b, whose benches were the same, had taken 104 minutes: 69 for the spec check and 32 for the faults. The margin of 16 minutes was smaller than the spread between two runs on a shared machine.

Most of the spec check went to duplicate work. The loop bench refitted the model at each corner from its own block runs, two line scans of 82 slots among them, which are the same runs that the model bench makes at the same corner and gave the same table at tt and ss. With the three model benches, three refits and the three line decks started together, some twenty ngspice runs shared eight cores for the first half hour, and the loop bench at ff started only when the line decks finished.

The loop bench now reads the committed table of its corner (model/params/), and the model bench counts the parameters of that table that differ from its own fit (row model_table, at most 0), so a table left behind by a change of the blocks fails the spec check. The model bench also measures the stair of the band that the loop bench holds, which is band 10 at ff where its own middle band is 12, so the committed table is the one the refit made. Inside the model bench the band's stair and the drift runs start as soon as the 500 MHz scan has chosen the band, beside the 300 MHz scan and the other block runs, instead of after all of them.

With the refits gone, the clean-clone run of 80edf78, with two other studies of four ngspice runs beside it and stopped once this was seen, still started the loop bench at ff only 37 minutes in, because the three line decks and three model benches that signoff starts first shared the cores with the model benches' twelve block runs and finished together. The model bench's block runs now run at niceness 10, so the line decks and the lock runs take the cores first and the loop benches at ss and ff start as soon as a line deck is done. The clean-clone run of fec0763 then took 90 minutes in all, with 57 minutes for the spec check (69 before) and 31 for the faults, and started the loop bench at ff 18 minutes in. The faults rerun the line deck and the model bench at three corners two at a time and take a third of the run.
