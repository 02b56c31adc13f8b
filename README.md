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

Transistor figures are from the schematic (transistor netlists with 0.15 fF of wire on each net and ideal passives scaled by the corner) and model figures from the real-number model fitted to schematic block runs at the same corner. Nothing comes from an extracted layout, because nothing analog is drawn. The run column names the bench. Every figure was made by the clean-clone `.ci/run` of commit ddc0698 on 2026-12-22 (`signoff run signoff/mdll.toml`, spec check 2386 s and OPEN, every failing spec row on the pending list), unless its row names another run, and the loop and model benches run alone (`signoff sim`) the same days gave the same figures, except the CPU times. That run ended in SIGNOFF FAIL on the fault check, because the band-bit fault patch no longer applied to the resized stage. The pump and logic faults were caught. The patch was made again on the present stage, and the line bench at tt on a patched copy (`signoff sim signoff/mdll.toml line --corner tt`, 2026-12-22) misses band_overlap with -137.6% against at least 10%, so the fault is caught there. The whole CI was not run again. Since then the block benches carry rows for their plan budgets, and the two analog faults aim at short benches (DR-39): the band-bit fault at band_order on the one-stage bench, which then counts 15 codes out of order at tt, ss and ff, and the pump mirror fault at pump_ratio on the pump bench, whose ratio then leaves its band at tt and ff (runs of 2026-12-22, doc/datasheet.md, Bench times). The clean-clone run of ead62a7 (2026-12-22), which held these rows and the spacing bench, ended in SIGNOFF ERROR, because the model bench at ss passed its 90-minute time-out with the spacing bench and two search runs beside it (doc/failures/ci-spacing-time.md). The spacing bench now runs outside CI, and no clean-clone run has been made since.

At tt the lock run is the whole macro on transistors with the controller co-simulated. At ss and ff a lock run needs a 1 ps step and would take about an hour, so the loop bench takes the specification's two-run form there (DR-32). The settling figures come from the model with the committed table of the corner, and the edge count, power, duty and intervals from 13 reference cycles on transistors alone, started at the band's lock vctl.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| phase error over the last 20 cycles of the settling run | 1.80 ps | 0.47 ps (model) | 0.12 ps (model) | at most 10 ps | loop bench |
| phase error at the first compared edge | 481 ps | 144 ps (model) | 641 ps (model) | at least 100 ps | loop bench |
| output rising edges in each reference cycle | 9 (last 20) | 9 (10 before the step and all after) | 9 (10 before the step and all after) | exactly 9 | loop bench |
| corrections against the error in the transistor run | | 0 of 24 | 0 of 12 | none | loop bench, two-run form |
| supply power in lock at 4.5 GHz into 100 fF | 0.82 mW | 0.72 mW | 0.97 mW | at most 20 mW at tt | loop bench |
| model against transistors, settling and period step | 8.6% | 14.2% (period step) | 22.1% (period step, missed) | at most 20% | loop bench |
| nine output intervals, peak to peak | 4.96 ps | 3.66 ps | 26.7 ps | 1 ps budget | loop bench |
| output duty cycle | 48.8% | 52.3% | 46.3% | 47 to 53% (stretch) | loop bench |
| static phase error | | 0.29 ps | | at most 10 ps | pfdcp bench |
| output range over all bands (300 MHz low end, 500 MHz high end) | 1.48 to 8.43 GHz | 1.27 to 5.84 GHz | 1.52 to 10.78 GHz | 2.7 to 4.5 GHz covered | line bench |
| least overlap of adjacent bands, largest span | 85.5%, 1.60 | 75.9%, 1.41 | 90.0%, 1.89 | at least 10%, at most 2 | line bench |
| largest adjacent step, least span, order violations | 5.8%, 1.38, 0 | 5.9%, 1.235, 0 | 5.9%, 1.57, 0 | 7%, 1.222 (plan), none | line bench |
| loop gain a and bandwidth at the middle band | 0.129, 11.0 MHz | 0.157, 13.6 MHz | 0.212, 19.0 MHz | 8 to 25 MHz | model bench (model) |
| relock from standby | 46 cycles | 48 cycles | 47 cycles | at most 50 | model bench (model) |
| bias wake, model bench and bias bench | 6 and 6 cycles | 7 and 7 cycles | 5 and 5 cycles | at most 10 | model bench, bias bench |
| drift margin at 50 °C either way | 9.8% | 9.5% | 18.1% | at least 1% | model bench (schematic line runs) |
| model assertion failures | 0 | 0 | 0 | none | model bench (model) |
| committed model table parameters that differ from the bench's fit | 0 | 0 | 0 | none | model bench |
| one-shot sign readings wrong | 8 of 16 (run of 2026-12-22) | 2 of 16 | no table | none | oneshot bench |
| pump current over the bias reference current at vmid | 5.17 | 4.16 | 5.78 | 2.9 to 8.8 | pump bench (runs of 2026-12-22) |
| band codes not slower than the code below, at vmid | 0 | 0 | 0 | none | stage bench (runs of 2026-12-22) |
| logic bench | 0 failures in 467 checks | | | no failure, at least 50 checks | logic bench (model, fits of all three corners) |
| outputs unknown after reset | 0 | | | none | Icarus reset test |

In the two-run form the transistor run starts 25 to 33 ps from lock and still drifts by about 0.2 ps a cycle when the period steps, and most of the 15.7% at ss is that drift (doc/failures/loop-check-start-drift.md). At ss the last cycles before the step carry a -4.4 ps phase error, which the ninth interval takes up, so its intervals are not a lock figure. Random jitter and the flow have no figure yet. The spacing bench gives 31.5 ps peak to peak at the worst of 20 mismatch seeds against 15 ps, and 5.5 ps with no mismatch (`make spacing`, run of 2026-12-22 outside CI, doc/cases/spacing.md). The block benches were also run once at the crossings, with the results in doc/crossings.md.

The lock transient at tt (schematic) is drawn in doc/figures/lock_tt.png, made by tools/plot_lock.py from the per-cycle file of the loop bench's settling run of 2026-12-22 (`signoff sim signoff/mdll.toml loop --corner tt` on commit 039cc0e's blocks).

![lock transient at tt](doc/figures/lock_tt.png)

## Use

Two commands on a fresh machine, from the project root:

| Command | What it does |
|---|---|
| `make lock` | the whole settling on transistors at the typical corner with the controller RTL co-simulated, and the model against it (`signoff sim benches/search.toml lock --corner tt`, about two hours of two threads, outside CI) |
| `make test` | the unit tests of the measurement code, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what these use (make and patch from Debian, numpy, scipy, matplotlib and pytest from PyPI), checks for ngspice, Verilator, Icarus, Yosys, signoff and the ASAP7 model, and runs `make test`. One bench at one corner runs with `make line CORNER=ss`, `make model CORNER=ss` or `make loop`. `make logic` runs the controller's bench around the model, `make rtl-lint` and `make rtl-synth` lint and synthesise the controller, `make model-params` refits the committed model tables at tt, ss and ff, and `make crossings` runs the block benches at the crossings and writes doc/crossings.md. `make spacing` runs the fixed-seed mismatch bench at tt (outside CI for now, doc/failures/ci-spacing-time.md), `make stage CORNER=ss` the one-stage band-order bench, and `make -j 2 search` the two search runs on transistors at tt (300 and 500 MHz, band override off, one to two hours each), which CI does not run.

The project needs these tools on the machine: ngspice 45 with OSDI and its Verilator bridge (`ngspice vlnggen`), Verilator 5, Icarus Verilog, Yosys with read_slang, the ASAP7 PDK under `$PDK_ROOT` with its BSIM-CMG OSDI model, Python 3.11, and `signoff`, the sign-off command installed on the design machines. signoff judges every bench against the locked limits in `signoff/mdll.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`, which CI prints, and the design is not signed off.

## Status

The whole macro is transistor circuits, and the controller RTL runs inside the transistor lock run through ngspice's d_cosim and Verilator. At tt the controller confirms the overridden band 11 late at vlo and early at vhi, acquires from the vlo preset and locks within 1.8 ps, and a second run started in lock follows a reference step from 500 to 495 MHz. The model follows both within 9%. At ss and ff the loop bench takes the two-run form, in which the model settles within 0.5 ps and the transistors hold nine edges a cycle through a period step and correct every error in the right direction. The model follows their step within 14% at ss and 22% at ff, which misses the 20% row. The line bench covers 2.7 to 4.5 GHz at every corner with bands that step by at most 5.9% and tune by at least ±10%. The pump ratio falls with the band group, which holds the loop gain between 0.13 and 0.21 and the bandwidth between 11 and 19 MHz, and the model relocks within 48 cycles with at least 9.5% of drift margin. The bias wakes within 7 cycles at every corner. The real-number model closes the controller's loops in the logic bench, which searches at 300 and 500 MHz with the fits of all three corners and covers standby, wake, loss of lock, overrides and a calibration that can't succeed.

Several figures are still open, and every one stands in `signoff/pending` with its reason, so `signoff run` ends in SIGNOFF OPEN and the design is not signed off. The one-shot readings near a crossing read late (8 of 16 at tt). The model's period step differs from the transistors' by 22% at ff. The bias ripple spreads the output intervals past the 1 ps budget with no mismatch after three attempts at it, and the bias current stands up to 14% above C_s·f_ref·vctl against the plan's 5%. A code's delay still depends on the codes before it by up to 1%, and the duty cycle misses the stretch row at ff. The edge spacing under mismatch meets its row at 8.5 ps on the 16-times stage, but its bench runs outside CI, and the reference spur misses the stretch row at −31.4 dBc. The noise budget, the doubled wire loads and the logic's flow are not built.

doc/design_review.rst holds the review findings with the run or test that covers each, doc/cases/ the studies behind them, and doc/failures/ one short note for each design failure met so far.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: the nine leaf blocks (refgate, dstage, tapbuf, combiner, outbuf, pfd, cp, bias, retime) and the parents inbuf, line and mdll |
| rtl/ | the controller mdll_ctrl: sequencer, synchronisers, one-shot reading, band search, lock detector, registers, falling-edge launch |
| model/ | the real-number model of the macro, its assertions, the top that joins it to the controller, and the committed per-corner fits in params/ (written by `make model-params`) |
| benches/ | signoff decks (line, pfdcp and the block benches), `mdll.py` (the model and loop benches), `oneshot.py`, the logic bench in logic/, the co-simulation wrapper in cosim/, and the behavioural stand-in loop in behav/ |
| tools/mdllbench/ | block runs, model fits, model runs, the co-simulated lock runs, the two-run form and the model comparison of the model and loop benches |
| tools/mdllmeas/ | edge, phase error, edge count, duty, power, interval, step agreement and one-shot measurements of the loop waveforms |
| tools/plot_lock.py | generator of doc/figures/lock_tt.png |
| tools/crossings.py | generator of doc/crossings.md from the runs of `make crossings` |
| tests/ | pytest tests of the measurement and bench code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, review cases, the crossing results and design failure notes |
