# Line delay drift at fixed process

The nine-stage line delay D was taken at the tt models (cscale = rscale = 1) from one stage between real neighbours scaled by nine, as the line bench does, with vlo, vmid and vhi at 3/7, 4/7 and 5/7 of the supply and T = 2000 ps.
These runs biased the stages from a bench current source (I_s = 100 fF × 500 MHz × vctl) in place of the bias block, so they leave out the bias block's own drift with supply and temperature. That study deck is not kept in the project, because every committed bench biases the line from the bias block. The line bench (`signoff sim signoff/mdll.toml line --corner tt --at vdd=0.665,temp=125` and the other pairs) is to repeat the table on the bias block, and the item stays open as band_drift in signoff/pending.

| Supply (V) | Temp (C) | Code 5 D at vlo / vmid / vhi (ps) | Code 6 D at vlo / vmid / vhi (ps) | Code 7 D at vlo / vmid / vhi (ps) | Code 6 drift at vmid | Code 6 drift, vctl held at 0.4 V | Code 6 T - D(vhi) (ps) | Code 6 D(vlo) - T (ps) |
|---|---|---|---|---|---|---|---|---|
| 0.700 | 25 | 2224 / 1901 / 1731 | 2385 / 2037 / 1854 | 2529 / 2158 / 1964 | 0.0% | 0.0% | 146 | 385 |
| 0.665 | 25 | 2321 / 2000 / 1832 | 2487 / 2142 / 1960 | 2636 / 2269 / 2076 | +5.2% | +2.8% | 40 | 487 |
| 0.735 | 25 | 2144 / 1818 / 1648 | 2300 / 1949 / 1765 | 2440 / 2067 / 1871 | -4.3% | -1.9% | 235 | 300 |
| 0.700 | -40 | 2135 / 1794 / 1613 | 2282 / 1916 / 1722 | 2414 / 2025 / 1820 | -5.9% | -5.9% | 278 | 282 |
| 0.700 | 125 | 2310 / 2012 / 1854 | 2481 / 2159 / 1990 | 2638 / 2295 / 2114 | +6.0% | +6.0% | 10 | 481 |
| 0.665 | 125 | 2404 / 2109 / 1952 | 2582 / 2263 / 2093 | 2744 / 2405 / 2223 | +11.1% | +9.0% | -93 | 582 |
| 0.735 | -40 | 2058 / 1716 / 1535 | 2201 / 1835 / 1639 | 2330 / 1941 / 1734 | -9.9% | -7.3% | 361 | 201 |

At 0.70 V and 25 C the code 6 range spans -9% to +17% about D(vmid) = 2037 ps, while supply and temperature move D(vmid) by -9.9% to +11.1%, so code 6 loses T at 0.665 V and 125 C (D(vhi) lies 93 ps above T) and keeps only 10 ps at 0.70 V and 125 C.
Code 5, whose tt range of 1731 to 2224 ps is nearly centred on T, contains T in all seven conditions with at least 48 ps on each side.
The band should be chosen to centre T in [D(vhi), D(vlo)] rather than by the D(vmid) nearest T.
