# hemclock-multiplier

A clock multiplier for the fabric clock of a network-on-chip router. It is an edge-combining multiplying delay-locked loop that turns a 300 to 500 MHz reference into nine times its rate (2.7 to 4.5 GHz) and drives a 100 fF clock load. The circuits are hand-written SPICE on ASAP7 low-threshold FinFETs at 0.7 V ±5%, -40 to 125 °C. This is a pre-layout design.

A nine-stage delay line is locked to one reference period. Every stage input and every stage mid node is tapped, and nine NAND2 gates turn each rising edge into a pulse half a stage wide. A NAND3–NOR3 tree merges the nine pulses into one clock at nine times the reference, with a duty cycle set by matched stage delays rather than by the reference. Each stage tunes by a current-starved control of modest range, and a 5-bit switched-capacitor bank in every inverter sets the band. The bias sets the starve current to C_s·f_ref·vctl with a sampled loop: a copy of the starve current ramps a capacitor over each reference period, the end value is compared with the control voltage once a period, and a flying capacitor trims a held gate, so the loop gain is a ratio of capacitors and no switched capacitor touches the stage gates.

## Block diagram

```
 ref ─┬─ refgate(en_line) ─ dstage ─ dstage ─ P0 ─ dstage 1 ─ P1 ─ ... ─ dstage 9 ─ P9 ─ dummy dstage
      │                                        │ M1 ...             M9 │          │
      │                                        ▼                       ▼        tapbuf (fb)
      │                           tapbufs ─ combiner: 9 NAND2, 3 NAND3, NOR3 ─ outbuf ─ clk_out (100 fF)
      │                                                                            │
      ├─ refgate(en_pfd) ─ dstage ─ dstage ─ R0 ─ dummy dstage                    │
      │                                        └─ tapbuf (ref_det) ─► pfd ◄── fb ──┘
      │                                                               │ up, dn
      │                                 retime ◄──────────────────────┴──────► cp ─ vctl ─ bias ─ vbn, vbp
      │                                 sign, win              presets vlo, vmid, vhi ▲   (every stage)
      └─ refgate(always on) ─ ref_clk (bias clock, logic clock) ──────────────────────┘
```

The control polarity holds across the design. A higher vctl gives more starve current and a shorter delay, and up (reference first, line late) raises vctl. A higher band code adds capacitance and gives a slower band.

## Results

Transistor figures are from the schematic (transistor netlists with 0.15 fF of wire on each net and ideal passives scaled by the corner) and model figures from the real-number model fitted to schematic block runs at the same corner. Nothing comes from an extracted layout, because nothing analog is drawn. The run column names the bench. The figures are from runs on the sampled bias with matched switch phases and a stage-gate copy, the 16-times stage with local band bits, the pump resized for mismatch and the detector and retime with gate capacitors on their delay nodes: the model bench's runs of `make model-params` of 2026-12-24 whose tables are committed, and the loop bench's transistor, settling and model runs of 2026-12-26 on those tables (`signoff sim signoff/mdll.toml loop --corner X -j 1`), unless a row names another run. doc/datasheet.md gives each run, and doc/cases/rebuilt-blocks.md the runs behind them.

Every corner takes the specification's two-run form in the loop bench, because a whole settling on transistors takes about an hour of one thread on these blocks. The settling run is an ngspice run of 80 reference cycles from the vlo preset of the corner's band, with the controller RTL in d_cosim, in which the stages (input buffers, line, replica and dummies) and the bias are behavioural, fitted by the bench's own script from the corner's committed model table (benches/behav/, dstage_fit and bias_fit), and the reference gates, tap buffers, detector, retime and pump are the transistor cells. The edge count, power, duty, intervals and the sign of every correction come from 32 to 34 reference cycles on transistors alone, started at the band's lock vctl, with a period step from 500 to 495 MHz after 18 (tt, ss) or 22 (ff) of them. The model is compared with the settling run cycle by cycle and with the transistor run over the period step.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| phase error over the last 20 cycles of the settling run | 2.18 ps | 0.44 ps | 7.75 ps | at most 10 ps | loop bench, settling run (fitted line and bias) |
| phase error at the first compared edge | 428 ps | 163 ps | 476 ps | at least 100 ps | loop bench, settling run (fitted line and bias) |
| output rising edges in each reference cycle | 9 (10 before the step and all after) | 9 (10 before the step and all after) | 9 (10 before the step and all after) | exactly 9 | loop bench, transistor run |
| corrections against the error in the transistor run | 0 of 4 | 0 of 14 | 0 of 4 | none | loop bench, transistor run |
| supply power in lock at 4.5 GHz into 100 fF | 3.53 mW | 2.93 mW | 4.08 mW | at most 20 mW at tt | loop bench, transistor run |
| model against the settling run and the transistor run's period step | 6.5%, 8.3% | 5.7%, 8.0% | 4.3%, 8.5% | at most 20% each | loop bench |
| nine output intervals, peak to peak, no mismatch | 0.77 ps | 0.47 ps | 1.90 ps (missed) | at most 1 ps | loop bench, transistor run |
| output duty cycle | 52.75% | 52.72% | 53.16% (missed) | 47 to 53% (stretch) | loop bench, transistor run |
| closed-loop bandwidth at the loop bench's band, transistors and model | 18.3, 24.2 MHz | 23.6, 22.1 MHz | 10.4, 11.5 MHz | 8 to 25 MHz | loop bench, transistor run and its kick, and the model's kick on the committed table |
| closed-loop bandwidth at the middle band | 24.2 MHz | 15.2 MHz | 11.5 MHz | 8 to 25 MHz | model bench (model) |
| loop gain a and the first-order estimate of the bandwidth at the middle band, from the static line slope and the pump current, without the bias's own dynamics | 0.208, 18.6 MHz | 0.141, 12.1 MHz | 0.151, 13.0 MHz | | model bench (model) |
| relock from standby, with acquire_preset at vmid (reset value) | 34 cycles | 37 cycles | 32 cycles | at most 50 | model bench (model) |
| edge spacing and reference spur, worst of 20 mismatch seeds | 9.98 ps, −26.4 dBc (spur missed) | | | at most 15 ps, −35 dBc (stretch) | spacing bench |
| static phase error, worst of 20 mismatch seeds (no mismatch) | | 13.30 ps (0.22 ps) (missed) | | at most 10 ps | pfdcp bench |
| output range over all bands (300 MHz low end, 500 MHz high end) | 1.40 to 7.66 GHz | 1.29 to 5.49 GHz | 1.40 to 9.31 GHz | 2.7 to 4.5 GHz covered | model bench (schematic line runs) |
| least overlap of adjacent bands, largest span | 83.4%, 1.48 | 70.9%, 1.33 | 88.3%, 1.58 | at least 10%, at most 2 | model bench (schematic line runs) |
| largest adjacent step, least span, order violations | 5.78%, 1.341, 0 | 5.67%, 1.194, 0 | 5.98%, 1.491, 0 | 7%, 1.222 (plan), none | model bench (schematic line runs) |
| bias wake, model bench and bias bench | 5 and 7 cycles | 9 and 10 cycles | 3 and 9 cycles | at most 10 | model bench, bias bench |
| bias stage-current spread over the nine T/9 windows, 500 and 300 MHz | 0.27%, 0.26% | 0.07%, 0.15% | 0.49%, 0.70% | at most 1% | bias bench |
| drift margin at 50 °C either way | 9.57% | 5.33% | 13.8% | at least 1% | model bench (schematic line runs) |
| model assertion failures | 0 | 0 | 0 | none | model bench (model) |
| one-shot sign readings wrong | 0 of 16 | 0 of 16 | 2 of 16 (missed) | none | oneshot bench (short reading deck) |
| pump current over the bias reference current at vmid | 5.47 | 5.32 | 5.56 | 2.9 to 8.8 | pump bench |
| band codes not slower than the code below, at vmid | 0 | 0 | 0 | none | stage bench |
| logic bench | 0 failures in 467 checks | | | no failure, at least 50 checks | logic bench (model, fits of all three corners) |
| outputs unknown after reset | 0 | | | none | Icarus reset test |

The closed-loop bandwidth is measured, not computed. The loop bench runs its transistor run twice, the second time with 4 fC drawn from vctl over 100 ps in the middle of the fifth cycle. The difference of the line delay P9 − P0 − T of the two runs, cycle by cycle, is the closed loop's impulse response, and its −3 dB point is read against its own DC value with a geometric tail past the run, so it does not depend on the pump's gain. The model bench and the loop bench take the same measurement on the model. The transistor figures are from the loop bench runs of 2026-12-26 (`signoff sim signoff/mdll.toml loop --corner X -j 1` at tt, ss and ff, schematic), the middle-band model figures from the model bench's measurement on the committed tables (run of 2026-12-25), and the crossing figures from `make crossings` (runs of 2026-12-25, schematic, doc/crossings.md). At ss the replica carries 0.65 of a control step at once and the trim the rest over the following periods, so the response peaks in its third cycle and the transistor figure is nearly twice the first-order estimate. At tt the model reads 32% above the transistors. At ff, 0.665 V and 125 °C (band 9) the loop overshoots and rings with a period of about seven cycles, and its transfer stays within 3 dB of DC up to 80.4 MHz, over the row (doc/failures/loop-bandwidth-estimate.md).

The model's bias is a replica part, a trim stepped once a reference period and the output copy's pole to the stage gates, as in the circuit, and the model's period step agrees with the transistors' within 8.3%, 8.0% and 8.5% at tt, ss and ff, and its settling with the ngspice settling run within 6.5%, 5.7% and 4.3% (loop bench runs of 2026-12-26, on the tables of `make model-params` of 2026-12-24, doc/datasheet.md). The model settles its bias at the first preset only and follows it through the confirmation readings, as the fitted bias and the transistor bias of `make lock` do, so it starts acquire 399 ps late at tt against the ngspice run's 428 ps (490 against 476 ps at ff). A wake into a band that held lock reads it once at vhi, so the pump connects 26 cycles after the wake. Random jitter and the flow have no figure yet. The spacing bench gives 9.98 ps peak to peak at the worst of 20 mismatch seeds (seed 10) against 15 ps at the table's middle band 9, and 0.92 ps with no mismatch (spec check of the clean-clone CI run of 91a64a9, 2026-12-24, and `make spacing` of the same day, schematic, doc/cases/spacing.md). The static phase error is the worst of 20 mismatch seeds at ss, 13.30 ps against 10 ps on the present blocks, where the former draw gave 8.18 ps (pfdcp bench, runs of 2026-12-24, schematic, doc/cases/pfdcp-mismatch.md). The detector's reset and the window delay each charge the gate of a 24-fin nmos, so their rows hold at tt, ss and ff with the wire at 0.15 and at 0.3 fF (doc/cases/delays-wire.md). `make crossings` ran the block benches at the five crossings and the loop bench at the three supply and temperature crossings on the present blocks (runs of 2026-12-25, schematic, doc/crossings.md): the loop holds nine edges a cycle at each, and misses the intervals row at all three and the duty cycle at ff and 125 °C, as at ff. The bias bench's figures come from its runs of 2026-12-24 (`signoff sim signoff/mdll.toml bias --corner tt,ss,ff -j 2`, doc/cases/bias.md).

The lock transient at tt (schematic, controller RTL co-simulated) is drawn in doc/figures/lock_tt.png, made by tools/plot_lock.py from the per-cycle file of the whole settling on transistors (`make lock`, run of 2026-12-24 on bb65278, the present blocks, outside CI). It started 426 ps from lock, searched for 22 cycles, acquired for 30, locked in band 9 and held within 0.79 ps over its last 20 cycles with intervals of 0.74 ps, and the model agrees with it within 13.6% on the settling and 7.9% on the period step.

![lock transient at tt](doc/figures/lock_tt.png)

## Use

Two commands on a fresh machine, from the project root:

| Command | What it does |
|---|---|
| `make lock` | the whole settling on transistors at the typical corner with the controller RTL co-simulated, and the model against it (`signoff sim benches/search.toml lock --corner tt`, about two hours of two threads, outside CI) |
| `make test` | the unit tests of the measurement code, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what these use (make and patch from Debian, numpy, scipy, matplotlib and pytest from PyPI), checks for ngspice, Verilator, Icarus, Yosys, signoff and the ASAP7 model, and runs `make test`, whose spec check runs sixteen benches at a time on the eight cores, the mismatch seeds of the spacing and pfdcp benches at niceness 10 (6038 s for the whole clean-clone `.ci/run` of 78ce610 of 2026-12-26, which ended in SIGNOFF OPEN with every failure on the pending list; the landing run of a842be7 exited 2 after 7034 s; past the plan's 90 minutes). One bench at one corner runs with `make line CORNER=ss`, `make model CORNER=ss`, `make pfdcp CORNER=ss` or `make loop`. The line bench is outside CI, because the range rows read the model bench's own band scan. `make logic` runs the controller's bench around the model, `make rtl-lint` and `make rtl-synth` lint and synthesise the controller, `make model-params` refits the committed model tables at tt, ss and ff, and `make crossings` runs the block benches at the crossings and the loop bench at the supply and temperature crossings, and writes doc/crossings.md. `make spacing` runs the fixed-seed mismatch bench at tt, `make oneshot CORNER=ss` the one-shot sign readings on the short reading deck (both also in the spec check), `make stage CORNER=ss` the one-stage band-order bench, `make pump-seeds CORNER=ss` the pump ratio under 20 mismatch seeds (outside CI), and `make -j 2 search` the two search runs on transistors at tt (300 and 500 MHz, band override off, one to two hours each), which CI does not run.

The project needs these tools on the machine: ngspice 45 with OSDI and its Verilator bridge (`ngspice vlnggen`), Verilator 5, Icarus Verilog, Yosys with read_slang, the ASAP7 PDK under `$PDK_ROOT` with its BSIM-CMG OSDI model, Python 3.11, and `signoff`, the sign-off command installed on the design machines. signoff judges every bench against the locked limits in `signoff/mdll.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`, which CI prints, and the design is not signed off.

## Status

The whole macro is transistor circuits. The bias is the sampled V-to-I of the plan's Design choice 3: no switched capacitor touches a node that reaches the stage gates. Every device that sets the stage delay has 16 times the first cut's fins, and the banks use transmission gates whose off capacitors are tied to the node's idle level. In the loop bench's two-run form the transistors hold nine edges a cycle at tt, ss and ff through a period step and correct every error in the right direction, and the model settles within 1.8 ps from the vlo preset. The bias drives the stage gates through a matched output copy with 2 pF on each bias node, apart from the trim's own diode, and the nine intervals spread by under 1 ps at tt and ss with no mismatch. The model's bias is a replica, a trim stepped once a reference period and the output copy's pole, and the model follows the transistors' period step within 9% at every corner. The model bench's band scan covers 2.7 to 4.5 GHz at every corner with bands that step by at most 5.98% and span at least 1.19 (about ±8.8% at ss, ±14% at tt). The pump ratio falls with the band group, which holds the loop gain between 0.14 and 0.21 at the middle bands. Its bandwidth of 12.1 to 18.6 MHz there is the first-order estimate from the static line slope and the pump current, which leaves out the bias's own dynamics, and at ss the loop's closed-loop response is faster than this estimate. The closed-loop bandwidth, read from the line delay's answer to 4 fC drawn from vctl in lock against the same run without it, is 18.3, 23.6 and 10.4 MHz on transistors at tt, ss and ff, and 15.0 and 11.5 MHz at ss and −40 °C and at ff, 0.735 V and 125 °C; at ff, 0.665 V and 125 °C it rings and reads 80.4 MHz, over the row. The model relocks within 37 cycles at every corner, and the bias wakes within 10 cycles at every corner. The real-number model closes the controller's loops in the logic bench, which searches at 300 and 500 MHz with the fits of all three corners and covers standby, wake, loss of lock, overrides and a calibration that can't succeed. The controller RTL also runs inside the whole transistor settling (`make lock`) and the search runs on transistors (`make -j 2 search`) through ngspice's d_cosim and Verilator, outside CI.

Several figures are still open, and every one stands in `signoff/pending` with its reason, so `signoff run` ends in SIGNOFF OPEN and the design is not signed off:
- The nine output intervals spread by 1.90 ps at ff with no mismatch against 1 ps, after three recorded attempts (doc/failures/intervals-gate-kicks.md).
- The static phase error misses its row at 13.30 ps at the worst of 20 seeds at ss, with a sigma of 4.99 ps over the seeds, and reads 11.3 to 14.9 ps at the crossings (`make crossings`, runs of 2026-12-25, doc/crossings.md). The pump ratio under mismatch spreads by 19% sigma at tt, which takes the bandwidth of the highest of 20 seeds to 25.9 MHz on the present tt table (`make pump-seeds CORNER=tt`, run of 2026-12-24, schematic).
- The closed-loop bandwidth misses its row at ff, 0.665 V and 125 °C, where the loop rings and its transfer stays within 3 dB of DC up to 80.4 MHz. The bias's replica carries 0.65 to 1.82 of a control step at once in the committed tables, and its sampled trim the rest over the following periods, so the loop is not first order. The fitted share holds the trim's own answer to a control step: its integrator compares the last period's ramp charge, taken at the old current, with C_s times the new vctl. There the search picks band 9, whose pump group is that of tt, while the line's slope is that of fast transistors. An input filter of 2.5 ns on the integrator's vctl input with a middle pump group of 10 fins in place of 16 reads 16.6 MHz there and 9.2 to 20.0 MHz at the other corners and crossings run, but the filter slows the bias's return from the confirmation reading, so at ss the settling run starts acquire 79.7 ps from lock, under lock_start's 100 ps, and it is not in the macro (runs of 2026-12-26, schematic, doc/failures/loop-bandwidth-estimate.md).
- A wake into a band that held lock does not read a line that has become faster than the band, which then locks below vlo.
- The one-shot readings miss 2 of 16 at ff, where code 8 at 300 MHz and vlo reads late by 4 to 6 ps against a scan that puts it 0.6 ps early, and are right at tt and ss (oneshot bench on the short reading deck, runs of 2026-12-24, schematic, doc/cases/oneshot.md). The bench takes 2394 to 3561 s of one thread a corner, past the plan's 15 minutes.
- The least band span at ss is below the plan's, and the duty cycle misses the stretch row at ff by 0.16 points.
- The reference spur misses the stretch row at −26.4 dBc at the worst mismatch seed, while the edge spacing meets its row at 9.98 ps.
- The noise budget, the doubled wire loads of every bench and the logic's flow are not built. The model reads the reference at 40% duty only. The search at 300 MHz on transistors chose the table band 14 and locked within 1.22 ps with intervals of 2.28 ps (`make search300`, run of 2026-12-24, schematic). The search at 500 MHz on transistors chose the table band 9 and locked within 0.19 ps (`signoff sim benches/search.toml search500 --corner tt`, run of 2026-12-23, schematic, doc/datasheet.md).

doc/design_review.rst holds the review findings with the run or test that covers each, doc/cases/ the studies behind them, and doc/failures/ one short note for each design failure met so far.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: the nine leaf blocks (refgate, dstage, tapbuf, combiner, outbuf, pfd, cp, bias, retime) and the parents inbuf, line and mdll |
| rtl/ | the controller mdll_ctrl: sequencer, synchronisers, one-shot reading, band search, lock detector, registers, falling-edge launch |
| model/ | the real-number model of the macro, its assertions, the top that joins it to the controller, and the committed per-corner fits in params/ (written by `make model-params`) |
| benches/ | signoff decks (line, the pfdcp deck and the block benches), `mdll.py` (the model, loop, pfdcp, spacing and pump-seed benches), `oneshot.py`, the logic bench in logic/, the co-simulation wrapper in cosim/, the fitted stage and bias of the loop bench's settling run and the behavioural stand-in loop in behav/ |
| tools/mdllbench/ | block runs, model fits and range figures, model runs, the co-simulated lock runs, the two-run form with its ngspice settling run (settle.py) and the model comparison of the model and loop benches, and the mismatch seeds of the spacing, pfdcp and pump-seed benches |
| tools/mdllmeas/ | edge, phase error, edge count, duty, power, interval, step agreement, one-shot and static phase error measurements |
| tools/plot_lock.py | generator of doc/figures/lock_tt.png |
| tools/crossings.py | generator of doc/crossings.md from the runs of `make crossings` |
| tests/ | pytest tests of the measurement and bench code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, review cases, the crossing results and design failure notes |
