bias block: gain, ripple, control step and wake-up at 500 and 300 MHz

.option method=trap
.param per=2n duty=0.4 ten=2n
.param vlo={3*vdd/7} vmid={4*vdd/7} vhi={5*vdd/7}

vsup vdd 0 pwl(0 0 0.5n {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten+40p} {vdd})

* reference clock at 40% duty through a real source and the buffer inverter
vclk cks 0 pulse(0 {vdd} 0 40p 40p {duty*per-40p} {per})
rclk cks cki 200
Nckn clk cki 0 0 nmos_lvt l=20n nfin=2
Nckp clk cki vdd vdd pmos_lvt l=20n nfin=2

* control voltage in reference cycles from bias_en: wake-up at vlo, then vmid, a 20 mV step and vhi
vctl vctl 0 pwl(0 {vlo} {ten+24*per} {vlo} {ten+26*per} {vmid} {ten+36*per} {vmid}
+ {ten+36*per+20p} {vmid+0.02} {ten+46*per} {vmid+0.02} {ten+48*per} {vhi})

xbias vctl clk en vbn vbp ibias vlo vmid vhi vdd 0 bias

* copy of the reference device with its drain held at vctl, so it carries I_s
Ncopy dcopy vbp vdd vdd pmos_lvt l=40n nfin=4
vcopy dcopy vctl 0

* every delay stage of the macro loads vbp and vbn, band code 6, inputs static
xs1 0 m1 o1 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs2 o1 m2 o2 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs3 o2 m3 o3 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs4 o3 m4 o4 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs5 o4 m5 o5 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs6 o5 m6 o6 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs7 o6 m7 o7 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs8 o7 m8 o8 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs9 o8 m9 o9 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs10 o9 m10 o10 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs11 o10 m11 o11 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs12 o11 m12 o12 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs13 o12 m13 o13 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs14 o13 m14 o14 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
xs15 o14 m15 o15 vbn vbp 0 vdd vdd 0 0 vdd 0 dstage
* bias routing along the stages
Cwbp vbp 0 {15f*cscale}
Cwbn vbn 0 {15f*cscale}

* copies of one stage starve pair, drains at mid supply, for the stage current
Nsp dsp vbp vdd vdd pmos_lvt l=40n nfin=8
vsp dsp 0 {vdd/2}
Nsn dsn vbn 0 0 nmos_lvt l=40n nfin=8
vsn vdd dsn {vdd/2}
* pump input diode
Npump ibias ibias 0 0 nmos_lvt l=40n nfin=4

vcs cs 0 {100f*cscale/per}
vfr fr 0 {1/per}

.control
set noaskquit
let ten = 2n
let beta = 0.55
let worst_wake = 0
let worst_rbp = 0
let worst_rbn = 0
let worst_rip = 0
let worst_win = 0
let worst_est = 0
let worst_gerr = 0
let worst_settle = 0
let bad = 0
let rates = vector(2)
let rates[0] = 500
let rates[1] = 300
let run = 0
while run < 2
  if run = 1
    alterparam per = 3.3333333n
    reset
  end
  let mhz = rates[run]
  let tstop = ten + 56 * 2e-9
  if run = 1
    let tstop = ten + 56 * 3.3333333e-9
  end
  tran 5p $&tstop 0 5p
  meas tran gcs avg v(cs) from=1n to=2n
  meas tran fref avg v(fr) from=1n to=2n
  let per = 1 / fref

  * gain against C_s*f_ref at the three levels
  let a = ten + 19 * per
  let b = ten + 24 * per
  meas tran ilo avg i(vcopy) from=$&a to=$&b
  meas tran vl avg v(vctl) from=$&a to=$&b
  let a = ten + 30 * per
  let b = ten + 36 * per
  meas tran imid avg i(vcopy) from=$&a to=$&b
  meas tran vm avg v(vctl) from=$&a to=$&b
  meas tran ispmid avg i(vsp) from=$&a to=$&b
  let a = ten + 50 * per
  let b = ten + 56 * per
  meas tran ihi avg i(vcopy) from=$&a to=$&b
  meas tran vh avg v(vctl) from=$&a to=$&b
  let elo = 100 * (ilo / (gcs * vl) - 1)
  let emid = 100 * (imid / (gcs * vm) - 1)
  let ehi = 100 * (ihi / (gcs * vh) - 1)
  let gerr = abs(emid)
  if abs(elo) > gerr
    let gerr = abs(elo)
  end
  if abs(ehi) > gerr
    let gerr = abs(ehi)
  end

  * ripple at vmid over the last two cycles before the step, and the stage current
  * averaged over nine windows of T/9, which is what each output interval sees
  let a = ten + 34 * per
  let b = ten + 36 * per
  meas tran rbp pp v(vbp) from=$&a to=$&b
  meas tran rbn pp v(vbn) from=$&a to=$&b
  meas tran ripp pp i(vsp) from=$&a to=$&b
  let rbpm = 1000 * rbp
  let rbnm = 1000 * rbn
  let rip = 100 * ripp / abs(ispmid)
  let wmax = -1
  let wmin = 1
  let k = 0
  while k < 9
    let a = ten + 35 * per + k * per / 9
    let b = a + per / 9
    meas tran iw avg i(vsp) from=$&a to=$&b
    if iw > wmax
      let wmax = iw
    end
    if iw < wmin
      let wmin = iw
    end
    let k = k + 1
  end
  let win = 100 * (wmax - wmin) / abs(ispmid)
  let est = beta * win / 100 * per / 9 * 1e12

  * control step of 20 mV at cycle 36, per-cycle averages of the stage current
  let a = ten + 42 * per
  let b = ten + 46 * per
  meas tran ispfin avg i(vsp) from=$&a to=$&b
  let step = ispfin - ispmid
  let settle = 0
  let settle2 = 0
  let over = 0
  let k = 0
  while k < 10
    let a = ten + (36 + k) * per
    let b = a + per
    meas tran ic avg i(vsp) from=$&a to=$&b
    let frac = (ic - ispmid) / step
    if abs(frac - 1) > 0.1
      let settle = k + 1
    end
    if abs(frac - 1) > 0.02
      let settle2 = k + 1
    end
    if 100 * (frac - 1) > over
      let over = 100 * (frac - 1)
    end
    echo "step response at $&mhz MHz, cycle $&k: $&frac"
    let k = k + 1
  end

  * wake-up from bias_en with vctl at vlo: per-cycle averages of I_s and both stage
  * currents against 2% of their values over cycles 19 to 24
  let a = ten + 19 * per
  let b = ten + 24 * per
  meas tran ipfin avg i(vsp) from=$&a to=$&b
  meas tran infin avg i(vsn) from=$&a to=$&b
  let a = ten + 19 * per
  let b = ten + 21 * per
  meas tran ip1 avg i(vsp) from=$&a to=$&b
  let a = ten + 22 * per
  let b = ten + 24 * per
  meas tran ip2 avg i(vsp) from=$&a to=$&b
  let wake = 0
  let k = 0
  while k < 19
    let a = ten + k * per
    let b = a + per
    meas tran ic avg i(vcopy) from=$&a to=$&b
    meas tran ip avg i(vsp) from=$&a to=$&b
    meas tran inn avg i(vsn) from=$&a to=$&b
    if abs(ic / ilo - 1) > 0.02
      let wake = k + 1
    end
    if abs(ip / ipfin - 1) > 0.02
      let wake = k + 1
    end
    if abs(inn / infin - 1) > 0.02
      let wake = k + 1
    end
    let rel = ip / ipfin
    if k < 12
      echo "wake-up at $&mhz MHz, cycle $&k: $&rel"
    end
    let k = k + 1
  end
  if wake > 18 or abs(ip2 / ip1 - 1) > 0.005
    echo "Error: stage current not settled within 19 cycles of bias_en at $&mhz MHz"
    let bad = bad + 1
  end

  let isu_lo = ilo * 1e6
  let isu_mid = imid * 1e6
  let isu_hi = ihi * 1e6
  echo "is_lo_ua_$&mhz = $&isu_lo"
  echo "is_mid_ua_$&mhz = $&isu_mid"
  echo "is_hi_ua_$&mhz = $&isu_hi"
  echo "g_err_lo_pct_$&mhz = $&elo"
  echo "g_err_mid_pct_$&mhz = $&emid"
  echo "g_err_hi_pct_$&mhz = $&ehi"
  echo "ripple_vbp_mv_$&mhz = $&rbpm"
  echo "ripple_vbn_mv_$&mhz = $&rbnm"
  echo "ripple_is_pct_$&mhz = $&rip"
  echo "ripple_win_pct_$&mhz = $&win"
  echo "interval_est_ps_$&mhz = $&est"
  echo "settle_cycles_$&mhz = $&settle"
  echo "step_2pct_cycles_$&mhz = $&settle2"
  echo "step_overshoot_pct_$&mhz = $&over"
  echo "wake_cycles_$&mhz = $&wake"

  if wake > worst_wake
    let worst_wake = wake
  end
  if rbpm > worst_rbp
    let worst_rbp = rbpm
  end
  if rbnm > worst_rbn
    let worst_rbn = rbnm
  end
  if rip > worst_rip
    let worst_rip = rip
  end
  if win > worst_win
    let worst_win = win
  end
  if est > worst_est
    let worst_est = est
  end
  if gerr > worst_gerr
    let worst_gerr = gerr
  end
  if settle > worst_settle
    let worst_settle = settle
  end
  let run = run + 1
end

echo "g_err_pct = $&worst_gerr"
echo "ripple_vbp_mv = $&worst_rbp"
echo "ripple_vbn_mv = $&worst_rbn"
echo "ripple_is_pct = $&worst_rip"
echo "ripple_win_pct = $&worst_win"
echo "interval_est_ps = $&worst_est"
echo "settle_cycles = $&worst_settle"
if bad = 0
  echo "wake_cycles = $&worst_wake"
end
.endc
.end
