.subckt retime up dn sign win vdd vss twindow=25p cnode=1f
.func lv(x) {0.5*(1+tanh((x-{vdd/2})/0.02))}
.func slew(f, x) {f*tanh(({vdd}-x)/0.01) - (1-f)*tanh(x/0.01)}

* delayed inputs for edge detection
Bupd vss upd I = {cnode*vdd/2/10p}*slew(lv(v(up)), v(upd))
Cupd upd vss {cnode}
Bdnd vss dnd I = {cnode*vdd/2/10p}*slew(lv(v(dn)), v(dnd))
Cdnd dnd vss {cnode}

* sign arbiter, set when up rises first and cleared when dn rises first
Bqsign vss qsign I = {cnode*vdd/3p}*(lv(v(up))*(1-lv(v(upd)))*(1-lv(v(dn)))*tanh(({vdd}-v(qsign))/0.02)
+ - lv(v(dn))*(1-lv(v(dnd)))*(1-lv(v(up)))*tanh(v(qsign)/0.02))
Cqsign qsign vss {cnode}
Rqsign qsign vss 1T

* window flop, samples up and dn both high 25 ps after the first edge
Bfirst vss first I = {cnode*vdd/2/twindow}*slew(1-(1-lv(v(up)))*(1-lv(v(dn))), v(first))
Cfirst first vss {cnode}
Bfirstd vss firstd I = {cnode*vdd/2/5p}*slew(lv(v(first)), v(firstd))
Cfirstd firstd vss {cnode}
Bqwin vss qwin I = {cnode*vdd/3p}*lv(v(first))*(1-lv(v(firstd)))
+ * tanh(({vdd}*lv(v(up))*lv(v(dn)) - v(qwin))/0.02)
Cqwin qwin vss {cnode}
Rqwin qwin vss 1T

Bsign sign vss V = {vdd}*lv(v(qsign))
Bwin win vss V = {vdd}*lv(v(qwin))
.ends retime
