.subckt combiner a1 a2 a3 a4 a5 a6 a7 a8 a9 m1 m2 m3 m4 m5 m6 m7 m8 m9 out vdd vss dly=25p cnode=1f
.func lv(x) {0.5*(1+tanh((x-{vdd/2})/0.02))}
.func slew(f, x) {f*tanh(({vdd}-x)/0.01) - (1-f)*tanh(x/0.01)}

* pulse gates
Bg1 g1 vss V = 1 - lv(v(a1))*lv(v(m1))
Bg2 g2 vss V = 1 - lv(v(a2))*lv(v(m2))
Bg3 g3 vss V = 1 - lv(v(a3))*lv(v(m3))
Bg4 g4 vss V = 1 - lv(v(a4))*lv(v(m4))
Bg5 g5 vss V = 1 - lv(v(a5))*lv(v(m5))
Bg6 g6 vss V = 1 - lv(v(a6))*lv(v(m6))
Bg7 g7 vss V = 1 - lv(v(a7))*lv(v(m7))
Bg8 g8 vss V = 1 - lv(v(a8))*lv(v(m8))
Bg9 g9 vss V = 1 - lv(v(a9))*lv(v(m9))

* merge, low while any pulse is on
Bout vss out I = {cnode*vdd/2/dly}*slew(v(g1)*v(g2)*v(g3)*v(g4)*v(g5)
+ *v(g6)*v(g7)*v(g8)*v(g9), v(out))
Cout out vss {cnode}
.ends combiner
