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

RESULTS_TABLE

## Use

Two commands on a fresh machine, from the project root:

| Command | What it does |
|---|---|
| `make lock` | the closed lock run of the whole transistor loop at the typical corner (`signoff sim signoff/mdll.toml loop --corner tt`) |
| `make test` | the unit tests of the measurement code, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what these use (make from Debian, numpy, scipy, matplotlib and pytest from PyPI) and runs `make test`. One bench at one corner runs with `make line CORNER=ss`, `make pfdcp CORNER=ss` or `make loop`.

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT` with its BSIM-CMG OSDI model, Python 3.11, and `signoff`, the sign-off command of this workplace. signoff judges every bench against the locked limits in `signoff/mdll.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`, which CI prints, and the design is not signed off.

## Status

The whole loop is built as first-cut transistor circuits and locks at the typical corner. The control logic is not built yet: in the lock run the control pins (band, en_line, en_pfd, clr, pump_en, the presets and bias_en) are driven from the testbench through inverter drivers with real edges, in the sequence the logic is to use. The real-number model, the noise budget, the mismatch run, the one-shot bench, the logic's flow and the four planted faults are not built either, and the closed loop has not been run at ss or ff. Every one of these stands in `signoff/pending` with its reason, so `signoff run` ends in SIGNOFF OPEN, and the design is not signed off.

The lock run starts band 5 with vctl preset to vlo, the control extreme farther from the period at tt. The bias gets ten reference cycles to settle after power-up. en_line then opens in the low phase of the reference while the preset is released and the pump connected, and en_pfd opens one cycle later. The run then lasts 32 compared cycles. The closed loop needs a 2 ps step limit (doc/failures/loop-timestep.md), and its CPU time is recorded in the bench log and in the datasheet.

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
| doc/ | datasheet, design review table, review cases and design failure notes |
