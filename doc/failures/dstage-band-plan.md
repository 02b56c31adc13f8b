# Band steps and span of the stage

The former stage stepped by up to 9.1%, 9.3% and 9.7% between adjacent codes at tt, ss and ff, and its bands spanned only 1.19 at ss, against a plan of at most 7% a step and at least 1.222 a band (±10%). Its bank unit of about 0.47 fF was large against the 3.85 fF fixed load, so the first codes stepped the most, and its two-fin inverter pmos shared the pull resistance with the starve device and flattened the delay against I_s at ss.

The stage now meets the plan on the line bench at every corner. Its inverter pmos has 3 fins (nmos still 2), its bank capacitors are 0.16, 0.48, 1.09, 2.33 and 4.85 fF (about 0.57 of the former, the LSB trimmed to 0.88 of that, and b2 to b4 made 4, 8 and 12% heavier) and its fixed load is 4.4 fF. The switches, the starve devices, the device count and the code-0 delay (about 140 ps a stage at vmid and tt) are unchanged. The heavier upper bits are needed because a capacitor that floated behind its off switch is not fully charged at the first edge after its bit closes. With plain trims code 16 came out only 0.16% slower than code 15 in the bench's code sequence.

Line bench runs of 2026-12-21 on the study's stage and the bias as it then was (`signoff sim signoff/mdll.toml line`, schematic):

| Figure | tt before | ss before | ff before | tt | ss | ff |
|---|---|---|---|---|---|---|
| fout_min, fout_max (GHz) | 1.13, 8.47 | 0.93, 5.71 | 1.13, 11.2 | 1.46, 8.46 | 1.27, 5.84 | 1.38, 10.7 |
| least overlap | 72.4% | 52.8% | 84.7% | 85.7% | 75.9% | 90.8% |
| band span, least and largest | 1.31, 1.55 | 1.19, 1.34 | 1.56, 1.78 | 1.38, 1.62 | 1.235, 1.41 | 1.62, 1.81 |
| largest adjacent step | 9.1% | 9.3% | 9.7% | 5.9% | 5.9% | 6.4% |
| order violations | 0 | 0 | 0 | 0 | 0 | 0 |
| code-0 move with history | 0.31% | 1.09% | 0.20% | 0.41% | 1.01% | 0.29% |
| middle band at 500 MHz | 7 | 2 | 10 | 10 | 3 | 13 |

These study runs were made before the bias wake mend (doc/failures/bias-wake-window.md), which moves G by a few percent. With it, the line bench in the clean-clone CI run of commit ddc0698 gives a largest step of 5.8%, 5.9% and 5.9%, a least span of 1.38, 1.235 and 1.57, a largest span of 1.60, 1.41 and 1.89 and a least overlap of 85.5%, 75.9% and 90.0% at tt, ss and ff.

Trials that were set aside, on a one-stage scratch deck that matched the bench to 0.1% at ss: three fins on both inverter devices (9.4% step, and the most loop gain at ff), four on both (9.1%), three nmos fins (span 1.230 at ss and a worse duty cycle), four pmos fins (about 30% more line slope at tt, past the bandwidth row) and bank scales of 0.68, 0.63 and 0.60 (steps of 7.0, 6.6 and 6.4%, too little margin).

The middle bands move from 7, 2 and 10 to 11, 3 and 16 (model bench), and the line slope at the lock point rises. The pump's band groups (bands 0 to 3, 4 to 7 and 8 to 31) were kept, because the model bench then gives a = 0.13, 0.16 and 0.21 at tt, ss and ff with the mended bias (CI run of ddc0698), against 0.22, 0.12 and 0.24 before, with tt moving into the one-leg group. The loop bench at tt overrides band 11, the middle band, and keeps band 2 at ss, inside the new c_lo to c_hi range of 1 to 5. At ff it holds the middle band 16, because band 10 lies near the low end of the range there and the two-run form's check run started 251 ps from lock (doc/failures/loop-check-start-drift.md). The history of the nmos bank (code-0 move) is unchanged by these sizes.

## The 16-times stage

For mismatch every device that sets the delay is now 16 times the fins above, with the bank at 3.22, 7.60, 15.82, 32.13 and 64.5 fF on transmission gates and a 70.4 fF fixed load (doc/failures/dstage-first-edge-ss.md, doc/cases/stage-mismatch.md).
The bias's output stage is scaled by 16 as an interim.
`signoff sim signoff/mdll.toml line --corner tt -j 1` and `--corner ss` on 2026-12-22 (schematic) give the figures below. The ff run stopped at the end of its supply ramp (doc/failures/line-ff-ramp-stall.md).

| Figure | tt | ss |
|---|---|---|
| fout_min, fout_max (GHz) | 1.585, 8.63 | 1.407, 5.98 |
| least overlap | 85.0% | 76.1% |
| band span, least and largest | 1.380, 1.585 | 1.237, 1.389 |
| largest adjacent step | 5.84% | 5.69% |
| order violations | 0 | 0 |
| code-0 move with history | 0.027% | 0.017% |
| middle band at 500 and 300 MHz | 11, 18 | 4, 12 |

The ties of the off capacitors take out the history of code 0, which moved by 0.41% at tt and 1.01% at ss with the floating nmos bank. At ss and 500 MHz the line bench's delays of codes 0, 10 and 16 at vlo agree with the first edge of the first-edge deck within 1 ps.

On the rebuilt bias (line bench runs of 2026-12-23) the least band span at ss is 1.193, below the plan's 1.222, where the interim bias gave 1.237. tt gives 1.339 and ff 1.494, and the largest steps stay under 7% at every corner. The rebuilt bias's current at ss stands up to 10% below C_s·f_ref·vctl at vhi (bias_gain), which narrows the control range there, so the span at ss rests on the bias gain. Not mended yet.
