# One-shot readings on the present blocks

The oneshot bench (`make oneshot CORNER=X`, that is `signoff sim benches/oneshot.toml oneshot --corner X -j 1`, outside CI, schematic) settles the bias and pump at vlo or vhi, idles the line three cycles, and reads the sign of D − T with the real detector and retime at the two codes on each side of T, in both enable orders, at 500 and 300 MHz. Its code table (benches/oneshot.py) is the model bench's band scan of `make model-params` of 2026-12-24, on the bias with its stage-gate copy and the stage with local band bits. The runs below are of 2026-12-24 on those blocks.

| Corner | Tree | Readings wrong | CPU |
|---|---|---|---|
| tt | af1ba8a | 0 of 16 | 5106 s |
| ss | 17150bb | 0 of 16 | 4184 s |
| ff | 62569a9 (same codes as the present table) | 2 of 16 | 9418 s |

At ff, code 8 at 300 MHz and vlo reads late by 4.06 and 5.63 ps in the two enable orders, where the band scan puts it 0.6 ps early (doc/failures/oneshot-ff-time-zero.md), so the row stays open at ff.

At ss every sign is right. The line delays that the readings print, against the band scan's steady delays of the same codes:

| Reading at ss | one-shot delay, both enable orders | band scan | difference |
|---|---|---|---|
| 500 MHz vlo, code 0 | 1946.2, 1946.3 ps | 1955.8 ps | −9.6 ps |
| 500 MHz vlo, code 1 | 2040.0, 2040.1 ps | 2050.2 ps | −10.2 ps |
| 500 MHz vhi, code 4 | 1993.3, 1993.1 ps | 1999.2 ps | −6.0 ps |
| 500 MHz vhi, code 5 | 2072.4, 2072.3 ps | 2078.7 ps | −6.4 ps |
| 300 MHz vlo, code 5 | 3251.9, 3251.7 ps | 3252.8 ps | −1.0 ps |
| 300 MHz vlo, code 6 | 3404.7, 3404.3 ps | 3406.1 ps | −1.6 ps |
| 300 MHz vhi, code 13 | 3303.3, 3303.4 ps | 3304.7 ps | −1.4 ps |
| 300 MHz vhi, code 14 | 3418.8, 3418.9 ps | 3420.2 ps | −1.3 ps |

The two columns come from different runs (the reading deck and the model bench's line deck), whose vctl presets are not the same node, so the difference is not the first-edge error of DR-37 alone; that error is measured by the first-edge deck, which was not rerun on these blocks (first_edge in signoff/pending). At 500 MHz the one-shot edge is 6 to 10 ps faster than the scan, twice the 5 ps of DR-37, and every code still reads on its own side of T: the nearest, code 4 at vhi and 500 MHz, lies 0.8 ps inside T in the scan, and a faster first edge only moves it further inside, while the late codes lie 40 ps or more past T.
