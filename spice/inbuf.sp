.subckt inbuf ref en out vbn vbp b0 b1 b2 b3 b4 vdd vss
Xg ref en g vdd vss refgate
Xs1 g q1m q1 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
Xs2 q1 q2m out vbn vbp b0 b1 b2 b3 b4 vdd vss dstage

* tap loads so every node matches its line counterpart
Xt1 q1m t1 vdd vss tapbuf
Xt2 q1 t2 vdd vss tapbuf
Xt3 q2m t3 vdd vss tapbuf

* combiner pulse-gate inputs on the dummy taps, as on the line taps. a tap
* output with only its wire load stalls the transient at the fast corner
Nlt1 vss t1 vss vss nmos_lvt l=20n nfin=3
Nplt1 vdd t1 vdd vdd pmos_lvt l=20n nfin=2
Nlt2 vss t2 vss vss nmos_lvt l=20n nfin=3
Nplt2 vdd t2 vdd vdd pmos_lvt l=20n nfin=2
Nlt3 vss t3 vss vss nmos_lvt l=20n nfin=3
Nplt3 vdd t3 vdd vdd pmos_lvt l=20n nfin=2

Cwg g vss {cwire*cscale}
Cwq1m q1m vss {cwire*cscale}
Cwq1 q1 vss {cwire*cscale}
Cwq2m q2m vss {cwire*cscale}
Cwt1 t1 vss {cwire*cscale}
Cwt2 t2 vss {cwire*cscale}
Cwt3 t3 vss {cwire*cscale}
.ends inbuf
