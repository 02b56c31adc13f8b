* vbn carries the control voltage itself, and the starve current is taken as
* proportional to it
.subckt dstage in mid out vbn vbp b0 b1 b2 b3 b4 vdd vss dfast=196p dstep=5.5p beta=0.3 vnom=0.4 cnode=1f
.func lv(x) {0.5*(1+tanh((x-{vdd/2})/0.02))}
.func slew(f, x) {f*tanh(({vdd}-x)/0.01) - (1-f)*tanh(x/0.01)}

* band and half-stage delay in ns
Bcode code vss V = lv(v(b0)) + 2*lv(v(b1)) + 4*lv(v(b2)) + 8*lv(v(b3)) + 16*lv(v(b4))
Bhalf half vss V = 0.5e9*({dfast} + {dstep}*v(code)) * pow(max(v(vbn),0.05)/{vnom}, -{beta})

* starved inverters, each slewing its node at a constant current
Bmid vss mid I = {cnode*vdd*0.5e9}/v(half)*slew(1-lv(v(in)), v(mid))
Cmid mid vss {cnode}
Bout vss out I = {cnode*vdd*0.5e9}/v(half)*slew(1-lv(v(mid)), v(out))
Cout out vss {cnode}
.ends dstage
