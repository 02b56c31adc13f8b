retime bench: sign arbiter bias, lock window and hold

* the outputs are read at 0.48 ns, since at ss with 0.3 fF of wire win rises as late as 0.32 ns
.param skew=0 tstop=0.5n
Vsup vdd 0 {vdd}

* detector inputs through tap buffers from 200 ohm, 40 ps sources
Vref rs 0 pwl(0 0 0.15n 0 0.19n {vdd} 1.15n {vdd} 1.19n 0)
Vfb fs 0 pwl(0 0 {0.15n+skew} 0 {0.19n+skew} {vdd} {1.15n+skew} {vdd} {1.19n+skew} 0)
Rref rs ri {200*rscale}
Rfb fs fi {200*rscale}
Xtapr ri ref vdd 0 tapbuf
Xtapf fi fb vdd 0 tapbuf

* clear from an inverter, released before the event
Vclr cs 0 pwl(0 0 0.05n 0 0.09n {vdd})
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

* synchroniser flop inputs, a 2-fin inverter each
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

* start with sign low and win low so that a flip shows a decision
.ic v(xret.q)=0 v(xret.s)={vdd}

* a 1 Gohm shunt on every node, without it the operating point and the trapezoidal steps fail at ff (-40 C).
* with the 16-fin tap inputs trap stopped ff at the first reset (doc/failures/pfd-ff-convergence.md)
.option method=gear rshunt=1e9 chgtol=1e-16
.tran 1p {tstop} 0 1p

.control
let vnom = @vsup[dc]
let half = vnom/2

* sign flip point by bisection: sign is 1 at +8 ps and 0 at -8 ps
let lo = -8p
let hi = 8p
let k = 0
while k < 6
  let mid = (lo + hi)/2
  alterparam skew = $&mid
  reset
  run
  meas tran s_end find v(sign) at=0.48n
  if s_end gt half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let sign_bias_ps = (lo + hi)/2/1p
let sign_bias_abs_ps = abs(sign_bias_ps)
echo "sign_bias_ps = $&sign_bias_ps"
echo "sign_bias_abs_ps = $&sign_bias_abs_ps"

* window edge by bisection: win is 1 at 10 ps and 0 at 42 ps
let lo = 10p
let hi = 42p
let k = 0
while k < 5
  let mid = (lo + hi)/2
  alterparam skew = $&mid
  reset
  run
  meas tran w_end find v(win) at=0.48n
  if w_end gt half
    let lo = mid
  else
    let hi = mid
  end
  destroy all
  let k = k + 1
end
let win_ps = (lo + hi)/2/1p
echo "win_ps = $&win_ps"

* hold: both outputs set by a 10 ps event must stay up after up, dn and ref have fallen
alterparam skew = 10p
alterparam tstop = 1.3n
reset
run
meas tran sign_min min v(sign) from=0.5n to=1.3n
meas tran win_min min v(win) from=0.5n to=1.3n
let hold_ok = (sign_min gt 0.9*vnom) * (win_min gt 0.9*vnom)
echo "hold_ok = $&hold_ok"
.endc
.end
