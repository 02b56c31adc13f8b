# hemclock-multiplier

A clock multiplier for the fabric clock of a network-on-chip router. It is an edge-combining multiplying delay-locked loop that turns a 300 to 500 MHz reference into nine times its rate (2.7 to 4.5 GHz) and drives a 100 fF clock load. The circuits are hand-written SPICE on ASAP7 low-threshold FinFETs at 0.7 V ±5%, -40 to 125 °C. This is a pre-layout design.

A nine-stage delay line is locked to one reference period. Every stage input and every stage mid node is tapped, and nine NAND2 gates turn each rising edge into a pulse half a stage wide. A NAND3–NOR3 tree merges the nine pulses into one clock at nine times the reference, with a duty cycle set by matched stage delays rather than by the reference. Each stage tunes by a current-starved control of modest range, and a 5-bit switched-capacitor bank in every inverter sets the band. The bias converts the control voltage to current through a switched-capacitor resistor clocked by the reference, so the loop gain is a ratio of capacitors.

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

Transistor figures are from the schematic (transistor netlists with 0.15 fF of wire on each net and ideal passives scaled by the corner) and model figures from the real-number model fitted to schematic block runs at the same corner. Each was made by the clean-clone run of `.ci/run` on this design (`signoff run signoff/mdll.toml`), except where the run column says otherwise. Nothing comes from an extracted layout, because nothing analog is drawn. The lock runs are made at tt only, so ss and ff have no closed-loop figure.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| phase error over the last 20 cycles of the lock run | 0.36 ps | not run | not run | at most 10 ps | loop bench, schematic, controller co-simulated |
| phase error at the first compared edge | 406 ps | not run | not run | at least 100 ps | loop bench |
| output rising edges in each of the last 20 reference cycles | 9 | not run | not run | exactly 9 | loop bench |
| supply power in lock at 4.5 GHz into 100 fF | 0.86 mW | | | at most 20 mW | loop bench |
| model against transistors, settling and period step | 14.7% | not run | not run | at most 20% | loop bench waveforms against the model fitted by the model bench at tt |
| nine output intervals in lock, peak to peak | 7.42 ps | not run | not run | 1 ps budget | loop bench |
| output duty cycle in lock | 45.7% | not run | not run | 47 to 53% (stretch) | loop bench |
| static phase error | | 0.25 ps | | at most 10 ps | pfdcp bench, schematic |
| output range over all bands (300 MHz low end, 500 MHz high end) | 1.13 to 8.43 GHz | no figure | no figure | 2.7 to 4.5 GHz covered | line bench, schematic |
| least overlap of adjacent bands, largest span | 73.0%, 1.55 | no figure | no figure | at least 10%, at most 2 | line bench |
| loop gain a and bandwidth at the middle band | 0.218, 19.6 MHz | 0.131, 11.2 MHz | no figure | 8 to 25 MHz | model bench (model) |
| relock from standby | 47 cycles | 56 cycles | no figure | at most 50 | model bench (model) |
| bias wake, model bench and bias bench | 9 and 8 cycles | 10 and 10 | no figure and 7 | at most 10 | model bench, bias bench (schematic) |
| drift margin at 50 °C either way | 8.0% | 0.89% | no figure | at least 1% | model bench (schematic line runs) |
| one-shot sign readings wrong | 4 of 16 | 1 of 16 | no table | none | oneshot bench, schematic |
| logic bench | 0 failures at tt and ss fits, 5 ff cases not run | | | no failure, at least 50 checks | logic bench (model), 383 checks |
| outputs unknown after reset | 0 | | | none | Icarus reset test |

At ss and ff the line bench fails its own settling check (the code-0 delay moves by 1.03% and 2.48% during the run, against 1%), so it prints no range figure there. The model bench stops at ff in its 300 MHz line scan on a time-step failure. In that run the loop bench's model refit stopped on a coding error after both transistor lock runs had finished, so the bench printed nothing. The lock figures above were measured from those two runs' waveforms with the bench's own measurement code, and the model comparison used the model bench's tt fit from the same run. The error is corrected, and the corrected refit, run on its own at tt on the same netlist, gave the same 14.7% against those waveforms. Edge spacing, random jitter and the flow have no figure yet.

The lock transient at tt is drawn in doc/figures/lock_tt.png, made by tools/plot_lock.py from the per-cycle file of the loop bench's settling run.

![lock transient at tt](doc/figures/lock_tt.png)

## Use

Two commands on a fresh machine, from the project root:

| Command | What it does |
|---|---|
| `make lock` | the transistor lock runs at the typical corner with the controller RTL co-simulated, and the model against them (`signoff sim signoff/mdll.toml loop --corner tt`) |
| `make test` | the unit tests of the measurement code, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what these use (make and patch from Debian, numpy, scipy, matplotlib and pytest from PyPI), checks for ngspice, Verilator, Icarus, Yosys, signoff and the ASAP7 model, and runs `make test`. One bench at one corner runs with `make line CORNER=ss`, `make model CORNER=ss` or `make loop`. `make logic` runs the controller's bench around the model, `make rtl-lint` and `make rtl-synth` lint and synthesise the controller, and `make model-params` refits the committed model tables at tt, ss and ff.

The project needs these tools on the machine: ngspice 45 with OSDI and its Verilator bridge (`ngspice vlnggen`), Verilator 5, Icarus Verilog, Yosys with read_slang, the ASAP7 PDK under `$PDK_ROOT` with its BSIM-CMG OSDI model, Python 3.11, and `signoff`, the sign-off command installed on the design machines. signoff judges every bench against the locked limits in `signoff/mdll.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`, which CI prints, and the design is not signed off.

## Status

The whole macro is transistor circuits, and the controller RTL runs inside the transistor lock run through ngspice's d_cosim and Verilator. At tt the controller confirms the overridden band 7 late at vlo and early at vhi, acquires from the vlo preset and locks within 0.4 ps, and a second run started in lock follows a reference step from 500 to 495 MHz. The model follows both within 15%. The real-number model closes the controller's loops in the logic bench, which searches at 300 and 500 MHz with the tt and ss fits and covers standby, wake, loss of lock, overrides and a calibration that can't succeed. The model bench gives bandwidth, relock, wake and drift figures at tt and ss.

Several figures are still open, and every one stands in `signoff/pending` with its reason, so `signoff run` ends in SIGNOFF OPEN and the design is not signed off. The lock runs are not made at ss and ff, the line bench misses its settling check there, the model bench does not finish at ff, relock and drift margin miss at ss, and the one-shot readings near a crossing read late. A reworked bias and stage that met the ripple and band plans on their own benches were set aside because they doubled the closed loop's run time (doc/failures/bias-sampled-loop.md). The noise budget, the mismatch run, the doubled wire loads and the logic's flow are not built.

doc/design_review.rst holds the review findings with the run or test that covers each, doc/cases/ the studies behind them, and doc/failures/ one short note for each design failure met so far.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: the nine leaf blocks (refgate, dstage, tapbuf, combiner, outbuf, pfd, cp, bias, retime) and the parents inbuf, line and mdll |
| rtl/ | the controller mdll_ctrl: sequencer, synchronisers, one-shot reading, band search, lock detector, registers, falling-edge launch |
| model/ | the real-number model of the macro, its assertions, the top that joins it to the controller, and the committed per-corner fits in params/ (written by `make model-params`) |
| benches/ | signoff decks (line, pfdcp and the block benches), `mdll.py` (the model and loop benches), `oneshot.py`, the logic bench in logic/, the co-simulation wrapper in cosim/, and the behavioural stand-in loop in behav/ |
| tools/mdllbench/ | block runs, model fits, model runs, the co-simulated lock runs and the model comparison of the model and loop benches |
| tools/mdllmeas/ | edge, phase error, edge count, duty, power, interval, step agreement and one-shot measurements of the loop waveforms |
| tools/plot_lock.py | generator of doc/figures/lock_tt.png |
| tests/ | pytest tests of the measurement and bench code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, review cases and design failure notes |
