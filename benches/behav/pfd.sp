.subckt pfd ref fb clr up upb dn dnb vdd vss treset=37p cnode=1f
.func lv(x) {0.5*(1+tanh((x-{vdd/2})/0.02))}
.func slew(f, x) {f*tanh(({vdd}-x)/0.01) - (1-f)*tanh(x/0.01)}

* delayed inputs for edge detection
Brefd vss refd I = {cnode*vdd/2/10p}*slew(lv(v(ref)), v(refd))
Crefd refd vss {cnode}
Bfbd vss fbd I = {cnode*vdd/2/10p}*slew(lv(v(fb)), v(fbd))
Cfbd fbd vss {cnode}

* up and dn flops, set on a rising edge and cleared by reset
Bqup vss qup I = {cnode*vdd/3p}*(lv(v(ref))*(1-lv(v(refd)))*(1-lv(v(reset)))*tanh(({vdd}-v(qup))/0.02)
+ - lv(v(reset))*tanh(v(qup)/0.02))
Cqup qup vss {cnode}
Rqup qup vss 1T
Bqdn vss qdn I = {cnode*vdd/3p}*(lv(v(fb))*(1-lv(v(fbd)))*(1-lv(v(reset)))*tanh(({vdd}-v(qdn))/0.02)
+ - lv(v(reset))*tanh(v(qdn)/0.02))
Cqdn qdn vss {cnode}
Rqdn qdn vss 1T

* reset delay, 37 ps here for 40 ps from the later edge to the falling outputs
Bboth vss both I = {cnode*vdd/2/treset}*slew(lv(v(qup))*lv(v(qdn)), v(both))
Cboth both vss {cnode}
Breset reset vss V = {vdd}*(1 - (1-lv(v(both)))*(1-lv(v(clr))))

* outputs
Bup up vss V = {vdd}*lv(v(qup))
Bupb upb vss V = {vdd}*(1-lv(v(qup)))
Bdn dn vss V = {vdd}*lv(v(qdn))
Bdnb dnb vss V = {vdd}*(1-lv(v(qdn)))
.ends pfd
