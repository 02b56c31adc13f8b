# One-shot line delay against the line bench

At tt, on the blocks of commit f232cd4, the one-shot bench read 4 of its 16 signs against the expectation from the line bench.
Every wrong reading was a code that the line bench puts early reading late: code 9 at vhi and 500 MHz (+17.2 ps in its first reading, -34 ps on the line bench), code 7 at vlo and 300 MHz (+283 and +242 ps, -25 ps on the line bench) and code 16 at vhi and 300 MHz (+21 ps in its first reading, -270 ps on the line bench).
In every reading the detector phase error agreed with P9 - P0 - T within 3 ps (5 ps at ff) and the sign followed it, so the replica path, the detector and the arbiter read the line correctly.
The line itself was slower than the line bench says, by 14 to 98 ps at 500 MHz and by 32 to 470 ps at 300 MHz.

Two effects were seen in a run at 300 MHz, vlo and code 7 with every P node saved (signoff corner tt, the bench's own deck with more probes).
The nine stage delays of one edge ranged from 361 to 453 ps in a smooth pattern over the reference cycle, while vbp carried 16.8 mV peak to peak of ripple at the reference rate with the line idle (6.0 mV at vlo and 8.2 mV at vhi in the 500 MHz runs).
The line bench takes nine times the delay of one stage at one phase of that ripple, which is not the sum of nine stages spread over the cycle.
The first edge into a line that has idled is also slower than the edge one period behind it (3614, 3575 and 3786 ps against 3499, 3499 and 3710 ps).
A bank capacitor behind an on nmos switch creeps towards vdd while its node idles high (0.641 V before the first reading in stage 5, 0.620 V just after it), so the first falling edge has more charge to remove.
The first reading of every run, which follows the settled start, read 21 to 84 ps later than the same code five cycles later.

At ss the bench read 1 of 16 signs wrong, code 9 at vhi and 300 MHz with +6.3 ps in its first reading and -3.8 ps five cycles later (-35 ps on the line bench).
There the line bench agreed with the one-shot within 28 ps at 500 MHz and fell short of it by 31 to 107 ps at 300 MHz, and the first reading of a run was only 7 to 10 ps later than the next one.
At ff, with tables from line bench runs that did not settle (see benches/oneshot.py), 5 of the 12 readings that ran were wrong: code 6 at vlo and 300 MHz (+125 and +92 ps, -281 ps on the line bench), code 19 at vhi and 300 MHz in its first reading (+13 ps, -247 ps on the line bench) and code 16 at vhi and 500 MHz (+75 and +10 ps, -40 ps on the line bench).
The first reading of a run was 33 to 92 ps later than the next one there.

This is open. The search compares the first edge after an idle of at least three cycles, through all nine stages, so the expected signs need the delay of that edge, and the vbp ripple at 300 MHz spreads the stage delays far past the 1 ps interval budget (DR-17).
