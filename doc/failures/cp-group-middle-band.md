# Loop gain at tt below the plan after the stage grew

The model bench at tt on the rebuilt bias and the 16-times stage (`signoff sim signoff/mdll.toml model --corner tt -j 1`, run of 2026-12-23) chose band 9 as the middle band. Bands 8 to 31 were the 2-fin pump group, whose pump ratio is about 2.9 at tt. So the loop gain a was 0.109, below the plan's 0.12 to 0.22, the bandwidth 9.17 MHz, and relock took 56 cycles against 50.

The whole transistor settling at tt with band 11 held (loop bench run of the same day) closed its phase error by about 9% a cycle. The last 20 cycles that it judges still held 16.5 ps against 10 ps. The step run ended 15 ps from lock, where the model had locked, so the model's period step differed by 68.7%.

Cause: the pump groups were set on the former line, whose middle band at tt was 7 (group 1). The 16-times stage moved the middle bands to 2, 9 and 13 at ss, tt and ff, so tt fell into the group meant for the fast corner.

Fix:
- The 4-fin group now reaches up to band 11 (spice/cp.sp): below12 = not (b4 or (b3 and b2)), and below4 = not (b2 or b3 or b4) as before.
- Band 9 at tt takes the group-1 ratio (about 5.4). ss (band 2, group 0) and ff (band 13, group 2) keep their ratios.
- The pump bench's bands 4 to 7 and the pump_ratio row do not move.
- The loop bench holds the middle band at every corner (9 at tt, 13 at ff), where it had held 11 and 16.

The model with the new grouping relocks in 48 cycles at tt on the committed table (model run of 2026-12-23). ss stays at 54 cycles. Its count is mostly the controller's confirmation at vlo and vhi (the pump starts 39 cycles after the wake), so a larger group-0 ratio gains little. In the model, 7/6 of the ratio gave 52 cycles and 8/6 gave 50.
