bias block: switched-capacitor line gain, ripple, settling and wake-up

.option method=trap
.param per=2n fref={1/per}
.param vlo={3*vdd/7} vmid={4*vdd/7} vhi={5*vdd/7}

vsup vdd 0 pwl(0 0 0.5n {vdd})
ven en 0 pwl(0 0 2n 0 2.04n {vdd})

* reference clock through a real source and the buffer inverter
vclk cks 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
rclk cks cki 200
Nckn clk cki 0 0 nmos_lvt l=20n nfin=2
Nckp clk cki vdd vdd pmos_lvt l=20n nfin=2

* control voltage: wake-up at vlo as after a relock preset, then vmid, a 20 mV step and vhi
vctl vctl 0 pwl(0 {vlo} 40n {vlo} 44n {vmid} 60n {vmid} 60.02n {vmid+0.02} 78n {vmid+0.02} 82n {vhi})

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
vfr fr 0 {fref}

.tran 5p 98n

.control
run
meas tran gcs avg v(cs) from=1n to=2n
meas tran fref avg v(fr) from=1n to=2n
let per = 1 / fref

* line gain at the three levels
meas tran ilo avg i(vcopy) from=34n to=40n
meas tran vl avg v(vctl) from=34n to=40n
meas tran istart avg i(vcopy) from=54n to=60n
meas tran vm avg v(vctl) from=54n to=60n
meas tran ihi avg i(vcopy) from=92n to=98n
meas tran vh avg v(vctl) from=92n to=98n
let imid = istart
let emid = 100 * (imid / (gcs * vm) - 1)
let ehi = 100 * (ihi / (gcs * vh) - 1)
let elo = 100 * (ilo / (gcs * vl) - 1)
let gerr = abs(emid)
if abs(ehi) > gerr
  let gerr = abs(ehi)
end
if abs(elo) > gerr
  let gerr = abs(elo)
end

* ripple at vmid
meas tran rbp pp v(vbp) from=54n to=60n
meas tran rbn pp v(vbn) from=54n to=60n
let rbpm = 1000 * rbp
let rbnm = 1000 * rbn
let ripple = rbpm
if rbnm > ripple
  let ripple = rbnm
end

* settling after the 20 mV step at 60 ns, per-cycle averages against 10% of the step.
* the settled value is taken after the last window, so a late settling can't pass as its own reference
meas tran ifin avg i(vcopy) from=72n to=78n
let tol = 0.1 * abs(ifin - istart)
let settle = 0
let settle_windows = 6
let k = 0
while k < settle_windows
  let a = 60n + k * per
  let b = a + per
  meas tran ic avg i(vcopy) from=$&a to=$&b
  if abs(ic - ifin) > tol
    let settle = k + 1
  end
  let k = k + 1
end

* wake-up from en rising at 2 ns with vctl at vlo, per-cycle averages of I_s and both
* stage currents against 2% of their settled values; overshoot is the largest excess.
* sixteen windows end where the settled values are taken, and a miss in the last one
* leaves the figure out, because the wake is then longer than the bench can tell
meas tran ipfin avg i(vsp) from=34n to=40n
meas tran infin avg i(vsn) from=34n to=40n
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
  let err_p = ip / ipfin - 1
  let err_n = inn / infin - 1
  if abs(err_s) > 0.02
    let wake = k + 1
  end
  if abs(err_p) > 0.02
    let wake = k + 1
  end
  if abs(err_n) > 0.02
    let wake = k + 1
  end
  if 100 * err_s > over
    let over = 100 * err_s
  end
  if 100 * err_p > over
    let over = 100 * err_p
  end
  if 100 * err_n > over
    let over = 100 * err_n
  end
  let k = k + 1
end

let isu_mid = imid * 1e6
let isu_hi = ihi * 1e6
let isu_lo = ilo * 1e6
echo "is_lo_ua = $&isu_lo"
echo "is_mid_ua = $&isu_mid"
echo "is_hi_ua = $&isu_hi"
echo "g_err_lo_pct = $&elo"
echo "g_err_mid_pct = $&emid"
echo "g_err_hi_pct = $&ehi"
echo "g_err_pct = $&gerr"
echo "ripple_vbp_mv = $&rbpm"
echo "ripple_vbn_mv = $&rbnm"
echo "ripple_mv = $&ripple"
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
