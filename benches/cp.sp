charge pump with the bias block: up/down matching, pump current and presets

.option method=trap
.param per=2n w=60p wb=400p

vsup vdd 0 pwl(0 0 0.5n {vdd})
ven en 0 pwl(0 0 1n 0 1.04n {vdd})
* the pump is enabled once the bias has settled
vpen pen 0 pwl(0 0 20n 0 20.04n {vdd})

* reference clock for the bias block
vclk cks 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
rclk cks cki 200
Nckn clk cki 0 0 nmos_lvt l=20n nfin=2
Nckp clk cki vdd vdd pmos_lvt l=20n nfin=2

* steering pulses through real edges; each complement comes through a pass gate so that it crosses with its true signal
* four cycles of equal up and down pulses right after the pump is enabled
vup ups 0 pwl(0 {vdd} 20.4n {vdd} 20.44n 0 {20.4n+wb} 0 {20.44n+wb} {vdd}
+ 22.4n {vdd} 22.44n 0 {22.4n+wb} 0 {22.44n+wb} {vdd} 24.4n {vdd} 24.44n 0 {24.4n+wb} 0 {24.44n+wb} {vdd}
+ 26.4n {vdd} 26.44n 0 {26.4n+wb} 0 {26.44n+wb} {vdd} 48n {vdd} 48.04n 0 {48n+w} 0 {48.04n+w} {vdd}
+ 56n {vdd} 56.04n 0 {56n+w} 0 {56.04n+w} {vdd} 58n {vdd} 58.04n 0 60n 0 60.04n {vdd}
+ 78n {vdd} 78.04n 0 {78n+w} 0 {78.04n+w} {vdd} 86n {vdd} 86.04n 0 {86n+w} 0 {86.04n+w} {vdd}
+ 128n {vdd} 128.04n 0 {128n+w} 0 {128.04n+w} {vdd} 136n {vdd} 136.04n 0 {136n+w} 0 {136.04n+w} {vdd})
vdn dns 0 pwl(0 {vdd} 20.4n {vdd} 20.44n 0 {20.4n+wb} 0 {20.44n+wb} {vdd}
+ 22.4n {vdd} 22.44n 0 {22.4n+wb} 0 {22.44n+wb} {vdd} 24.4n {vdd} 24.44n 0 {24.4n+wb} 0 {24.44n+wb} {vdd}
+ 26.4n {vdd} 26.44n 0 {26.4n+wb} 0 {26.44n+wb} {vdd} 52n {vdd} 52.04n 0 {52n+w} 0 {52.04n+w} {vdd}
+ 56n {vdd} 56.04n 0 {56n+w} 0 {56.04n+w} {vdd}
+ 82n {vdd} 82.04n 0 {82n+w} 0 {82.04n+w} {vdd} 86n {vdd} 86.04n 0 {86n+w} 0 {86.04n+w} {vdd}
+ 132n {vdd} 132.04n 0 {132n+w} 0 {132.04n+w} {vdd} 136n {vdd} 136.04n 0 {136n+w} 0 {136.04n+w} {vdd})
rup ups upi 200
rdn dns dni 200
Nu1n ub upi 0 0 nmos_lvt l=20n nfin=2
Nu1p ub upi vdd vdd pmos_lvt l=20n nfin=2
Nu2n ux ub 0 0 nmos_lvt l=20n nfin=2
Nu2p ux ub vdd vdd pmos_lvt l=20n nfin=2
Nu3n up ux 0 0 nmos_lvt l=20n nfin=2
Nu3p up ux vdd vdd pmos_lvt l=20n nfin=2
Nutn upb vdd ux 0 nmos_lvt l=20n nfin=2
Nutp upb 0 ux vdd pmos_lvt l=20n nfin=2
Nd1n db dni 0 0 nmos_lvt l=20n nfin=2
Nd1p db dni vdd vdd pmos_lvt l=20n nfin=2
Nd2n dx db 0 0 nmos_lvt l=20n nfin=2
Nd2p dx db vdd vdd pmos_lvt l=20n nfin=2
Nd3n dn dx 0 0 nmos_lvt l=20n nfin=2
Nd3p dn dx vdd vdd pmos_lvt l=20n nfin=2
Ndtn dnb vdd dx 0 nmos_lvt l=20n nfin=2
Ndtp dnb 0 dx vdd pmos_lvt l=20n nfin=2

* control voltage held by the bench through a switch, released for the preset checks
* the level changes are ramps; the fall is slow because the bias current can only follow a falling vctl as fast as its switched-capacitor resistor discharges the filter capacitor
vset vsrc 0 pwl(0 {4*vdd/7} 60n {4*vdd/7} 66n {5*vdd/7} 90n {5*vdd/7} 110n {3*vdd/7})
vhold hold 0 pwl(0 {vdd} 140n {vdd} 140.04n 0)
shold vsrc vctl hold 0 hsw
.model hsw sw vt={vdd/2} vh=0 ron=1 roff=1e12

vplo plo 0 pwl(0 0 151n 0 151.04n {vdd} 155n {vdd} 155.04n 0)
vpmid pmid 0 pwl(0 0 146n 0 146.04n {vdd} 150n {vdd} 150.04n 0)
vphi phi 0 pwl(0 0 141n 0 141.04n {vdd} 145n {vdd} 145.04n 0)

xbias vctl clk en vbn vbp ibias vlo vmid vhi vdd 0 bias
* band pins of band 4, pump group 1 (bands 4 to 11), the group of the middle band at tt
xcp up upb dn dnb ibias pen plo pmid phi vdd 0 0 vlo vmid vhi vctl vdd 0 cp

* the line is not in this bench: its 30 starve gates per bias (128 fins, l = 40n) are lumped
* into one device each, which gives the bias filter its real load
Nlp vdd vbp vdd vdd pmos_lvt l=40n nfin=3840
Nln 0 vbn 0 0 nmos_lvt l=40n nfin=3840
Cwbp vbp 0 {15f*cscale}
Cwbn vbn 0 {15f*cscale}

* copy of the bias reference device, drain at the held vctl, so it carries I_s
Ncopy dcopy vbp vdd vdd pmos_lvt l=40n nfin=4
vcopy dcopy 0 {4*vdd/7}

* wire on the bench's own nets
Cwcks cks 0 {cwire*cscale}
Cwcki cki 0 {cwire*cscale}
Cwclk clk 0 {cwire*cscale}
Cwen en 0 {cwire*cscale}
Cwpen pen 0 {cwire*cscale}
Cwupi upi 0 {cwire*cscale}
Cwdni dni 0 {cwire*cscale}
Cwub ub 0 {cwire*cscale}
Cwux ux 0 {cwire*cscale}
Cwup up 0 {cwire*cscale}
Cwupb upb 0 {cwire*cscale}
Cwdb db 0 {cwire*cscale}
Cwdx dx 0 {cwire*cscale}
Cwdn dn 0 {cwire*cscale}
Cwdnb dnb 0 {cwire*cscale}
Cwvctl vctl 0 {cwire*cscale}
Cwibias ibias 0 {cwire*cscale}
Cwvlo vlo 0 {cwire*cscale}
Cwvmid vmid 0 {cwire*cscale}
Cwvhi vhi 0 {cwire*cscale}
Cwplo plo 0 {cwire*cscale}
Cwpmid pmid 0 {cwire*cscale}
Cwphi phi 0 {cwire*cscale}
Cwdcopy dcopy 0 {cwire*cscale}

.tran 5p 156n

.control
run
let tw = 1.6n
let lv = vector(3)
let mm = vector(3)
let ts = vector(3)
let ts[0] = 48n
let ts[1] = 78n
let ts[2] = 128n
let k = 0
while k < 3
  let t0 = ts[k]
  let a = t0 - 2n
  let b = a + tw
  meas tran q0 integ i(vset) from=$&a to=$&b
  let a = t0 - 0.1n
  let b = a + tw
  meas tran qu integ i(vset) from=$&a to=$&b
  let a = t0 + 3.9n
  let b = a + tw
  meas tran qd integ i(vset) from=$&a to=$&b
  let a = t0 + 7.9n
  let b = a + tw
  meas tran qb integ i(vset) from=$&a to=$&b
  meas tran vl avg v(vctl) from=$&a to=$&b
  let mm[k] = 100 * (qb - q0) / ((qu - qd) / 2)
  let lv[k] = vl
  echo "level $&vl up_fc $&qu dn_fc $&qd both_fc $&qb idle_fc $&q0"
  let k = k + 1
end
let mmabs = abs(mm)
let worst = vecmax(mmabs)
let mlo = mm[2]
let mmid = mm[0]
let mhi = mm[1]
meas tran icp avg i(vset) from=59n to=60n
let icpu = icp * 1e6
meas tran icopy avg i(vcopy) from=59n to=60n
let pump_ratio = abs(icp / icopy)
meas tran ev1 find v(vctl) at=145n
meas tran eh1 find v(vhi) at=140n
meas tran ev2 find v(vctl) at=150n
meas tran eh2 find v(vmid) at=140n
meas tran ev3 find v(vctl) at=155n
meas tran eh3 find v(vlo) at=140n
let e1 = abs(ev1 - eh1)
let e2 = abs(ev2 - eh2)
let e3 = abs(ev3 - eh3)
let perr = 1000 * e1
if e2 > e1
  let perr = 1000 * e2
end
if e3 * 1000 > perr
  let perr = 1000 * e3
end
let pok = 0
if perr < 5
  let pok = 1
end
* wake-up: net charge of each pulse pair after the pump enable, against the pump current
meas tran qi integ i(vset) from=46n to=47.6n
let pwake = 0
let k = 0
while k < 4
  let a = 20.2n + k * 2n
  let b = a + 1.6n
  meas tran qw integ i(vset) from=$&a to=$&b
  let mw = 100 * (qw - qi) / (icp * 400p)
  echo "pump wake cycle $&k mismatch $&mw"
  if abs(mw) > 5
    let pwake = k + 1
  end
  let k = k + 1
end

echo "mismatch_lo_pct = $&mlo"
echo "mismatch_mid_pct = $&mmid"
echo "mismatch_hi_pct = $&mhi"
echo "mismatch_pct = $&worst"
echo "icp_ua = $&icpu"
echo "pump_ratio = $&pump_ratio"
echo "preset_err_mv = $&perr"
echo "preset_ok = $&pok"
echo "pump_wake_cycles = $&pwake"
.endc
.end
