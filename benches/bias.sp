bias block: stage-current spread, line gain, settling and wake-up at 500 and 300 MHz

.option method=trap
.param per=2n fref={1/per}
.param vlo={3*vdd/7} vmid={4*vdd/7} vhi={5*vdd/7}

* schedule in reference periods: wake at vlo, vmid with a 20 mV step, vhi
.param tlo={2n+22*per} tmid={tlo+2n} tup={tmid+12*per} tdown={tup+12*per} thi={tdown+2n}
.param tend={thi+12*per}

vsup vdd 0 pwl(0 0 0.5n {vdd})
ven en 0 pwl(0 0 2n 0 2.04n {vdd})

* reference clock through a real source and the buffer inverter
vclk cks 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
rclk cks cki 200
Nckn clk cki 0 0 nmos_lvt l=20n nfin=2
Nckp clk cki vdd vdd pmos_lvt l=20n nfin=2

vctl vctl 0 pwl(0 {vlo} {tlo} {vlo} {tmid} {vmid} {tup} {vmid} {tup+20p} {vmid+0.02} {tdown} {vmid+0.02} {thi} {vhi})

xbias vctl clk en vbn vbp ibias vlo vmid vhi vdd 0 bias

* copy of the ramp device with its drain held at vctl, where the ramp ends, so it carries I_s
Ncopy dcopy vbp vdd vdd pmos_lvt l=40n nfin=4
vcopy dcopy vctl 0

* starve gates of the fifteen stages of the macro at 16 times the former fins (two 128-fin
* starve devices per bias in each stage), as idle kit devices, less the pair below
Nstp vdd vbp vdd vdd pmos_lvt l=40n nfin=3712
Nstn 0 vbn 0 0 nmos_lvt l=40n nfin=3712
* bias routing along the stages
Cwbp vbp 0 {15f*cscale}
Cwbn vbn 0 {15f*cscale}

* one stage starve pair, drains at mid supply, for the stage current
Nsp dsp vbp vdd vdd pmos_lvt l=40n nfin=128
vsp dsp 0 {vdd/2}
Nsn dsn vbn 0 0 nmos_lvt l=40n nfin=128
vsn vdd dsn {vdd/2}
* pump input diode
Npump ibias ibias 0 0 nmos_lvt l=40n nfin=16

* wire on the bench nets
Cwcki cki 0 {cwire*cscale}
Cwclk clk 0 {cwire*cscale}
Cwvbn vbn 0 {cwire*cscale}
Cwvbp vbp 0 {cwire*cscale}
Cwibias ibias 0 {cwire*cscale}
Cwvlo vlo 0 {cwire*cscale}
Cwvmid vmid 0 {cwire*cscale}
Cwvhi vhi 0 {cwire*cscale}

vcs cs 0 {100f*cscale/per}
vfr fr 0 {fref}
vlv lv 0 {vlo}
vmv mv 0 {vmid}
vhv hv 0 {vhi}

.control
let rates = 0
foreach period 2n 3.33333333333n
  alterparam per = $period
  reset
  let per = $period
  let tlo = 2n + 22 * per
  let tmid = tlo + 2n
  let tup = tmid + 12 * per
  let tdown = tup + 12 * per
  let thi = tdown + 2n
  let tend = thi + 12 * per
  save i(vcopy) i(vsp) i(vsn) v(cs) v(fr) v(lv) v(mv) v(hv) v(vctl)
  tran 5p $&tend

  meas tran gcs avg v(cs) from=1n to=2n
  meas tran fref avg v(fr) from=1n to=2n
  meas tran vl avg v(lv) from=1n to=2n
  meas tran vm avg v(mv) from=1n to=2n
  meas tran vh avg v(hv) from=1n to=2n

  * line gain at the three levels, last four periods of each
  let a = tlo - 4 * per
  meas tran ilo avg i(vcopy) from=$&a to=$&tlo
  meas tran iplo avg i(vsp) from=$&a to=$&tlo
  meas tran inlo avg i(vsn) from=$&a to=$&tlo
  let a = tup - 4 * per
  meas tran imid avg i(vcopy) from=$&a to=$&tup
  meas tran ipmid avg i(vsp) from=$&a to=$&tup
  let a = tend - 4 * per
  meas tran ihi avg i(vcopy) from=$&a to=$&tend
  meas tran iphi avg i(vsp) from=$&a to=$&tend
  * the copy at vctl reads where the ramp ends, the stage device at mid supply
  let elo = 100 * (ilo / (gcs * vl) - 1)
  let emid = 100 * (imid / (gcs * vm) - 1)
  let ehi = 100 * (ihi / (gcs * vh) - 1)
  let slo = 100 * (iplo / (32 * gcs * vl) - 1)
  let smid = 100 * (ipmid / (32 * gcs * vm) - 1)
  let shi = 100 * (iphi / (32 * gcs * vh) - 1)
  let gerr = abs(smid)
  if abs(shi) > gerr
    let gerr = abs(shi)
  end
  if abs(slo) > gerr
    let gerr = abs(slo)
  end

  * stage-current spread over the nine T/9 windows of the last period at each level
  let spread = 0
  let level = 0
  while level < 3
    let c0 = tlo - per
    if level = 1
      let c0 = tup - per
    end
    if level = 2
      let c0 = tend - per
    end
    let side = 0
    while side < 2
      let wmax = 0
      let wmin = 1
      let k = 0
      while k < 9
        let a = c0 + k * per / 9
        let b = a + per / 9
        if side = 0
          meas tran iw avg i(vsp) from=$&a to=$&b
        else
          meas tran iw avg i(vsn) from=$&a to=$&b
        end
        let iw = abs(iw)
        if iw > wmax
          let wmax = iw
        end
        if iw < wmin
          let wmin = iw
        end
        let k = k + 1
      end
      let b = c0 + per
      if side = 0
        meas tran iavg avg i(vsp) from=$&c0 to=$&b
      else
        meas tran iavg avg i(vsn) from=$&c0 to=$&b
      end
      let s = 100 * (wmax - wmin) / abs(iavg)
      if s > spread
        let spread = s
      end
      let side = side + 1
    end
    let level = level + 1
  end

  * settling after the 20 mV step, per-cycle averages against 10% of the step.
  * the settled value is taken after the last window, so a late settling can't pass as its own reference
  let a = tdown - 2 * per
  meas tran ifin avg i(vcopy) from=$&a to=$&tdown
  let tol = 0.1 * abs(ifin - imid)
  let settle = 0
  let settle_windows = 10
  let k = 0
  while k < settle_windows
    let a = tup + k * per
    let b = a + per
    meas tran ic avg i(vcopy) from=$&a to=$&b
    if abs(ic - ifin) > tol
      let settle = k + 1
    end
    let k = k + 1
  end

  * wake-up from en rising at 2 ns with vctl at vlo, per-cycle averages of I_s and both
  * stage currents against 2% of their settled values; overshoot is the largest excess.
  * sixteen windows end before the settled values are taken, and a miss in the last one
  * leaves the figure out, because the wake is then longer than the bench can tell
  let wake = 0
  let over = 0
  let wake_windows = 16
  let k = 0
  while k < wake_windows
    let a = 2n + k * per
    let b = a + per
    meas tran ic avg i(vcopy) from=$&a to=$&b
    meas tran ip avg i(vsp) from=$&a to=$&b
    meas tran inn avg i(vsn) from=$&a to=$&b
    let err_s = ic / ilo - 1
    let err_p = ip / iplo - 1
    let err_n = inn / inlo - 1
    if abs(err_s) > 0.02
      let wake = k + 1
    end
    if abs(err_p) > 0.02
      let wake = k + 1
    end
    if abs(err_n) > 0.02
      let wake = k + 1
    end
    if 100 * err_p > over
      let over = 100 * err_p
    end
    if 100 * err_n > over
      let over = 100 * err_n
    end
    let k = k + 1
  end

  let isu_lo = ilo * 1e6
  let isu_mid = imid * 1e6
  let isu_hi = ihi * 1e6
  * the figures of each rate are kept as variables, since every run opens a new plot
  if rates = 0
    echo "is_lo_ua_500 = $&isu_lo"
    echo "is_mid_ua_500 = $&isu_mid"
    echo "is_hi_ua_500 = $&isu_hi"
    echo "g_copy_lo_pct_500 = $&elo"
    echo "g_copy_mid_pct_500 = $&emid"
    echo "g_copy_hi_pct_500 = $&ehi"
    echo "g_err_lo_pct_500 = $&slo"
    echo "g_err_mid_pct_500 = $&smid"
    echo "g_err_hi_pct_500 = $&shi"
    echo "wake_500_cycles = $&wake"
    echo "settle_500_cycles = $&settle"
    echo "spread_500_pct = $&spread"
  else
    echo "is_lo_ua_300 = $&isu_lo"
    echo "is_mid_ua_300 = $&isu_mid"
    echo "is_hi_ua_300 = $&isu_hi"
    echo "g_copy_lo_pct_300 = $&elo"
    echo "g_copy_mid_pct_300 = $&emid"
    echo "g_copy_hi_pct_300 = $&ehi"
    echo "g_err_lo_pct_300 = $&slo"
    echo "g_err_mid_pct_300 = $&smid"
    echo "g_err_hi_pct_300 = $&shi"
    echo "wake_300_cycles = $&wake"
    echo "settle_300_cycles = $&settle"
    echo "spread_300_pct = $&spread"
  end
  if rates = 0
    set gerr_a = "$&gerr"
    set wake_a = "$&wake"
    set settle_a = "$&settle"
    set over_a = "$&over"
  end
  let rates = rates + 1
end

if $gerr_a > gerr
  let gerr = $gerr_a
end
if $wake_a > wake
  let wake = $wake_a
end
if $settle_a > settle
  let settle = $settle_a
end
if $over_a > over
  let over = $over_a
end
echo "g_err_pct = $&gerr"
if settle < settle_windows
  echo "settle_cycles = $&settle"
else
  echo "error: the stage current is not settled $&settle_windows cycles after the control step"
end
if wake < wake_windows
  echo "wake_cycles = $&wake"
else
  echo "error: the bias is not awake $&wake_windows cycles after bias_en"
end
echo "wake_overshoot_pct = $&over"
.endc
.end
