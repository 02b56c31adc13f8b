.subckt bias_fit vctl clk en vbn vbp ibias vlo vmid vhi vdd vss restart=0.0314
.func lv(level) {0.5*(1+tanh((level-{vdd/2})/0.01))}
.func slew(drive, level) {drive*tanh(({vdd}-level)/0.01) - (1-drive)*tanh(level/0.01)}
.func armed(level) {0.5*(1+tanh((level-0.5)/0.02))}
.func cs(period) {{cs_ff} + {(cs_slow_ff - cs_ff)/(1e6/300 - 2000)}*(1000*period - 2000)}

* enable, ladder and clock input of the transistor bias
Nie enb en vss vss nmos_lvt l=20n nfin=1
Npie enb en vdd vdd pmos_lvt l=20n nfin=1
Nphd top enb vdd vdd pmos_lvt l=20n nfin=64
Rl1 top vhi {400*rscale}
Rl2 vhi vmid {250*rscale}
Rl3 vmid vlo {250*rscale}
Rl4 vlo vss {750*rscale}
Cthi vhi vss {200f*cscale}
Ctmid vmid vss {200f*cscale}
Ctlo vlo vss {200f*cscale}
Rclk clk clki {2k*rscale}
Nic clkb clki vss vss nmos_lvt l=20n nfin=8
Npic clkb clki vdd vdd pmos_lvt l=20n nfin=8
Nid clkd clkb vss vss nmos_lvt l=20n nfin=2
Npid clkd clkb vdd vdd pmos_lvt l=20n nfin=2
Cwd clkd vss {cwire*cscale}
Nlv vss vctl vss vss nmos_lvt l=40n nfin=8

* strobes after each rising clock edge: ka to kb resets the ramps, kc steps the trim
Bka 0 ka I = {1e-12*vdd/2/10e-12}*slew(lv(v(clkd)), v(ka))
Cka ka 0 1p
Bkb 0 kb I = {1e-12*vdd/2/30e-12}*slew(lv(v(clkd)), v(kb))
Ckb kb 0 1p
Bkc 0 kc I = {vdd/2/bias_trim_strobe_ps}*slew(lv(v(clkd)), v(kc))
Ckc kc 0 1p
Brs rs 0 V = lv(v(ka))*(1 - lv(v(kb)))

* ramps of time (1 V/ns) and of the starve current's charge (10 mV/fC) since the last reset
Brt 0 rt I = 1m*(1 - v(rs)) - v(rs)*v(rt)
Crt rt 0 1p
Brq 0 rq I = 1e-5*v(starve)*(1 - v(rs)) - v(rs)*v(rq)
Crq rq 0 1p

* held at the rising edge: ramp time, ramp charge and vctl
Bmt 0 mt I = (1 - lv(v(clkd)))*(v(rt) - v(mt))
Cmt mt 0 1p
Bmq 0 mq I = (1 - lv(v(clkd)))*(v(rq) - v(mq))
Cmq mq 0 1p
Bmv 0 mv I = (1 - lv(v(clkd)))*(v(vctl) - v(mv))
Cmv mv 0 1p

* period in ns and the charge of the period in fC. each ramp restarts 31.4 ps after the edge
* that holds it, so the restart time and the current over it are added back
Bper per 0 V = max(v(mt) + {restart}, 0.5)
Bchg chg 0 V = 100*v(mq) + {restart}*v(starve)

* target I = C_s f_ref vctl at the held vctl, and the trim step g (T/2 ns) (I - Q/T), all in uA
Btgt target 0 V = cs(v(per))*v(mv)/v(per)
Bstep step 0 V = {bias_trim_gain}*v(per)/2*(v(target) - v(chg)/v(per))

* the second edge after enable arms the trim, because the first ramp is not a whole period.
* the arm is taken through a threshold, because the thousandth that leaks through the clock
* gates as they cross moved the set value by a volt in one period
Ba1 0 a1 I = (1 - lv(v(clkd)))*(lv(v(en)) - v(a1))
Ca1 a1 0 1p
Bb1 0 b1 I = lv(v(clkd))*(v(a1) - v(b1))
Cb1 b1 0 1p
Ba2 0 a2 I = (1 - lv(v(clkd)))*(v(b1) - v(a2))
Ca2 a2 0 1p
Bb2 0 b2 I = lv(v(clkd))*(v(a2) - v(b2))
Cb2 b2 0 1p

* trim set value: set takes hold plus the step after kc, hold takes set while the clock is low.
* while en is low the set value sits at the target less the replica part, and every pole
* follows within a picosecond, so a wake starts settled
Bset 0 set I = armed(v(b2))*lv(v(kc))*lv(v(clkd))*(v(hold) + v(step) - v(set)) + (1 - lv(v(en)))*(cs(v(per))*v(vctl)/v(per) - v(replica) - v(set))
Cset set 0 1p
Bhold 0 hold I = (1 - lv(v(kc)))*(1 - lv(v(clkd)))*(v(set) - v(hold))
Chold hold 0 1p

* replica part, trim and output copy, each through its pole
Breplica replica 0 V = {bias_replica_ratio*cs_ff/2}*v(vctl)
Byr 0 yr I = ({1/bias_replica_tau_ps} + 1 - lv(v(en)))*(v(replica) - v(yr))
Cyr yr 0 1p
Byt 0 yt I = ({1/bias_trim_tau_ps} + 1 - lv(v(en)))*(v(set) - v(yt))
Cyt yt 0 1p
Bys 0 ys I = ({1/bias_out_tau_ps} + 1 - lv(v(en)))*(v(yr) + v(yt) - v(ys))
Cys ys 0 1p

* wake envelope, within 2% at bias_wake_ps
Bw 0 w I = lv(v(en))*{3.912023/bias_wake_ps}*(1 - v(w)) - (1 - lv(v(en)))*v(w)
Cw w 0 1p

* starve current of the trim's diode, which the ramp integrates and the pump copies
Bstarve starve 0 V = v(w)*max(v(yr) + v(yt), 0)

* vbn carries the stage starve current, bias_ua_per_v uA a volt, and vbp its mirror image
Bvbn vbnx 0 V = v(w)*max(v(ys), 0)/{bias_ua_per_v}
Rvbn vbnx vbn 10
Bvbp vbpx 0 V = {vdd} - v(vbnx)
Rvbp vbpx vbp 10

* pump bias: 32 I_s into the diode of the transistor bias and its 4-fin copy, so the pump
* sees the current and the mirror it sees in the macro.
Bdiode vbi 0 I = 32e-6*v(starve)
Npd vbi vbi vdd vdd pmos_lvt l=40n nfin=128
Nc vbnc vbi vdd vdd pmos_lvt l=40n nfin=128
Nd vbnc vbnc vss vss nmos_lvt l=40n nfin=128
Ni ibias vbi vdd vdd pmos_lvt l=40n nfin=4
.ends bias_fit
