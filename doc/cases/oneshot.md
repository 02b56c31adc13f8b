# One-shot readings

The oneshot bench (benches/oneshot.py, row oneshot of signoff/mdll.toml, `make oneshot CORNER=X`) reads the sign of D − T that the search takes, with the real bias, pump, detector and retime, at the two codes on each side of T, at vlo and vhi, at 500 and 300 MHz and in both enable orders, so 16 readings a corner. Every reading follows exactly three idle cycles of the line. It runs in the spec check at tt, ss and ff.

## Code table

The bench takes each code's line delay from the committed model table of its corner (model/params/CORNER.txt), which is the model bench's fit of its own band scan. At each rate and preset it evaluates the line fit of every band at the starve current C_s·f_ref·vctl, with cs_ff at 500 MHz and cs_slow_ff at 300 MHz, and reads the last code faster than T and the first one slower. On the tables of `make model-params` of 2026-12-24 this gives the same 24 codes at tt, ss and ff as the table that the bench held before, which came from the scan slots of the same runs, and the delays differ from those slots by at most 3.4 ps. A table with a missing or garbled entry, or a rate and preset at which no two codes bracket T, fails the bench.

## Deck

Each rate and preset takes two ngspice runs. The settling run holds the bias, the pump and the reference buffer under the macro's own instance and net names for 30 reference cycles, with the starve gates of the fifteen stages as idle kit devices (doc/failures/oneshot-bias-start.md). Its last point seeds the bias and pump nodes of the reading run through .ic.

The reading run holds the macro without the combiner and the output buffer, since neither bears on a reading. The bench writes this subcircuit (mdll_reading) from spice/mdll.sp by leaving out their two instances and the combiner output's wire, and loads each of the eighteen taps with the combiner's own gate inputs on that tap (a 3-fin nmos and a 2-fin pmos) with drain and source on their bulk, as the input buffers load their dummy taps. The reference gates, input buffers, line, replica stage, tap buffers, detector, retime, pump and bias are the transistor cells. The first reading opens after three idle cycles from the start and every later one after three idle cycles behind the reading before it, four readings a run, five cycles apart.

The reading run takes gear with a 1e-16 C charge tolerance, KLU, a 4 ps step limit and a 0.1 ps first step, and a breakpoint every picosecond over its first 300 ps (doc/failures/oneshot-step-limit.md). The settling run keeps trap with a 2 ps step (1 ps at ff).

## Runs

The runs of 2026-12-24 below are schematic runs of the bench on the blocks of ba62283, two ngspice runs at a time beside other work on the machine. The CPU is ngspice's own, as the bench prints it (cpu_settle_*, cpu_reading_*, cpu_s).

| Corner | Commit | Command | Readings wrong | CPU, settling runs | CPU, reading runs | CPU, corner |
|---|---|---|---|---|---|---|
| tt | 23319e0 | `make oneshot CORNER=tt` | 0 of 16 | 582 s | 1920 s | 2502 s, 21 minutes of wall time |
| ss | 8607423 | `make oneshot CORNER=ss` | 0 of 16 | 589 s | 1805 s | 2394 s, 20 minutes of wall time |
| ff | 23319e0 | `make oneshot CORNER=ff` | 2 of 16 | 1254 s | 2308 s | 3561 s, 30 minutes of wall time |

At ff, code 8 at 300 MHz and vlo reads late by 4.17 and 6.18 ps in the two enable orders (line delays 3338.25 and 3332.75 ps), where the model table puts it 0.6 ps early at 3332.73 ps, so the row misses at ff as it did on the former deck (4.06 and 5.63 ps). The first edge through the idle line is slower than the steady one there. Every other reading at ff is on its own side of T by 7.4 ps or more. The nearest at tt is code 5 at 500 MHz and vlo, 6.8 and 7.4 ps late against a table delay 7.4 ps past T. The bias moved vbp by at most 0.40 mV from the first reading of a run to its last.

## Against the former deck

The former bench read the whole macro with its combiner, output buffer and 100 fF load, with the sparse solver and a 2 ps step limit (1 ps at ff), and opened its first reading after five idle cycles. It took 5106, 4184 and 9418 s a corner at tt, ss and ff (runs of 2026-12-24 on the same blocks), with 0 of 16 readings wrong at tt and ss and 2 of 16 at ff.

Its 300 MHz half was run again at tt on ba62283 (the bench of that commit with one run at a time, 2026-12-24, schematic). The short deck's readings against it:

| Reading at tt | former deck, phase error and line delay | short deck | difference |
|---|---|---|---|
| 300 MHz vlo, code 7, pfd early | −128.65 ps, 3204.32 ps | −128.36 ps, 3204.68 ps | +0.29 ps, +0.36 ps |
| 300 MHz vlo, code 7, pfd late | −126.79 ps, 3203.03 ps | −126.23 ps, 3203.49 ps | +0.56 ps, +0.46 ps |
| 300 MHz vlo, code 8, pfd early | +29.95 ps, 3363.32 ps | +30.14 ps, 3363.54 ps | +0.19 ps, +0.22 ps |
| 300 MHz vlo, code 8, pfd late | +31.70 ps, 3361.69 ps | +32.20 ps, 3361.95 ps | +0.50 ps, +0.26 ps |
| 300 MHz vhi, code 19, pfd early | −91.93 ps, 3239.46 ps | −91.28 ps, 3239.98 ps | +0.65 ps, +0.52 ps |
| 300 MHz vhi, code 19, pfd late | −92.36 ps, 3240.10 ps | −91.88 ps, 3240.51 ps | +0.48 ps, +0.41 ps |
| 300 MHz vhi, code 20, pfd early | +10.50 ps, 3341.86 ps | +10.86 ps, 3342.24 ps | +0.36 ps, +0.38 ps |
| 300 MHz vhi, code 20, pfd late | +10.16 ps, 3342.62 ps | +10.54 ps, 3342.97 ps | +0.38 ps, +0.35 ps |

Every sign is the same, and the short deck's phase errors and line delays are within 0.65 ps and 0.52 ps of the former deck's, all a little later. The former deck's 500 MHz half was not run again. The first 500 MHz reading (code 4 at vlo, pfd early) read −71.29 ps and 1928.20 ps in a hand run of the short deck with a 2 ps step limit, against −71.25 ps and 1928.61 ps in the bench run.

## Time

A corner takes about half the CPU of the former deck. At tt the settling runs took 582 s and the reading runs 1920 s. The settling runs' steps are set by the bias's own switching, so they gain nothing from a longer step limit, and the reading runs' steps are held at the 4 ps limit for most of their length, idle cycles included. An 8 ps limit stopped the reading run and a 20 ps limit the settling run on node ref (doc/failures/oneshot-step-limit.md).
