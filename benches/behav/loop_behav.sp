Edge-combining multiplying DLL closed on behavioural stand-ins, 500 MHz reference, band 4

.param vdd=0.7 tref=2n duty=0.5
.param beta=0.3 cs=100f alpha=1 gain=0.16
.param cloop={alpha*beta*cs/gain} gpump={alpha*cs/tref}
.param tline=6.5n tpfd=8.5n
* prehi=1 presets vhi in place of vlo
.param prehi=0

.include refgate.sp
.include dstage.sp
.include tapbuf.sp
.include combiner.sp
.include outbuf.sp
.include pfd.sp
.include cp.sp
.include bias.sp
.include retime.sp
.include inv.sp

.subckt inbuf ref en out vbn vbp b0 b1 b2 b3 b4 vdd vss
Xgate ref en g vdd vss refgate
Xs1 g m1 s1 vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
Xs2 s1 m2 out vbn vbp b0 b1 b2 b3 b4 vdd vss dstage
.ends inbuf

Vdd vdd 0 {vdd}

* reference
Vref refsrc 0 PULSE(0 {vdd} 1n 40p 40p {duty*tref-40p} {tref})
Rref refsrc ref 200

* sequence, driven inverted through real inverters
* en_line opens before edge 3 and en_pfd before edge 4, both in the low phase of
* the reference, because a gate opened while the reference is high passes a
* false early edge
Vline_n line_n 0 PWL(0 {vdd} {tline} {vdd} {tline+40p} 0)
Vpfd_n pfd_n 0 PWL(0 {vdd} {tpfd} {vdd} {tpfd+40p} 0)
Vclr_n clr_n 0 PWL(0 0 {tpfd} 0 {tpfd+40p} {vdd})
Vpump_n pump_n 0 PWL(0 {vdd} {tpfd} {vdd} {tpfd+40p} 0)
Vlo_n lo_n 0 PWL(0 {vdd*prehi} {tpfd} {vdd*prehi} {tpfd+40p} {vdd})
Vhi_n hi_n 0 PWL(0 {vdd*(1-prehi)} {tpfd} {vdd*(1-prehi)} {tpfd+40p} {vdd})
Xiline line_n en_line vdd 0 inv
Xipfd pfd_n en_pfd vdd 0 inv
Xiclr clr_n clr vdd 0 inv
Xipump pump_n pump_en vdd 0 inv
Xilo lo_n pre_lo vdd 0 inv
Xihi hi_n pre_hi vdd 0 inv

* line, band 4
Xinbuf ref en_line p0 vbn vbp 0 0 vdd 0 0 vdd 0 inbuf
X1 p0 m1 p1 vbn vbp 0 0 vdd 0 0 vdd 0 dstage
X2 p1 m2 p2 vbn vbp 0 0 vdd 0 0 vdd 0 dstage
X3 p2 m3 p3 vbn vbp 0 0 vdd 0 0 vdd 0 dstage
X4 p3 m4 p4 vbn vbp 0 0 vdd 0 0 vdd 0 dstage
X5 p4 m5 p5 vbn vbp 0 0 vdd 0 0 vdd 0 dstage
X6 p5 m6 p6 vbn vbp 0 0 vdd 0 0 vdd 0 dstage
X7 p6 m7 p7 vbn vbp 0 0 vdd 0 0 vdd 0 dstage
X8 p7 m8 p8 vbn vbp 0 0 vdd 0 0 vdd 0 dstage
X9 p8 m9 p9 vbn vbp 0 0 vdd 0 0 vdd 0 dstage
Xdummy p9 mdummy pdummy vbn vbp 0 0 vdd 0 0 vdd 0 dstage

* replica path
Xreplica ref en_pfd r0 vbn vbp 0 0 vdd 0 0 vdd 0 inbuf
Xrdummy r0 mrdummy rdummy vbn vbp 0 0 vdd 0 0 vdd 0 dstage
Xtapr r0 pfdref vdd 0 tapbuf
Xtapfb p9 fb vdd 0 tapbuf

* side taps
Xta1 p0 a1 vdd 0 tapbuf
Xta2 p1 a2 vdd 0 tapbuf
Xta3 p2 a3 vdd 0 tapbuf
Xta4 p3 a4 vdd 0 tapbuf
Xta5 p4 a5 vdd 0 tapbuf
Xta6 p5 a6 vdd 0 tapbuf
Xta7 p6 a7 vdd 0 tapbuf
Xta8 p7 a8 vdd 0 tapbuf
Xta9 p8 a9 vdd 0 tapbuf
Xtm1 m1 t1 vdd 0 tapbuf
Xtm2 m2 t2 vdd 0 tapbuf
Xtm3 m3 t3 vdd 0 tapbuf
Xtm4 m4 t4 vdd 0 tapbuf
Xtm5 m5 t5 vdd 0 tapbuf
Xtm6 m6 t6 vdd 0 tapbuf
Xtm7 m7 t7 vdd 0 tapbuf
Xtm8 m8 t8 vdd 0 tapbuf
Xtm9 m9 t9 vdd 0 tapbuf

* output
Xcombiner a1 a2 a3 a4 a5 a6 a7 a8 a9 t1 t2 t3 t4 t5 t6 t7 t8 t9 pulses vdd 0 combiner
Xoutbuf pulses clk_out vdd 0 outbuf
Cload clk_out 0 100f

* loop
Xclkbuf ref vdd refclk vdd 0 refgate
Xpfd pfdref fb clr up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb ibias pump_en pre_lo 0 pre_hi vlo vmid vhi vctl vdd 0 cp gpump={gpump} cloop={cloop}
Xbias vctl refclk vdd vbn vbp ibias vlo vmid vhi vdd 0 bias
Xretime up dn sign win vdd 0 retime

.option method=trap
* uic skips the operating point, which the rail-clamped stand-in nodes make
* singular, and the three gated cycles settle every node before the line opens
.tran 1p 121n 0 2p uic

.control
run
rusage time

* detector error, one compared pair a cycle
let npair = 0
let error = vector(80)*0
let tref_edge = vector(80)*0
let k = 1
while k <= 80
  let tfb = -1
  let tpr = -1
  meas tran tfb when v(fb)=0.35 rise=$&k
  meas tran tpr when v(pfdref)=0.35 rise=$&k
  if (tfb < 0) | (tpr < 0)
    break
  end
  let error[k-1] = tfb - tpr
  let tref_edge[k-1] = tpr
  let npair = k
  let k = k + 1
end

let start_error_ps = error[0]*1e12
let lock_error_ps = 0
let settling_cycles = 0
let k = 0
while k < npair
  let magnitude = abs(error[k])*1e12
  if (k >= npair-20) & (magnitude > lock_error_ps)
    let lock_error_ps = magnitude
  end
  if magnitude > 5
    let settling_cycles = k + 1
  end
  let k = k + 1
end

* output edges in each of the last 20 reference cycles
let high = v(clk_out) gt 0.35
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let tpoint = time[1,points-1]
let edges_per_ref_min = 100
let edges_per_ref_max = 0
let k = npair-21
while k < npair-1
  let inside = rising*(tpoint gt tref_edge[k])*(tpoint le tref_edge[k+1])
  let edges = mean(inside)*length(inside)
  if edges < edges_per_ref_min
    let edges_per_ref_min = edges
  end
  if edges > edges_per_ref_max
    let edges_per_ref_max = edges
  end
  let edges_per_ref = edges
  let k = k + 1
end

* polarity at the first compared pair and in lock
let tbefore = tref_edge[0] - abs(error[0]) - 20p
meas tran vctl_start find v(vctl) at=$&tbefore
let tafter = tref_edge[0] + 1n
meas tran vctl_after find v(vctl) at=$&tafter
meas tran sign_first find v(sign) at=$&tafter
let tlast = tref_edge[npair-1] + 1n
meas tran vctl_lock find v(vctl) at=$&tlast
meas tran win_last find v(win) at=$&tlast
meas tran p0_first when v(p0)=0.35 rise=1
meas tran p9_first when v(p9)=0.35 rise=1
let nlast = npair
meas tran p0_last when v(p0)=0.35 rise=$&nlast
meas tran p9_last when v(p9)=0.35 rise=$&nlast
let line_delay_start_ps = (p9_first - p0_first)*1e12
let line_delay_lock_ps = (p9_last - p0_last)*1e12
let line_error_ps = line_delay_lock_ps - 2000
let dvctl_first_mv = (vctl_after - vctl_start)*1e3
let first_sign = sign_first gt 0.35
let win_lock = win_last gt 0.35
let pump_polarity = (start_error_ps*dvctl_first_mv) gt 0
let line_polarity = ((vctl_lock - vctl_start)*(line_delay_lock_ps - line_delay_start_ps)) lt 0
let polarity_ok = pump_polarity*line_polarity

echo
echo "compared pairs, error in ps (t_fb - t_ref)"
let k = 0
while k < npair
  let cycle = k + 1
  let value = error[k]*1e12
  echo "pair $&cycle  $&value"
  let k = k + 1
end
echo
if polarity_ok
  echo "polarity check passed: up raises vctl, and a higher vctl shortens the line delay"
else
  echo "polarity check FAILED"
end
print start_error_ps lock_error_ps settling_cycles
print edges_per_ref edges_per_ref_min edges_per_ref_max
print line_delay_start_ps line_delay_lock_ps line_error_ps
print vctl_start vctl_lock dvctl_first_mv first_sign win_lock polarity_ok
.endc
.end
