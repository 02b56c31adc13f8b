# Real-number model of the multiplier macro

`mdll_model` (mdll_model.sv) stands for the analog macro of spice/mdll.sp with the same pins. It is event driven: every reference edge that passes an open gate is carried through its stages one at a time, and the control voltage and the bias currents are brought forward exactly between events. `mdll_top` joins it to the controller RTL `mdll_ctrl`, and `mdll_checks` holds the lock and standby assertions. `mdll_tb` runs the scenarios of the model bench (benches/mdll.py model), and `mdll_model_tb` drives the model pins alone for the unit tests.

## Equations

The bias forces vctl across a switched-capacitor resistor clocked by the buffered reference, so its target current is I = C_s·f_ref·vctl, with f_ref taken from the last two reference edges. At equal C_s·f_ref·vctl the line runs slower with the bias clocked at 500 MHz than at 300 MHz (by 13 to 15% on the blocks of the first model runs), so C_s is an effective value fitted at both clocks and taken on a straight line in the period between them. The bias block reaches that target in two parts, and the model follows both. The replica forces vctl across a resistor, so its current is I_r = ρ·C_s·vctl/2000 ps whatever the reference rate, and the starve current takes it through one pole, y_r' = (I_r − y_r)/τ_r. The trim holds the rest. At every reference edge the ramp of the period just ended is compared with vctl, and the trim's set value moves by

ΔI_t = g·(T/2000 ps)·(I − Q/T)

a time d after the edge, where T is that period, I the target at the edge and Q the charge of the starve current over the period. The factor T/2000 ps is there because the integrator takes a charge, I·T − Q, once a period. The trim follows its set value through a pole of its own, y_t' = (I_t − y_t)/τ_t, and the current on the trim's own diode is y_r + y_t. That current is what the ramp integrates and what the pump copies. The stage gates hang on a matched output copy with 2 pF on each bias node, so the stage starve current follows it through one more pole, y_s' = (y_r + y_t − y_s)/τ_o. A control step therefore reaches the line at once through the replica (the share ρ of it) and the remainder a period at a time, while a step of the reference period, which leaves vctl and the replica alone, reaches it only after the first long period has ended. The model bench first takes τ_o from the voltages of the trim's diode and the stage gate in its bias block run, as the pole through which the one follows the other, and then fits ρ, τ_r, g, d and τ_t to the stage current of the same run after a 20 mV control step up and back at 500 MHz, model and run both averaged over a sliding reference period.

When bias_en rises, the replica and the trim start at their settled values (I_r and I − I_r at the present vctl), or at the second reference edge if the period is not known by then, and the starve current is scaled by the wake envelope 1 − exp(−t·ln 50/t_wake), which is within 2% at t_wake. The trim takes no step from a period in which the bias was off. With bias_en low the starve current is zero and the ladder taps are dead.

The delay of the nine line stages is a fit per band against the stage starve current y_s, ln D = c0 + c1·x + c2·x² with x = ln(I_s/I_norm), straight in log-log outside the fitted range, and multiplied by the `delay_scale` pin. One stage is D/9. Each stage delay is taken from the starve current at the middle of its transition. The line path is the gate, the two stages of the input buffer, the nine line stages and a tap; the replica path is the gate, two stages and a tap. A correction made at a comparison has already missed the input buffer of the edge then entering the line, so 2/9 of it reaches the comparison one cycle later. An edge that meets a starve current under 0.1% of I_norm is dropped.

The detector is a tri-state phase-frequency detector. The first of the two edges raises up (replica, line late) or dn (line), the second ends the comparison, and both clear after the reset pulse. The phase error is t_fb − t_ref. At the first edge plus the retime window, sign takes the side that rose first and win is set when both are high. clr holds the detector cleared, and edges arriving during the reset pulse are ignored.

While pump_en is high, up sources I_up = r_up(vctl)·I_s and dn sinks I_dn = r_dn(vctl)·I_s into the loop capacitor, with r_up and r_dn piecewise linear in vctl. A preset pin holds vctl at its ladder tap, and vctl stays within 0 and vdd.

The closed-loop bandwidth is read from the model as the loop bench reads it from the transistors. The kick scenario of `mdll_tb` holds lock for `+hold` cycles, then `draw_charge` takes `+kick_fc` femtocoulombs from the loop capacitor in the middle of the next cycle, and the run goes on for `+run` cycles. The same run with `+kick_fc=0` is its twin. The difference of the line delay P9 − P0 − T of the two line traces, cycle by cycle, is the closed loop's impulse response, and its −3 dB point is read against its own DC value with a geometric tail (tools/mdllmeas/bandwidth.py).

## Parameters

The plusarg `+model_params=FILE` names a table of `name = value` lines (`#` starts a comment). A missing file, a missing name, a name given twice or a value that is not a number is a `$fatal`. Units are V, fF, uA and ps.

| Name | Meaning |
|---|---|
| vdd, vlo, vmid, vhi | supply and the ladder taps |
| cs_ff | switched capacitor C_s at 500 MHz, from the bias block's current at vmid |
| cs_slow_ff | C_s at 300 MHz, chosen so that the line runs at both clocks fall on one curve |
| c_loop_ff | loop capacitance, from one pump pulse into the free control node |
| i_norm_ua, line_x_min, line_x_max | current of x = 0 and the fitted range of x |
| line_NN_c0, line_NN_c1, line_NN_c2 | delay fit of band NN (00 to 31) |
| bias_replica_ratio | replica current ρ over C_s·f_ref·vctl at 500 MHz |
| bias_replica_tau_ps | pole τ_r of the replica part |
| bias_trim_gain | share g of the period's shortfall that the trim takes, at 500 MHz |
| bias_trim_delay_ps, bias_trim_tau_ps | delay d of the trim step after its reference edge, and its pole τ_t |
| bias_out_tau_ps | pole τ_o of the output copy between the trim's diode and the stage gates (0 for none) |
| bias_wake_ps | time from bias_en until the starve current is within 2% |
| pump_vctl_K | the five control levels of the pump runs (K = 0 to 4) |
| pumpG_up_K, pumpG_dn_K | pump currents over the starve current at those levels for band group G: bands 0-3, 4-11 and 12-31 (G = 0 to 2) |
| pfd_reset_ps, retime_window_ps | detector reset pulse and retime window |
| gate_ps, tap_ps | reference gate and tap delays, common to both paths |

Other plusargs: `+model_trace=FILE` writes one line per comparison (time, phase error, vctl, band, pump enable), `+model_line_trace=FILE` writes the P0 and P9 times of every edge that passes the line, and `+model_bias_settled` starts the bias awake and settled at the first preset with the bias on, as the transistor lock run does, and the bias follows every later preset, a confirmation reading's among them, through its poles and its trim. `+model_bias_trace=FILE` writes the stage starve current every `+model_bias_sample_ps` (20 ps by default) and at every reference edge and preset. These samples split the pump's intervals, so it serves the bias tests and not the loop runs.

The committed tables in params/ come from `make model-params`, which runs the model bench at tt, ss and ff. The bench fits the model from its own block runs at its corner, with the stair of the middle band and of the band that the loop bench holds there, and prints params_changed, the count of parameters of the committed table that differ from that fit (row model_table, at most 0). The loop and logic benches read the committed tables.

## Assertions

Every failure is counted and printed, and `assertion_failures` of `mdll_top` is their sum.

| Check | Where |
|---|---|
| band is never unknown | mdll_model |
| band does not change while the pump is enabled | mdll_model |
| lock rises only after a comparison inside the retime window | mdll_checks |
| lock is held over no more comparisons outside the window than the loss count and four | mdll_checks |
| en_line, en_pfd, pump_en and bias_en are low in reset, with enable clear and in standby | mdll_checks |
| bias_en is high outside reset and standby | mdll_checks |

The register checks follow the control register as written and allow four cycles for the controller to respond. Verilator builds the model (`--binary --timing --assert`). Icarus does not serve because the parameter table is an associative array.
