supply power by block with the line running at 500 MHz

* the line path, replica, taps, combiner, output buffer and bias of the macro,
* each block on its own supply source. vctl sits at vmid and the band is the
* middle band at tt, so the line runs near one period. the detector, pump and
* retiming flop are left out

.param per=2n
* band 10
.param c0=0 c1=1 c2=0 c3=1 c4=0

* supplies, ramped so the bias starts
Vline vdd_line 0 pwl(0 0 1n {vdd})
Vtap vdd_tap 0 pwl(0 0 1n {vdd})
Vcomb vdd_comb 0 pwl(0 0 1n {vdd})
Vout vdd_out 0 pwl(0 0 1n {vdd})
Vbias vdd_bias 0 pwl(0 0 1n {vdd})
Vdrv vdd 0 pwl(0 0 1n {vdd})

* reference through the pin resistance
Vref refpin 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
Rref refpin ref 200
Cwref ref 0 {cwire*cscale}

* bias at vctl = vmid, clocked by the always-on reference buffer
Ven en_n 0 0
Nen en en_n 0 0 nmos_lvt l=20n nfin=1
Nep en en_n vdd vdd pmos_lvt l=20n nfin=1
Xrefbuf ref vdd_bias ref_clk vdd_bias 0 refgate
Xbias vctl ref_clk en vbn vbp ibias vlo vmid vhi vdd_bias 0 bias
Rctl vmid vctl 10k
Ndi ibias ibias 0 0 nmos_lvt l=40n nfin=16
Cwref_clk ref_clk 0 {cwire*cscale}
Cwvctl vctl 0 {cwire*cscale}
Cwvbn vbn 0 {cwire*cscale}
Cwvbp vbp 0 {cwire*cscale}
Cwibias ibias 0 {cwire*cscale}

* band code through inverter drivers
Vn0 n0 0 {(1-c0)*vdd}
Nbn0 b0 n0 0 0 nmos_lvt l=20n nfin=32
Nbp0 b0 n0 vdd vdd pmos_lvt l=20n nfin=32
Vn1 n1 0 {(1-c1)*vdd}
Nbn1 b1 n1 0 0 nmos_lvt l=20n nfin=32
Nbp1 b1 n1 vdd vdd pmos_lvt l=20n nfin=32
Vn2 n2 0 {(1-c2)*vdd}
Nbn2 b2 n2 0 0 nmos_lvt l=20n nfin=32
Nbp2 b2 n2 vdd vdd pmos_lvt l=20n nfin=32
Vn3 n3 0 {(1-c3)*vdd}
Nbn3 b3 n3 0 0 nmos_lvt l=20n nfin=32
Nbp3 b3 n3 vdd vdd pmos_lvt l=20n nfin=32
Vn4 n4 0 {(1-c4)*vdd}
Nbn4 b4 n4 0 0 nmos_lvt l=20n nfin=32
Nbp4 b4 n4 vdd vdd pmos_lvt l=20n nfin=32

* input buffer, line and dummy stage
Xgl ref vdd g vdd_line 0 refgate
Xi1 g q1m q1 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xi2 q1 q2m p0 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xs1 p0 mid1 p1 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xs2 p1 mid2 p2 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xs3 p2 mid3 p3 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xs4 p3 mid4 p4 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xs5 p4 mid5 p5 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xs6 p5 mid6 p6 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xs7 p6 mid7 p7 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xs8 p7 mid8 p8 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xs9 p8 mid9 p9 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xs10 p9 mid10 p10 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage

* replica path
Xgr ref vdd gr vdd_line 0 refgate
Xr1 gr r1m r1q vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xr2 r1q r2m r0 vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage
Xrd r0 rmid rout vbn vbp b0 b1 b2 b3 b4 vdd_line 0 dstage

* taps
Xa1 p0 a1 vdd_tap 0 tapbuf
Xm1 mid1 m1 vdd_tap 0 tapbuf
Xa2 p1 a2 vdd_tap 0 tapbuf
Xm2 mid2 m2 vdd_tap 0 tapbuf
Xa3 p2 a3 vdd_tap 0 tapbuf
Xm3 mid3 m3 vdd_tap 0 tapbuf
Xa4 p3 a4 vdd_tap 0 tapbuf
Xm4 mid4 m4 vdd_tap 0 tapbuf
Xa5 p4 a5 vdd_tap 0 tapbuf
Xm5 mid5 m5 vdd_tap 0 tapbuf
Xa6 p5 a6 vdd_tap 0 tapbuf
Xm6 mid6 m6 vdd_tap 0 tapbuf
Xa7 p6 a7 vdd_tap 0 tapbuf
Xm7 mid7 m7 vdd_tap 0 tapbuf
Xa8 p7 a8 vdd_tap 0 tapbuf
Xm8 mid8 m8 vdd_tap 0 tapbuf
Xa9 p8 a9 vdd_tap 0 tapbuf
Xm9 mid9 m9 vdd_tap 0 tapbuf
Xfb p9 fb vdd_tap 0 tapbuf
Xrt r0 ref_det vdd_tap 0 tapbuf
Xtq1m q1m tq1m vdd_tap 0 tapbuf
Nlq1m 0 tq1m 0 0 nmos_lvt l=20n nfin=3
Npq1m vdd tq1m vdd vdd pmos_lvt l=20n nfin=2
Xtq1 q1 tq1 vdd_tap 0 tapbuf
Nlq1 0 tq1 0 0 nmos_lvt l=20n nfin=3
Npq1 vdd tq1 vdd vdd pmos_lvt l=20n nfin=2
Xtq2m q2m tq2m vdd_tap 0 tapbuf
Nlq2m 0 tq2m 0 0 nmos_lvt l=20n nfin=3
Npq2m vdd tq2m vdd vdd pmos_lvt l=20n nfin=2
Xtr1m r1m tr1m vdd_tap 0 tapbuf
Nlr1m 0 tr1m 0 0 nmos_lvt l=20n nfin=3
Npr1m vdd tr1m vdd vdd pmos_lvt l=20n nfin=2
Xtr1q r1q tr1q vdd_tap 0 tapbuf
Nlr1q 0 tr1q 0 0 nmos_lvt l=20n nfin=3
Npr1q vdd tr1q vdd vdd pmos_lvt l=20n nfin=2
Xtr2m r2m tr2m vdd_tap 0 tapbuf
Nlr2m 0 tr2m 0 0 nmos_lvt l=20n nfin=3
Npr2m vdd tr2m vdd vdd pmos_lvt l=20n nfin=2
* detector inputs as idle kit devices of the pulse gate sizes
Nlfb 0 fb 0 0 nmos_lvt l=20n nfin=3
Npfb vdd fb vdd vdd pmos_lvt l=20n nfin=2
Nlref_det 0 ref_det 0 0 nmos_lvt l=20n nfin=3
Npref_det vdd ref_det vdd vdd pmos_lvt l=20n nfin=2

* combiner and output buffer into the fabric load
Xcomb a1 a2 a3 a4 a5 a6 a7 a8 a9 m1 m2 m3 m4 m5 m6 m7 m8 m9 comb vdd_comb 0 combiner
Xout comb clk_out vdd_out 0 outbuf
Cload clk_out 0 100f

* wire loads
Cw_g g 0 {cwire*cscale}
Cw_q1m q1m 0 {cwire*cscale}
Cw_q1 q1 0 {cwire*cscale}
Cw_q2m q2m 0 {cwire*cscale}
Cw_gr gr 0 {cwire*cscale}
Cw_r1m r1m 0 {cwire*cscale}
Cw_r1q r1q 0 {cwire*cscale}
Cw_r2m r2m 0 {cwire*cscale}
Cw_r0 r0 0 {cwire*cscale}
Cw_rmid rmid 0 {cwire*cscale}
Cw_rout rout 0 {cwire*cscale}
Cw_comb comb 0 {cwire*cscale}
Cw_ref_det ref_det 0 {cwire*cscale}
Cw_fb fb 0 {cwire*cscale}
Cw_p0 p0 0 {cwire*cscale}
Cw_p1 p1 0 {cwire*cscale}
Cw_p2 p2 0 {cwire*cscale}
Cw_p3 p3 0 {cwire*cscale}
Cw_p4 p4 0 {cwire*cscale}
Cw_p5 p5 0 {cwire*cscale}
Cw_p6 p6 0 {cwire*cscale}
Cw_p7 p7 0 {cwire*cscale}
Cw_p8 p8 0 {cwire*cscale}
Cw_p9 p9 0 {cwire*cscale}
Cw_p10 p10 0 {cwire*cscale}
Cw_mid1 mid1 0 {cwire*cscale}
Cw_mid2 mid2 0 {cwire*cscale}
Cw_mid3 mid3 0 {cwire*cscale}
Cw_mid4 mid4 0 {cwire*cscale}
Cw_mid5 mid5 0 {cwire*cscale}
Cw_mid6 mid6 0 {cwire*cscale}
Cw_mid7 mid7 0 {cwire*cscale}
Cw_mid8 mid8 0 {cwire*cscale}
Cw_mid9 mid9 0 {cwire*cscale}
Cw_mid10 mid10 0 {cwire*cscale}
Cw_a1 a1 0 {cwire*cscale}
Cw_a2 a2 0 {cwire*cscale}
Cw_a3 a3 0 {cwire*cscale}
Cw_a4 a4 0 {cwire*cscale}
Cw_a5 a5 0 {cwire*cscale}
Cw_a6 a6 0 {cwire*cscale}
Cw_a7 a7 0 {cwire*cscale}
Cw_a8 a8 0 {cwire*cscale}
Cw_a9 a9 0 {cwire*cscale}
Cw_m1 m1 0 {cwire*cscale}
Cw_m2 m2 0 {cwire*cscale}
Cw_m3 m3 0 {cwire*cscale}
Cw_m4 m4 0 {cwire*cscale}
Cw_m5 m5 0 {cwire*cscale}
Cw_m6 m6 0 {cwire*cscale}
Cw_m7 m7 0 {cwire*cscale}
Cw_m8 m8 0 {cwire*cscale}
Cw_m9 m9 0 {cwire*cscale}
Cw_tq1m tq1m 0 {cwire*cscale}
Cw_tq1 tq1 0 {cwire*cscale}
Cw_tq2m tq2m 0 {cwire*cscale}
Cw_tr1m tr1m 0 {cwire*cscale}
Cw_tr1q tr1q 0 {cwire*cscale}
Cw_tr2m tr2m 0 {cwire*cscale}

.option method=gear rshunt=1e9 noinit

.control
set noaskquit
save v(vdd_line) v(p1) v(p2) v(clk_out) i(vline) i(vtap) i(vcomb) i(vout) i(vbias)
tran 1p 60n 0 4p
let from = 40n
let until = 60n
meas tran i_line avg i(vline) from=$&from to=$&until
meas tran i_tap avg i(vtap) from=$&from to=$&until
meas tran i_comb avg i(vcomb) from=$&from to=$&until
meas tran i_out avg i(vout) from=$&from to=$&until
meas tran i_bias avg i(vbias) from=$&from to=$&until
let vsup = vecmax(v(vdd_line))
let line_mw = -1e3*vsup*i_line
let tap_mw = -1e3*vsup*i_tap
let comb_mw = -1e3*vsup*i_comb
let out_mw = -1e3*vsup*i_out
let bias_mw = -1e3*vsup*i_bias
let total_mw = line_mw + tap_mw + comb_mw + out_mw + bias_mw
let half = vsup/2
meas tran t1 when v(p1)=$&half rise=1 td=$&from
meas tran t2 when v(p2)=$&half rise=1 td=$&t1
let stage_ps = (t2 - t1)*1e12
echo "line_mw = $&line_mw"
echo "tap_mw = $&tap_mw"
echo "comb_mw = $&comb_mw"
echo "out_mw = $&out_mw"
echo "bias_mw = $&bias_mw"
echo "total_mw = $&total_mw"
echo "stage_ps = $&stage_ps"
.endc
.end
