* one inversion stands for the odd chain, so clk_out rises on the pulse start
.subckt outbuf in out vdd vss dly=30p cnode=1f rout=50
.func lv(x) {0.5*(1+tanh((x-{vdd/2})/0.02))}
.func slew(f, x) {f*tanh(({vdd}-x)/0.01) - (1-f)*tanh(x/0.01)}

Bramp vss n1 I = {cnode*vdd/2/dly}*slew(1-lv(v(in)), v(n1))
Cn1 n1 vss {cnode}
Bdrive drive vss V = {vdd}*lv(v(n1))
Rout drive out {rout}
.ends outbuf
