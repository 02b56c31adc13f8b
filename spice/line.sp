.subckt line p0 a1 a2 a3 a4 a5 a6 a7 a8 a9 m1 m2 m3 m4 m5 m6 m7 m8 m9 fb vbn vbp b0 b1 b2 b3 b4 vdd vss
* stages
Xs1 p0 mid1 p1 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
Xs2 p1 mid2 p2 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
Xs3 p2 mid3 p3 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
Xs4 p3 mid4 p4 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
Xs5 p4 mid5 p5 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
Xs6 p5 mid6 p6 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
Xs7 p6 mid7 p7 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
Xs8 p7 mid8 p8 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
Xs9 p8 mid9 p9 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
* dummy stage gives p9 the same load as every other p node
Xs10 p9 mid10 p10 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage

* taps
Xa1 p0 a1 vdd vss tapbuf
Xa2 p1 a2 vdd vss tapbuf
Xa3 p2 a3 vdd vss tapbuf
Xa4 p3 a4 vdd vss tapbuf
Xa5 p4 a5 vdd vss tapbuf
Xa6 p5 a6 vdd vss tapbuf
Xa7 p6 a7 vdd vss tapbuf
Xa8 p7 a8 vdd vss tapbuf
Xa9 p8 a9 vdd vss tapbuf
Xm1 mid1 m1 vdd vss tapbuf
Xm2 mid2 m2 vdd vss tapbuf
Xm3 mid3 m3 vdd vss tapbuf
Xm4 mid4 m4 vdd vss tapbuf
Xm5 mid5 m5 vdd vss tapbuf
Xm6 mid6 m6 vdd vss tapbuf
Xm7 mid7 m7 vdd vss tapbuf
Xm8 mid8 m8 vdd vss tapbuf
Xm9 mid9 m9 vdd vss tapbuf
Xfb p9 fb vdd vss tapbuf

* wire loads
Cwp1 p1 vss {cwire*cscale}
Cwp2 p2 vss {cwire*cscale}
Cwp3 p3 vss {cwire*cscale}
Cwp4 p4 vss {cwire*cscale}
Cwp5 p5 vss {cwire*cscale}
Cwp6 p6 vss {cwire*cscale}
Cwp7 p7 vss {cwire*cscale}
Cwp8 p8 vss {cwire*cscale}
Cwp9 p9 vss {cwire*cscale}
Cwmid1 mid1 vss {cwire*cscale}
Cwmid2 mid2 vss {cwire*cscale}
Cwmid3 mid3 vss {cwire*cscale}
Cwmid4 mid4 vss {cwire*cscale}
Cwmid5 mid5 vss {cwire*cscale}
Cwmid6 mid6 vss {cwire*cscale}
Cwmid7 mid7 vss {cwire*cscale}
Cwmid8 mid8 vss {cwire*cscale}
Cwmid9 mid9 vss {cwire*cscale}
Cwmid10 mid10 vss {cwire*cscale}
Cwp10 p10 vss {cwire*cscale}
.ends line
