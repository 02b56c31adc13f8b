.subckt inbuf ref en out vbn vbp b0 b1 b2 b3 b4 vdd vss
Xg ref en g vdd vss refgate
Xs1 g q1m q1 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
Xs2 q1 q2m out vbn vbp b0 b1 b2 b3 b4 vdd vss dstage

* tap loads so every node matches its line counterpart
Xt1 q1m t1 vdd vss tapbuf
Xt2 q1 t2 vdd vss tapbuf
Xt3 q2m t3 vdd vss tapbuf

Cwg g vss {cwire*cscale}
Cwq1m q1m vss {cwire*cscale}
Cwq1 q1 vss {cwire*cscale}
Cwq2m q2m vss {cwire*cscale}
.ends inbuf
