.subckt dstage_fit in mid out vbn vbp b0 b1 b2 b3 b4 vdd vss cnode=1f
.func lv(level) {0.5*(1+tanh((level-{vdd/2})/0.002))}
.func slew(drive, level) {drive*tanh(({vdd}-level)/0.01) - (1-drive)*tanh(level/0.01)}

* input load: the first inverter of the transistor stage (32 and 48 fins) charges through
* 10 kOhm to half the supply in 31.3 ps at tt, as 4.5 fF does. kit devices on this node left
* the operating point unsolved
Cin in vss 4.5f

* band fit, chosen by the band word. each band's coefficients are flat around its code,
* because the solver found no operating point with the code on a corner of the table
Bcode code 0 V = lv(v(b0)) + 2*lv(v(b1)) + 4*lv(v(b2)) + 8*lv(v(b3)) + 16*lv(v(b4))
Bc0 c0 0 V = pwl(v(code), -0.4, {line_00_c0}, 0.4, {line_00_c0}, 0.6, {line_01_c0}, 1.4, {line_01_c0}, 1.6, {line_02_c0}, 2.4, {line_02_c0}, 2.6, {line_03_c0}, 3.4, {line_03_c0}, 3.6, {line_04_c0}, 4.4, {line_04_c0}, 4.6, {line_05_c0}, 5.4, {line_05_c0}, 5.6, {line_06_c0}, 6.4, {line_06_c0}, 6.6, {line_07_c0}, 7.4, {line_07_c0}, 7.6, {line_08_c0}, 8.4, {line_08_c0}, 8.6, {line_09_c0}, 9.4, {line_09_c0}, 9.6, {line_10_c0}, 10.4, {line_10_c0}, 10.6, {line_11_c0}, 11.4, {line_11_c0}, 11.6, {line_12_c0}, 12.4, {line_12_c0}, 12.6, {line_13_c0}, 13.4, {line_13_c0}, 13.6, {line_14_c0}, 14.4, {line_14_c0}, 14.6, {line_15_c0}, 15.4, {line_15_c0}, 15.6, {line_16_c0}, 16.4, {line_16_c0}, 16.6, {line_17_c0}, 17.4, {line_17_c0}, 17.6, {line_18_c0}, 18.4, {line_18_c0}, 18.6, {line_19_c0}, 19.4, {line_19_c0}, 19.6, {line_20_c0}, 20.4, {line_20_c0}, 20.6, {line_21_c0}, 21.4, {line_21_c0}, 21.6, {line_22_c0}, 22.4, {line_22_c0}, 22.6, {line_23_c0}, 23.4, {line_23_c0}, 23.6, {line_24_c0}, 24.4, {line_24_c0}, 24.6, {line_25_c0}, 25.4, {line_25_c0}, 25.6, {line_26_c0}, 26.4, {line_26_c0}, 26.6, {line_27_c0}, 27.4, {line_27_c0}, 27.6, {line_28_c0}, 28.4, {line_28_c0}, 28.6, {line_29_c0}, 29.4, {line_29_c0}, 29.6, {line_30_c0}, 30.4, {line_30_c0}, 30.6, {line_31_c0}, 31.4, {line_31_c0})
Bc1 c1 0 V = pwl(v(code), -0.4, {line_00_c1}, 0.4, {line_00_c1}, 0.6, {line_01_c1}, 1.4, {line_01_c1}, 1.6, {line_02_c1}, 2.4, {line_02_c1}, 2.6, {line_03_c1}, 3.4, {line_03_c1}, 3.6, {line_04_c1}, 4.4, {line_04_c1}, 4.6, {line_05_c1}, 5.4, {line_05_c1}, 5.6, {line_06_c1}, 6.4, {line_06_c1}, 6.6, {line_07_c1}, 7.4, {line_07_c1}, 7.6, {line_08_c1}, 8.4, {line_08_c1}, 8.6, {line_09_c1}, 9.4, {line_09_c1}, 9.6, {line_10_c1}, 10.4, {line_10_c1}, 10.6, {line_11_c1}, 11.4, {line_11_c1}, 11.6, {line_12_c1}, 12.4, {line_12_c1}, 12.6, {line_13_c1}, 13.4, {line_13_c1}, 13.6, {line_14_c1}, 14.4, {line_14_c1}, 14.6, {line_15_c1}, 15.4, {line_15_c1}, 15.6, {line_16_c1}, 16.4, {line_16_c1}, 16.6, {line_17_c1}, 17.4, {line_17_c1}, 17.6, {line_18_c1}, 18.4, {line_18_c1}, 18.6, {line_19_c1}, 19.4, {line_19_c1}, 19.6, {line_20_c1}, 20.4, {line_20_c1}, 20.6, {line_21_c1}, 21.4, {line_21_c1}, 21.6, {line_22_c1}, 22.4, {line_22_c1}, 22.6, {line_23_c1}, 23.4, {line_23_c1}, 23.6, {line_24_c1}, 24.4, {line_24_c1}, 24.6, {line_25_c1}, 25.4, {line_25_c1}, 25.6, {line_26_c1}, 26.4, {line_26_c1}, 26.6, {line_27_c1}, 27.4, {line_27_c1}, 27.6, {line_28_c1}, 28.4, {line_28_c1}, 28.6, {line_29_c1}, 29.4, {line_29_c1}, 29.6, {line_30_c1}, 30.4, {line_30_c1}, 30.6, {line_31_c1}, 31.4, {line_31_c1})
Bc2 c2 0 V = pwl(v(code), -0.4, {line_00_c2}, 0.4, {line_00_c2}, 0.6, {line_01_c2}, 1.4, {line_01_c2}, 1.6, {line_02_c2}, 2.4, {line_02_c2}, 2.6, {line_03_c2}, 3.4, {line_03_c2}, 3.6, {line_04_c2}, 4.4, {line_04_c2}, 4.6, {line_05_c2}, 5.4, {line_05_c2}, 5.6, {line_06_c2}, 6.4, {line_06_c2}, 6.6, {line_07_c2}, 7.4, {line_07_c2}, 7.6, {line_08_c2}, 8.4, {line_08_c2}, 8.6, {line_09_c2}, 9.4, {line_09_c2}, 9.6, {line_10_c2}, 10.4, {line_10_c2}, 10.6, {line_11_c2}, 11.4, {line_11_c2}, 11.6, {line_12_c2}, 12.4, {line_12_c2}, 12.6, {line_13_c2}, 13.4, {line_13_c2}, 13.6, {line_14_c2}, 14.4, {line_14_c2}, 14.6, {line_15_c2}, 15.4, {line_15_c2}, 15.6, {line_16_c2}, 16.4, {line_16_c2}, 16.6, {line_17_c2}, 17.4, {line_17_c2}, 17.6, {line_18_c2}, 18.4, {line_18_c2}, 18.6, {line_19_c2}, 19.4, {line_19_c2}, 19.6, {line_20_c2}, 20.4, {line_20_c2}, 20.6, {line_21_c2}, 21.4, {line_21_c2}, 21.6, {line_22_c2}, 22.4, {line_22_c2}, 22.6, {line_23_c2}, 23.4, {line_23_c2}, 23.6, {line_24_c2}, 24.4, {line_24_c2}, 24.6, {line_25_c2}, 25.4, {line_25_c2}, 25.6, {line_26_c2}, 26.4, {line_26_c2}, 26.6, {line_27_c2}, 27.4, {line_27_c2}, 27.6, {line_28_c2}, 28.4, {line_28_c2}, 28.6, {line_29_c2}, 29.4, {line_29_c2}, 29.6, {line_30_c2}, 30.4, {line_30_c2}, 30.6, {line_31_c2}, 31.4, {line_31_c2})

* starve current in uA from vbn, x = ln(I/I_norm), straight in log-log outside the fit
Bx lnx 0 V = ln(max(v(vbn)*{bias_ua_per_v}, {1e-3*i_norm_ua})/{i_norm_ua})
Bxe lnxe 0 V = min(max(v(lnx), {line_x_min}), {line_x_max})
Bhalf half 0 V = exp(v(c0) + v(c1)*v(lnxe) + v(c2)*v(lnxe)*v(lnxe) + (v(c1) + 2*v(c2)*v(lnxe))*(v(lnx) - v(lnxe)))/18

* two inverters of half a stage each, slewing their nodes at the present current
Bmi 0 mi I = {cnode*vdd/2}*1e12/v(half)*slew(1-lv(v(in)), v(mi))
Cmi mi 0 {cnode}
Boi 0 oi I = {cnode*vdd/2}*1e12/v(half)*slew(1-lv(v(mi)), v(oi))
Coi oi 0 {cnode}

* the ports follow the inner nodes, so their loads leave the delay alone
Bmid mid 0 V = v(mi)
Bout out 0 V = v(oi)
.ends dstage_fit
