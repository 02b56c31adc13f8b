detector and pump static phase error

* the line edge that reaches the detector comes from a copy of the line input
* path. a second pin, fed one period and a skew after the reference pin, drives
* an input buffer whose second stage stands for stage 9, so p9 is a stage
* output on the shared bias and band, loaded as in the line. the copy pin
* holds each skew for two cycles and the second one is taken, because a
* cycle carries about a tenth of the previous cycle's charge.
*
* vctl is held at vmid and the net pump charge of each cycle is taken from the
* hold source (positive for up). the static phase error is the error of p9
* against p0 + T where that charge crosses zero, with p0 and r0 from the same
* pin edge, and is positive when p9 is late.
*
* benches/mdll.py pfdcp runs this deck with and without threshold offsets on
* the mismatched instances and takes the crossing from pfdcp.txt
.include spice/inbuf.sp

.param per=2n code=4 step=12p centre=1p
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)}

Vsup vdd 0 {vdd}

* static controls straight from sources
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}
Vb3 b3 0 {bit3*vdd}
Vb4 b4 0 {bit4*vdd}
Ven en 0 {vdd}
Voff off 0 0

* clear high until the first replica edge has passed, so that the first
* compare already pairs a replica edge with its copy edge. it comes straight
* from a source too, because an inverter driver stalled the step at ff
Vclr clr 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)

* reference pin and its three gates
Vref rs 0 pulse(0 {vdd} 0.2n 40p 40p {per/2-40p} {per})
Rref rs ref {200*rscale}
Xrefbuf ref vdd ref_clk vdd 0 refgate
Xinline ref en p0 vbn vbp b0 b1 b2 b3 b4 vdd 0 inbuf
Xinrep ref en r0 vbn vbp b0 b1 b2 b3 b4 vdd 0 inbuf

* p0 loaded by the first two line stages and their taps
Xs1 p0 mid1 p1 vbn vbp b0 b1 b2 b3 b4 vdd 0 dstage
Xs2 p1 mid2 p2 vbn vbp b0 b1 b2 b3 b4 vdd 0 dstage
Xa1 p0 a1 vdd 0 tapbuf
Xm1 mid1 m1 vdd 0 tapbuf
Xa2 p1 a2 vdd 0 tapbuf
Xm2 mid2 m2 vdd 0 tapbuf

* replica
Xrepdummy r0 rmid rout vbn vbp b0 b1 b2 b3 b4 vdd 0 dstage
Xreptap r0 ref_det vdd 0 tapbuf

* line output copy, one cycle at centre + 2 step, then two cycles each at the
* centre, centre + step and centre - step. the first compare after clear is
* kept off a tie and the centre off zero, because near ties there stalled the
* step at ff
Vcopy0 cs cs0 pulse(0 {vdd} {0.2n+per+centre+2*step} 40p 40p {per/2-40p} {per} 1)
Vcopy1 cs0 cs1 pulse(0 {vdd} {0.2n+2*per+centre} 40p 40p {per/2-40p} {per} 2)
Vcopy2 cs1 cs2 pulse(0 {vdd} {0.2n+4*per+centre+step} 40p 40p {per/2-40p} {per} 2)
Vcopy3 cs2 0 pulse(0 {vdd} {0.2n+6*per+centre-step} 40p 40p {per/2-40p} {per} 2)
* the copy pin is loaded by three gates as the reference pin is
Rcopy cs cref {200*rscale}
Xincopy cref en p9 vbn vbp b0 b1 b2 b3 b4 vdd 0 inbuf
Xcopyg1 cref vdd cg1 vdd 0 refgate
Xcopyg2 cref en cg2 vdd 0 refgate
Xdummy p9 mid10 p10 vbn vbp b0 b1 b2 b3 b4 vdd 0 dstage
Xfb p9 fb vdd 0 tapbuf

* detector, pump and bias
Xpfd ref_det fb clr up upb dn dnb vdd 0 pfd
Xret up dn sign win vdd 0 retime
Xcp up upb dn dnb ibias en off off off b2 b3 b4 vlo vmid vhi vctl vdd 0 cp
Xbias vctl ref_clk en vbn vbp ibias vlo vmid vhi vdd 0 bias
Vhold vctl 0 {4*vdd/7}

* synchroniser flop inputs on the retime outputs
Npsign sq sign vdd vdd pmos_lvt l=20n nfin=1
Nnsign sq sign 0 0 nmos_lvt l=20n nfin=1
Npwin wq win vdd vdd pmos_lvt l=20n nfin=1
Nnwin wq win 0 0 nmos_lvt l=20n nfin=1

* wire loads
Cw_ref ref 0 {cwire*cscale}
Cw_cref cref 0 {cwire*cscale}
Cw_ref_clk ref_clk 0 {cwire*cscale}
Cw_cg1 cg1 0 {cwire*cscale}
Cw_cg2 cg2 0 {cwire*cscale}
Cw_p0 p0 0 {cwire*cscale}
Cw_mid1 mid1 0 {cwire*cscale}
Cw_p1 p1 0 {cwire*cscale}
Cw_mid2 mid2 0 {cwire*cscale}
Cw_p2 p2 0 {cwire*cscale}
Cw_a1 a1 0 {cwire*cscale}
Cw_m1 m1 0 {cwire*cscale}
Cw_a2 a2 0 {cwire*cscale}
Cw_m2 m2 0 {cwire*cscale}
Cw_r0 r0 0 {cwire*cscale}
Cw_rmid rmid 0 {cwire*cscale}
Cw_rout rout 0 {cwire*cscale}
Cw_ref_det ref_det 0 {cwire*cscale}
Cw_p9 p9 0 {cwire*cscale}
Cw_mid10 mid10 0 {cwire*cscale}
Cw_p10 p10 0 {cwire*cscale}
Cw_fb fb 0 {cwire*cscale}
Cw_up up 0 {cwire*cscale}
Cw_upb upb 0 {cwire*cscale}
Cw_dn dn 0 {cwire*cscale}
Cw_dnb dnb 0 {cwire*cscale}
Cw_sign sign 0 {cwire*cscale}
Cw_win win 0 {cwire*cscale}
Cw_ibias ibias 0 {cwire*cscale}
Cw_vbn vbn 0 {cwire*cscale}
Cw_vbp vbp 0 {cwire*cscale}
Cw_vlo vlo 0 {cwire*cscale}
Cw_vmid vmid 0 {cwire*cscale}
Cw_vhi vhi 0 {cwire*cscale}

* the bias starts settled at vctl = vmid in each corner, with both
* flying capacitors holding the trim. the values were taken from 40 ns runs of the bias at
* 500 MHz into the stage gate load, because from its operating point the sampled bias was
* still trimming through the whole run and the charge it drew through its input gates
* read as a phase error of about 90 ps at ss
.param o1ic={vdd < 0.68 ? 0.4469 : (vdd < 0.72 ? 0.4208 : 0.4050)}
.param vgic={vdd < 0.68 ? 0.3759 : (vdd < 0.72 ? 0.3977 : 0.4186)}
.param gic={vdd < 0.68 ? 0.4181 : (vdd < 0.72 ? 0.3881 : 0.3614)}
.param vrpic={vdd < 0.68 ? 0.3466 : (vdd < 0.72 ? 0.3644 : 0.3740)}
.param pgic={vdd < 0.68 ? 0.2869 : (vdd < 0.72 ? 0.3078 : 0.3358)}
.ic v(xbias.o1)={o1ic} v(xbias.vg)={vgic} v(xbias.hta)={o1ic} v(xbias.hba)={vgic}
.ic v(xbias.g)={gic} v(xbias.htb)={gic} v(xbias.vrp)={vrpic} v(xbias.hbb)={vrpic} v(xbias.vpp)={vrpic}
.ic v(xbias.pg)={pgic}
.ic v(xret.q)=0 v(xret.s)={vdd}

* the step is held at 2 ps. longer steps stall on the pin nodes and move the
* edge times by more than a picosecond. with threshold offsets on the pump the
* operating point failed at 1e9 for three seeds of 20, and 10 nS draws at most
* 0.1 fC from any node over the run
.option method=trap rshunt=1e8

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 2p 15.7n 0 2p
wrdata pfdcp.txt v(rs) v(cs) v(p0) v(r0) v(p9) v(ref_det) v(fb) i(vhold)
.endc
.end
