.subckt inv in out vdd vss dly=20p cnode=1f
.func lv(x) {0.5*(1+tanh((x-{vdd/2})/0.02))}
.func slew(f, x) {f*tanh(({vdd}-x)/0.01) - (1-f)*tanh(x/0.01)}

Bout vss out I = {cnode*vdd/2/dly}*slew(1-lv(v(in)), v(out))
Cout out vss {cnode}
.ends inv
