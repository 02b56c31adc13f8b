pfd bench: reset pulse, pulse widths against skew, clear

* the first event comes with clear high, then fb edges follow ref by 0, +5, -5, +20, -20, +100, -100 ps
.param tr=40p
Vsup vdd 0 {vdd}
Vref rs 0 pulse(0 {vdd} 1n {tr} {tr} {1n-tr} 2n)
Vfb fs 0 pwl(0 0
+ 1.1n 0 {1.1n+tr} {vdd} 2.1n {vdd} {2.1n+tr} 0
+ 3n 0 {3n+tr} {vdd} 4n {vdd} {4n+tr} 0
+ 5.005n 0 {5.005n+tr} {vdd} 6.005n {vdd} {6.005n+tr} 0
+ 6.995n 0 {6.995n+tr} {vdd} 7.995n {vdd} {7.995n+tr} 0
+ 9.02n 0 {9.02n+tr} {vdd} 10.02n {vdd} {10.02n+tr} 0
+ 10.98n 0 {10.98n+tr} {vdd} 11.98n {vdd} {11.98n+tr} 0
+ 13.1n 0 {13.1n+tr} {vdd} 14.1n {vdd} {14.1n+tr} 0
+ 14.9n 0 {14.9n+tr} {vdd} 16n {vdd})
Rref rs ri {200*rscale}
Rfb fs fi {200*rscale}
Xtapr ri ref vdd 0 tapbuf
Xtapf fi fb vdd 0 tapbuf

* clear from an inverter, high until 2.2 ns
Vclr cs 0 pwl(0 0 2.2n 0 {2.2n+tr} {vdd})
Npclr clr cs vdd vdd pmos_lvt l=20n nfin=1
Nnclr clr cs 0 0 nmos_lvt l=20n nfin=1

Xpfd ref fb clr up upb dn dnb vdd 0 pfd
Xret up dn sign win vdd 0 retime

* pump steering switches at the sizes of spice/cp.sp, drains on a mid-supply output
Vcp vcp 0 {vdd/2}
Nlup vcp up vdd vdd pmos_lvt l=20n nfin=18
Nlupb vcp upb vdd vdd pmos_lvt l=20n nfin=18
Nldn vcp dn 0 0 nmos_lvt l=20n nfin=12
Nldnb vcp dnb 0 0 nmos_lvt l=20n nfin=12

* synchroniser flop inputs on the retime outputs
Npsign sq sign vdd vdd pmos_lvt l=20n nfin=1
Nnsign sq sign 0 0 nmos_lvt l=20n nfin=1
Npwin wq win vdd vdd pmos_lvt l=20n nfin=1
Nnwin wq win 0 0 nmos_lvt l=20n nfin=1

* wire on the bench nets
Cw_ri ri 0 {cwire*cscale}
Cw_fi fi 0 {cwire*cscale}
Cw_ref ref 0 {cwire*cscale}
Cw_fb fb 0 {cwire*cscale}
Cw_clr clr 0 {cwire*cscale}
Cw_up up 0 {cwire*cscale}
Cw_upb upb 0 {cwire*cscale}
Cw_dn dn 0 {cwire*cscale}
Cw_dnb dnb 0 {cwire*cscale}
Cw_sign sign 0 {cwire*cscale}
Cw_win win 0 {cwire*cscale}
Cw_sq sq 0 {cwire*cscale}
Cw_wq wq 0 {cwire*cscale}

* power-up state of the retime latches, which have no reset of their own
.ic v(xret.q)=0 v(xret.s)={vdd}

* a 1 Gohm shunt on every node, without it the operating point and the trapezoidal steps fail at ff (-40 C).
* with the 16-fin tap inputs the default charge tolerance stopped ff at 5.08 ns (doc/failures/pfd-ff-convergence.md)
.option method=trap rshunt=1e9 chgtol=1e-16
.tran 1p 16.2n 0 1p

.control
run
let vnom = @vsup[dc]
let half = vnom/2

* widths of the first seven events
let k = 1
let upw = vector(7)
let dnw = vector(7)
while k le 7
  meas tran ur when v(up)=$&half rise=$&k
  meas tran uf when v(up)=$&half fall=$&k
  meas tran dr when v(dn)=$&half rise=$&k
  meas tran df when v(dn)=$&half fall=$&k
  let upw[k-1] = (uf - ur)/1p
  let dnw[k-1] = (df - dr)/1p
  if k eq 1
    let first_fall = uf
    if df lt uf
      let first_fall = df
    end
    let last_rise = ur
    if dr gt ur
      let last_rise = dr
    end
    let reset_pulse_ps = (first_fall - last_rise)/1p
  end
  let k = k + 1
end
let up_w_0_ps = upw[0]
let dn_w_0_ps = dnw[0]
let up_w_p5_ps = upw[1]
let dn_w_p5_ps = dnw[1]
let up_w_m5_ps = upw[2]
let dn_w_m5_ps = dnw[2]
let up_w_p20_ps = upw[3]
let dn_w_p20_ps = dnw[3]
let up_w_m20_ps = upw[4]
let dn_w_m20_ps = dnw[4]
let up_w_p100_ps = upw[5]
let dn_w_p100_ps = dnw[5]
let up_w_m100_ps = upw[6]
let dn_w_m100_ps = dnw[6]
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "up_w_0_ps = $&up_w_0_ps"
echo "dn_w_0_ps = $&dn_w_0_ps"
echo "up_w_p5_ps = $&up_w_p5_ps"
echo "dn_w_p5_ps = $&dn_w_p5_ps"
echo "up_w_m5_ps = $&up_w_m5_ps"
echo "dn_w_m5_ps = $&dn_w_m5_ps"
echo "up_w_p20_ps = $&up_w_p20_ps"
echo "dn_w_p20_ps = $&dn_w_p20_ps"
echo "up_w_m20_ps = $&up_w_m20_ps"
echo "dn_w_m20_ps = $&dn_w_m20_ps"
echo "up_w_p100_ps = $&up_w_p100_ps"
echo "dn_w_p100_ps = $&dn_w_p100_ps"
echo "up_w_m100_ps = $&up_w_m100_ps"
echo "dn_w_m100_ps = $&dn_w_m100_ps"

* width difference against skew, the transfer at 5 ps shows the dead zone
let gain_p5 = (upw[1] - dnw[1])/5
let gain_m5 = (dnw[2] - upw[2])/5
let gain_p20 = (upw[3] - dnw[3])/20
let gain_m20 = (dnw[4] - upw[4])/20
echo "gain_p5 = $&gain_p5"
echo "gain_m5 = $&gain_m5"
echo "gain_p20 = $&gain_p20"
echo "gain_m20 = $&gain_m20"

* complement timing at the zero-skew event
meas tran ubf when v(upb)=$&half fall=1
meas tran ur1 when v(up)=$&half rise=1
meas tran ubr when v(upb)=$&half rise=1
meas tran uf1 when v(up)=$&half fall=1
let upb_skew_ps = (ubf - ur1)/1p
let upb_skew_fall_ps = (ubr - uf1)/1p
echo "upb_skew_ps = $&upb_skew_ps"
echo "upb_skew_fall_ps = $&upb_skew_fall_ps"

* clear: no pulse while clear is high, and the first event after it compared normally
meas tran up_clr max v(up) from=0.9n to=2.1n
meas tran dn_clr max v(dn) from=0.9n to=2.1n
let held = (up_clr lt 0.1*vnom) * (dn_clr lt 0.1*vnom)
let resumed = (abs(upw[0] - dnw[0]) lt 3) * (ur1 gt 3n) * (ur1 lt 3.1n)
let clr_ok = held * resumed
echo "clr_ok = $&clr_ok"
.endc
.end
