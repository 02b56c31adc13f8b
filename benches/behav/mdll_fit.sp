* the macro of spice/mdll.sp with the fitted stage and bias of this folder in place of the
* transistor stages and bias, for the loop bench's settling run. a behavioural node meets a
* transistor cell through kitbuffer, two kit inverters as the bench drivers are, so every
* tap buffer sees a real edge. the combiner and output buffer are left out, and each tap
* output carries the gate load of one combiner input instead

.subckt kitbuffer in out vdd vss
Nn1 x in vss vss nmos_lvt l=20n nfin=2
Np1 x in vdd vdd pmos_lvt l=20n nfin=2
Nn2 out x vss vss nmos_lvt l=20n nfin=4
Np2 out x vdd vdd pmos_lvt l=20n nfin=4
Cwx x vss {cwire*cscale}
.ends kitbuffer

* gate load of one combiner input, the 3-fin nmos and 2-fin pmos of the input buffers'
* dummy taps, which charge through 100 kOhm to half the supply in 15.3 ps at tt, as 0.22 fF
* does. forty-two such gate-only devices left the operating point unsolved
.subckt combinerload in vdd vss
Cin in vss 0.22f
.ends combinerload

.subckt inbuf_fit ref en out vbn vbp b0 b1 b2 b3 b4 vdd vss
Xg ref en g vdd vss refgate
Xs1 g q1m q1 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit
Xs2 q1 q2m out vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit

* dummy taps
Xk1 q1m k1 vdd vss kitbuffer
Xt1 k1 t1 vdd vss tapbuf
Xl1 t1 vdd vss combinerload
Xk2 q1 k2 vdd vss kitbuffer
Xt2 k2 t2 vdd vss tapbuf
Xl2 t2 vdd vss combinerload
Xk3 q2m k3 vdd vss kitbuffer
Xt3 k3 t3 vdd vss tapbuf
Xl3 t3 vdd vss combinerload

Cwg g vss {cwire*cscale}
Cwq1m q1m vss {cwire*cscale}
Cwq1 q1 vss {cwire*cscale}
Cwq2m q2m vss {cwire*cscale}
Cwt1 t1 vss {cwire*cscale}
Cwt2 t2 vss {cwire*cscale}
Cwt3 t3 vss {cwire*cscale}
Cwk1 k1 vss {cwire*cscale}
Cwk2 k2 vss {cwire*cscale}
Cwk3 k3 vss {cwire*cscale}
.ends inbuf_fit

.subckt line_fit p0 a1 a2 a3 a4 a5 a6 a7 a8 a9 m1 m2 m3 m4 m5 m6 m7 m8 m9 fb vbn vbp b0 b1 b2 b3 b4 vdd vss
* stages
Xs1 p0 mid1 p1 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit
Xs2 p1 mid2 p2 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit
Xs3 p2 mid3 p3 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit
Xs4 p3 mid4 p4 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit
Xs5 p4 mid5 p5 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit
Xs6 p5 mid6 p6 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit
Xs7 p6 mid7 p7 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit
Xs8 p7 mid8 p8 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit
Xs9 p8 mid9 p9 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit
Xs10 p9 mid10 p10 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit

* taps
Xka1 p0 ka1 vdd vss kitbuffer
Xta1 ka1 a1 vdd vss tapbuf
Xka2 p1 ka2 vdd vss kitbuffer
Xta2 ka2 a2 vdd vss tapbuf
Xka3 p2 ka3 vdd vss kitbuffer
Xta3 ka3 a3 vdd vss tapbuf
Xka4 p3 ka4 vdd vss kitbuffer
Xta4 ka4 a4 vdd vss tapbuf
Xka5 p4 ka5 vdd vss kitbuffer
Xta5 ka5 a5 vdd vss tapbuf
Xka6 p5 ka6 vdd vss kitbuffer
Xta6 ka6 a6 vdd vss tapbuf
Xka7 p6 ka7 vdd vss kitbuffer
Xta7 ka7 a7 vdd vss tapbuf
Xka8 p7 ka8 vdd vss kitbuffer
Xta8 ka8 a8 vdd vss tapbuf
Xka9 p8 ka9 vdd vss kitbuffer
Xta9 ka9 a9 vdd vss tapbuf
Xkm1 mid1 km1 vdd vss kitbuffer
Xtm1 km1 m1 vdd vss tapbuf
Xkm2 mid2 km2 vdd vss kitbuffer
Xtm2 km2 m2 vdd vss tapbuf
Xkm3 mid3 km3 vdd vss kitbuffer
Xtm3 km3 m3 vdd vss tapbuf
Xkm4 mid4 km4 vdd vss kitbuffer
Xtm4 km4 m4 vdd vss tapbuf
Xkm5 mid5 km5 vdd vss kitbuffer
Xtm5 km5 m5 vdd vss tapbuf
Xkm6 mid6 km6 vdd vss kitbuffer
Xtm6 km6 m6 vdd vss tapbuf
Xkm7 mid7 km7 vdd vss kitbuffer
Xtm7 km7 m7 vdd vss tapbuf
Xkm8 mid8 km8 vdd vss kitbuffer
Xtm8 km8 m8 vdd vss tapbuf
Xkm9 mid9 km9 vdd vss kitbuffer
Xtm9 km9 m9 vdd vss tapbuf
Xkfb p9 kfb vdd vss kitbuffer
Xtfb kfb fb vdd vss tapbuf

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
Cwp10 p10 vss {cwire*cscale}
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
Cwka1 ka1 vss {cwire*cscale}
Cwka2 ka2 vss {cwire*cscale}
Cwka3 ka3 vss {cwire*cscale}
Cwka4 ka4 vss {cwire*cscale}
Cwka5 ka5 vss {cwire*cscale}
Cwka6 ka6 vss {cwire*cscale}
Cwka7 ka7 vss {cwire*cscale}
Cwka8 ka8 vss {cwire*cscale}
Cwka9 ka9 vss {cwire*cscale}
Cwkm1 km1 vss {cwire*cscale}
Cwkm2 km2 vss {cwire*cscale}
Cwkm3 km3 vss {cwire*cscale}
Cwkm4 km4 vss {cwire*cscale}
Cwkm5 km5 vss {cwire*cscale}
Cwkm6 km6 vss {cwire*cscale}
Cwkm7 km7 vss {cwire*cscale}
Cwkm8 km8 vss {cwire*cscale}
Cwkm9 km9 vss {cwire*cscale}
Cwkfb kfb vss {cwire*cscale}
.ends line_fit

.subckt mdll_fit ref en_line en_pfd clr pump_en pre_lo pre_mid pre_hi bias_en b0 b1 b2 b3 b4 ref_clk sign win vctl vdd vss

* always-on reference buffer for the logic clock and the bias clock
Xrefbuf ref vdd ref_clk vdd vss refgate

* line path
Xinline ref en_line p0 vbn vbp b0 b1 b2 b3 b4 vdd vss inbuf_fit
Xline p0 a1 a2 a3 a4 a5 a6 a7 a8 a9 m1 m2 m3 m4 m5 m6 m7 m8 m9 fb vbn vbp b0 b1 b2 b3 b4 vdd vss line_fit

* replica path, loaded as p0 is
Xinrep ref en_pfd r0 vbn vbp b0 b1 b2 b3 b4 vdd vss inbuf_fit
Xrepdummy r0 rmid rout vbn vbp b0 b1 b2 b3 b4 vdd vss dstage_fit
Xkrep r0 kr0 vdd vss kitbuffer
Xreptap kr0 ref_det vdd vss tapbuf

* combiner inputs
Xla1 a1 vdd vss combinerload
Xla2 a2 vdd vss combinerload
Xla3 a3 vdd vss combinerload
Xla4 a4 vdd vss combinerload
Xla5 a5 vdd vss combinerload
Xla6 a6 vdd vss combinerload
Xla7 a7 vdd vss combinerload
Xla8 a8 vdd vss combinerload
Xla9 a9 vdd vss combinerload
Xlm1 m1 vdd vss combinerload
Xlm2 m2 vdd vss combinerload
Xlm3 m3 vdd vss combinerload
Xlm4 m4 vdd vss combinerload
Xlm5 m5 vdd vss combinerload
Xlm6 m6 vdd vss combinerload
Xlm7 m7 vdd vss combinerload
Xlm8 m8 vdd vss combinerload
Xlm9 m9 vdd vss combinerload

* detector, pump and bias
Xpfd ref_det fb clr up upb dn dnb vdd vss pfd
Xret up dn sign win vdd vss retime
Xcp up upb dn dnb ibias pump_en pre_lo pre_mid pre_hi b2 b3 b4 vlo vmid vhi vctl vdd vss cp
Xbias vctl ref_clk bias_en vbn vbp ibias vlo vmid vhi vdd vss bias_fit

Cw_ref ref vss {cwire*cscale}
Cw_ref_clk ref_clk vss {cwire*cscale}
Cw_p0 p0 vss {cwire*cscale}
Cw_r0 r0 vss {cwire*cscale}
Cw_rmid rmid vss {cwire*cscale}
Cw_rout rout vss {cwire*cscale}
Cw_kr0 kr0 vss {cwire*cscale}
Cw_ref_det ref_det vss {cwire*cscale}
Cw_fb fb vss {cwire*cscale}
Cw_up up vss {cwire*cscale}
Cw_upb upb vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_dnb dnb vss {cwire*cscale}
Cw_ibias ibias vss {cwire*cscale}
Cw_vbn vbn vss {cwire*cscale}
Cw_vbp vbp vss {cwire*cscale}
Cw_vlo vlo vss {cwire*cscale}
Cw_vmid vmid vss {cwire*cscale}
Cw_vhi vhi vss {cwire*cscale}
Cw_a1 a1 vss {cwire*cscale}
Cw_a2 a2 vss {cwire*cscale}
Cw_a3 a3 vss {cwire*cscale}
Cw_a4 a4 vss {cwire*cscale}
Cw_a5 a5 vss {cwire*cscale}
Cw_a6 a6 vss {cwire*cscale}
Cw_a7 a7 vss {cwire*cscale}
Cw_a8 a8 vss {cwire*cscale}
Cw_a9 a9 vss {cwire*cscale}
Cw_m1 m1 vss {cwire*cscale}
Cw_m2 m2 vss {cwire*cscale}
Cw_m3 m3 vss {cwire*cscale}
Cw_m4 m4 vss {cwire*cscale}
Cw_m5 m5 vss {cwire*cscale}
Cw_m6 m6 vss {cwire*cscale}
Cw_m7 m7 vss {cwire*cscale}
Cw_m8 m8 vss {cwire*cscale}
Cw_m9 m9 vss {cwire*cscale}
.ends mdll_fit
