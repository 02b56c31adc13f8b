.subckt mdll ref en_line en_pfd clr pump_en pre_lo pre_mid pre_hi bias_en b0 b1 b2 b3 b4 clk_out ref_clk sign win vctl vdd vss

* always-on reference buffer for the logic clock and the bias clock
Xrefbuf ref vdd ref_clk vdd vss refgate

* line path
Xinline ref en_line p0 vbn vbp b0 b1 b2 b3 b4 vdd vss inbuf
Xline p0 a1 a2 a3 a4 a5 a6 a7 a8 a9 m1 m2 m3 m4 m5 m6 m7 m8 m9 fb vbn vbp b0 b1 b2 b3 b4 vdd vss line

* replica path, loaded as p0 is
Xinrep ref en_pfd r0 vbn vbp b0 b1 b2 b3 b4 vdd vss inbuf
Xrepdummy r0 rmid rout vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
Xreptap r0 ref_det vdd vss tapbuf

* edge combiner and output
Xcomb a1 a2 a3 a4 a5 a6 a7 a8 a9 m1 m2 m3 m4 m5 m6 m7 m8 m9 comb vdd vss combiner
Xout comb clk_out vdd vss outbuf

* detector, pump and bias
Xpfd ref_det fb clr up upb dn dnb vdd vss pfd
Xret up dn sign win vdd vss retime
Xcp up upb dn dnb ibias pump_en pre_lo pre_mid pre_hi b2 b3 b4 vlo vmid vhi vctl vdd vss cp
Xbias vctl ref_clk bias_en vbn vbp ibias vlo vmid vhi vdd vss bias

Cw_ref ref vss {cwire*cscale}
Cw_ref_clk ref_clk vss {cwire*cscale}
Cw_p0 p0 vss {cwire*cscale}
Cw_r0 r0 vss {cwire*cscale}
Cw_rmid rmid vss {cwire*cscale}
Cw_rout rout vss {cwire*cscale}
Cw_ref_det ref_det vss {cwire*cscale}
Cw_fb fb vss {cwire*cscale}
Cw_comb comb vss {cwire*cscale}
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
.ends mdll
