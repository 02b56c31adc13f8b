# Relock held back by the kept band's confirmation

On a wake from standby the controller confirmed the kept band as it confirms a search result: one reading at vlo and one at vhi, each holding its preset for the settle count of 6 cycles, and the reading at vhi, which expects an early sign, waiting the whole sign wait of 10 cycles when the sign had not changed. With the acquire settle and the pairing after them, the pump started 39 cycles after the wake at every corner, and the model bench's relock came to 46 cycles at tt, 55 at ss and 44 at ff against 50. At ss the loop gain of 0.143 took another 16 cycles to settle from the vmid preset.

A band that held lock when standby was entered is now read once, at vhi, and that reading takes its value at the first look. A line that has slowed past the band reads late there and starts a full search at once. A line that has become faster than the band is not read, so the pump takes vctl below vlo where it can and the loop locks there with less drift margin, or the acquire bound (200 cycles without lock, then a new search) ends the attempt. With the ss table, band 1 and the line delay scaled by 0.90 in standby, so that D(vlo) is 1845 ps against T of 2000 ps, the loop locked again 37 cycles after acquire began and made no new search (logic bench's drift_edge case with the scale and band changed, run once outside the bench). The lock detector then treats that lock like any other as the line drifts on. A reading at the first look can miss only a line edge that is still in the line about two periods after it entered, which needs a line at least twice as slow at vhi as the one that held lock. Every other band keeps both readings and the full sign wait: an override, a search result, and a band that was still in acquire or had lost lock when standby was entered.

The pump now connects 26 cycles after the wake write in the logic bench (`signoff sim signoff/mdll.toml logic --out build/logic`, 2026-12-24, case standby_locked_tt_500), and relock is 34 cycles at tt, 43 at ss and 32 at ff. These are model figures, from the relock scenario of the model bench (`+scenario=relock`, 500 MHz, run of 150 cycles) run with the committed tables model/params/tt.txt, ss.txt and ff.txt on 2026-12-24, and not from the schematic.
