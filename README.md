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

Every figure below is from the schematic (transistor netlists with 0.15 fF of wire on each net and ideal passives scaled by the corner), made by the CI run of `signoff run signoff/mdll.toml` on this tree unless the run column says otherwise. Nothing here comes from the model or from an extracted layout, because neither exists yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| phase error over the last 20 cycles of the lock run, tt | 3.16 ps | at most 10 ps | loop bench, tt |
| phase error at the first compared edge, tt | 323.1 ps | at least 100 ps | loop bench, tt |
| output rising edges in each of the last 20 reference cycles, tt | 9 | exactly 9 | loop bench, tt |
| supply power in lock at 4.5 GHz into 100 fF, tt | 0.83 mW | at most 20 mW | loop bench, tt |
| output duty cycle in lock, tt | 46.1% | 47 to 53% (stretch) | loop bench, tt |
| the nine output intervals of the last cycle, tt | 217.9 to 226.2 ps | | loop bench, tt |
| P9 - P0 - T in lock, tt | -0.32 ps | | loop bench, tt |
| static phase error, ss | 0.25 ps | at most 10 ps | pfdcp bench, ss |
| output range over all bands, tt | 1.59 to 8.43 GHz | 2.7 to 4.5 GHz covered | line bench, tt |
| output range over all bands, ss | 1.14 to 5.64 GHz | 2.7 to 4.5 GHz covered | line bench, ss |
| least overlap of adjacent bands, tt and ss | 73.1% and 53.9% | at least 10% | line bench |
| largest band span, tt and ss | 1.34 and 1.20 | at most 2 | line bench |
| line figures at ff | none, the bench stops on its time step | | line bench, ff |

The lock transient at tt is drawn in doc/figures/lock_tt.png, made by tools/plot_lock.py from the per-cycle file of the loop bench. Bandwidth, relock, random jitter, edge spacing and model agreement have no figure yet, because the model, the noise budget and the mismatch run are not built. The datasheet (doc/datasheet.md) has the block figures and the CPU time of the lock run.

![lock transient at tt](doc/figures/lock_tt.png)

## Use

Two commands on a fresh machine, from the project root:

| Command | What it does |
|---|---|
| `make lock` | the closed lock run of the whole transistor loop at the typical corner (`signoff sim signoff/mdll.toml loop --corner tt`) |
| `make test` | the unit tests of the measurement code, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what these use (make from Debian, numpy, scipy, matplotlib and pytest from PyPI) and runs `make test`. One bench at one corner runs with `make line CORNER=ss`, `make pfdcp CORNER=ss` or `make loop`.

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT` with its BSIM-CMG OSDI model, Python 3.11, and `signoff`, the sign-off command installed on the design machines. signoff judges every bench against the locked limits in `signoff/mdll.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`, which CI prints, and the design is not signed off.

## Status

The whole loop is built as first-cut transistor circuits and locks at the typical corner. The control logic is not built yet: in the lock run the control pins (band, en_line, en_pfd, clr, pump_en, the presets and bias_en) are driven from the testbench through inverter drivers with real edges, in the sequence the logic is to use. The real-number model, the noise budget, the mismatch run, the one-shot bench, the logic's flow and the four planted faults are not built either, and the closed loop has not been run at ss or ff. Every one of these stands in `signoff/pending` with its reason, so `signoff run` ends in SIGNOFF OPEN, and the design is not signed off.

The lock run starts band 6 with vctl preset to vlo, the control extreme farther from the period at tt. On the bias block band 6 spans 1.67 to 2.20 ns of line delay at tt, which centres the 2 ns period best (line bench, tt). The bias gets ten reference cycles to settle after power-up. en_line then opens in the low phase of the reference while the preset is released and the pump connected, and en_pfd opens one cycle later. The run then lasts 32 compared cycles. The closed loop needs a 2 ps step limit (doc/failures/loop-timestep.md), and its CPU time is recorded in the bench log and in the datasheet.

The behavioural loop in benches/behav/ closed the loop first on stand-ins with the same ports, to settle polarity, edge pairing and settling. doc/design_review.rst holds the review findings and the run or test that covers each, doc/cases/ the two studies behind them, and doc/failures/ one short note for each design failure met so far.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: the nine leaf blocks (refgate, dstage, tapbuf, combiner, outbuf, pfd, cp, bias, retime) and the parents inbuf, line and mdll |
| benches/ | signoff decks (line, pfdcp) and block benches, the loop bench (`loop.py` with `loop_tb.sp`), and the behavioural stand-in loop in behav/ |
| tools/mdllmeas/ | edge, phase error, edge count, duty and power measurement of the loop waveforms |
| tools/plot_lock.py | generator of doc/figures/lock_tt.png |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, review cases, design failure notes and the lock figure (doc/figures/lock_tt.png, written by tools/plot_lock.py) |
