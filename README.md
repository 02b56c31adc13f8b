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

FILL_RESULTS

## Use

Two commands on a fresh machine, from the project root:

| Command | What it does |
|---|---|
| `make lock` | the transistor lock runs at the typical corner with the controller RTL co-simulated, and the model against them (`signoff sim signoff/mdll.toml loop --corner tt`) |
| `make test` | the unit tests of the measurement code, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what these use (make and patch from Debian, numpy, scipy, matplotlib and pytest from PyPI), checks for ngspice, Verilator, Icarus, Yosys, signoff and the ASAP7 model, and runs `make test`. One bench at one corner runs with `make line CORNER=ss`, `make model CORNER=ss` or `make loop`. `make logic` runs the controller's bench around the model, `make rtl-lint` and `make rtl-synth` lint and synthesise the controller, and `make model-params` refits the committed model tables at tt, ss and ff.

The project needs these tools on the machine: ngspice 45 with OSDI and its Verilator bridge (`ngspice vlnggen`), Verilator 5, Icarus Verilog, Yosys with read_slang, the ASAP7 PDK under `$PDK_ROOT` with its BSIM-CMG OSDI model, Python 3.11, and `signoff`, the sign-off command installed on the design machines. signoff judges every bench against the locked limits in `signoff/mdll.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`, which CI prints, and the design is not signed off.

## Status

FILL_STATUS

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
