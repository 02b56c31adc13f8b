first edge through an idled line against a steady edge

* the input buffer and the nine-stage line of the macro, on its bias, with the
* reference buffer of the replica and its stages as idle gate loads. the line
* input gate closes for three reference cycles and opens for six, five times
* with a new band code each time, and the first edge after each idle is
* compared with the sixth. the code changes while the gate is closed, as the
* search changes it between readings

.include spice/inbuf.sp
.include spice/line.sp

.param fref=500m high=0
.param per={1/(fref*1e9)} win={9*per} nwake=60 start={nwake*per}
.param open={start + 2.75*per} shut={start + 8.75*per}

* the bias starts from a supply ramp, because from an operating point at
* full supply its switched capacitor carries no current
Vdd vdd 0 pwl(0 0 1n {vdd})

* enable and presets through inverter drivers
Ven en_n 0 0
Nen en en_n 0 0 nmos_lvt l=20n nfin=1
Nep en en_n vdd vdd pmos_lvt l=20n nfin=1
Vlo plob 0 {high*vdd}
Nlon pre_lo plob 0 0 nmos_lvt l=20n nfin=1
Nlop pre_lo plob vdd vdd pmos_lvt l=20n nfin=1
Vhi phib 0 {(1-high)*vdd}
Nhin pre_hi phib 0 0 nmos_lvt l=20n nfin=1
Nhip pre_hi phib vdd vdd pmos_lvt l=20n nfin=1

* reference clock through the pin resistance and the always-on buffer
Vref refpin 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
Rref refpin ref 200
Xrefbuf ref vdd ref_clk vdd 0 refgate

* bias with the preset holding vctl at a ladder tap
Xbias vctl ref_clk en vbn vbp ibias vlo vmid vhi vdd 0 bias

* the idle pump's input diode, loop capacitor and preset gates
Ndi ibias ibias 0 0 nmos_lvt l=40n nfin=16
Cl vctl 0 {1.5p*cscale}
Nglo vctl pre_lo vlo 0 nmos_lvt l=20n nfin=40
Npglo vctl plob vlo vdd pmos_lvt l=20n nfin=40
Nghi vctl pre_hi vhi 0 nmos_lvt l=20n nfin=40
Npghi vctl phib vhi vdd pmos_lvt l=20n nfin=40
Cwvctl vctl 0 {cwire*cscale}
Cwvbn vbn 0 {cwire*cscale}
Cwvbp vbp 0 {cwire*cscale}
Cwibias ibias 0 {cwire*cscale}
Cwvlo vlo 0 {cwire*cscale}
Cwvmid vmid 0 {cwire*cscale}
Cwvhi vhi 0 {cwire*cscale}

* starve gates of the replica's three stages as idle kit devices of the same
* width, less one starve pair whose current shows whether the bias held
Nstp vdd vbp vdd vdd pmos_lvt l=40n nfin=640
Nstn 0 vbn 0 0 nmos_lvt l=40n nfin=640
Nrepp rp vbp vdd vdd pmos_lvt l=40n nfin=128
Nrepn rn vbn 0 0 nmos_lvt l=40n nfin=128
Vrepp rp 0 {vdd/2}
Vrepn rn 0 {vdd/2}

* line gate, closed for edges 0 to 2 of each window and open for 3 to 8,
* switched in the low phase
Vgate en_line_n 0 pulse({vdd} 0 {open} 40p 40p {6*per-40p} {win})
Ngn en_line en_line_n 0 0 nmos_lvt l=20n nfin=2
Ngp en_line en_line_n vdd vdd pmos_lvt l=20n nfin=2

* band codes 0, 31, 10, 21 and 16 in turn, each set half a period before
* the gate opens, once the edges of the last window have left the line
.param c1={start + 2.25*per + win} c2={c1 + win} c3={c2 + win} c4={c3 + win}
Vn0 n0 0 pwl(0 {vdd} {c1} {vdd} {c1+40p} 0 {c2} 0 {c2+40p} {vdd} {c3} {vdd} {c3+40p} 0 {c4} 0 {c4+40p} {vdd})
Vn1 n1 0 pwl(0 {vdd} {c1} {vdd} {c1+40p} 0 {c3} 0 {c3+40p} {vdd})
Vn2 n2 0 pwl(0 {vdd} {c1} {vdd} {c1+40p} 0 {c2} 0 {c2+40p} {vdd} {c3} {vdd} {c3+40p} 0 {c4} 0 {c4+40p} {vdd})
Vn3 n3 0 pwl(0 {vdd} {c1} {vdd} {c1+40p} 0 {c3} 0 {c3+40p} {vdd})
Vn4 n4 0 pwl(0 {vdd} {c1} {vdd} {c1+40p} 0 {c2} 0 {c2+40p} {vdd} {c3} {vdd} {c3+40p} 0)
* band bit drivers sized for the switch gates of twelve stages
Nbn0 b0 n0 0 0 nmos_lvt l=20n nfin=32
Nbp0 b0 n0 vdd vdd pmos_lvt l=20n nfin=32
Nbn1 b1 n1 0 0 nmos_lvt l=20n nfin=32
Nbp1 b1 n1 vdd vdd pmos_lvt l=20n nfin=32
Nbn2 b2 n2 0 0 nmos_lvt l=20n nfin=32
Nbp2 b2 n2 vdd vdd pmos_lvt l=20n nfin=32
Nbn3 b3 n3 0 0 nmos_lvt l=20n nfin=32
Nbp3 b3 n3 vdd vdd pmos_lvt l=20n nfin=32
Nbn4 b4 n4 0 0 nmos_lvt l=20n nfin=32
Nbp4 b4 n4 vdd vdd pmos_lvt l=20n nfin=32
Cwb0 b0 0 {cwire*cscale}
Cwb1 b1 0 {cwire*cscale}
Cwb2 b2 0 {cwire*cscale}
Cwb3 b3 0 {cwire*cscale}
Cwb4 b4 0 {cwire*cscale}
Cwen en 0 {cwire*cscale}
Cwen_line en_line 0 {cwire*cscale}

* input buffer and line
Xinbuf ref en_line p0 vbn vbp b0 b1 b2 b3 b4 vdd 0 inbuf
Xline p0 a1 a2 a3 a4 a5 a6 a7 a8 a9 m1 m2 m3 m4 m5 m6 m7 m8 m9 fb vbn vbp b0 b1 b2 b3 b4 vdd 0 line
Cwp0 p0 0 {cwire*cscale}

* combiner and detector inputs on the taps, as idle kit devices of the
* pulse gate sizes
Nla1 0 a1 0 0 nmos_lvt l=20n nfin=3
Npa1 vdd a1 vdd vdd pmos_lvt l=20n nfin=2
Nla2 0 a2 0 0 nmos_lvt l=20n nfin=3
Npa2 vdd a2 vdd vdd pmos_lvt l=20n nfin=2
Nla3 0 a3 0 0 nmos_lvt l=20n nfin=3
Npa3 vdd a3 vdd vdd pmos_lvt l=20n nfin=2
Nla4 0 a4 0 0 nmos_lvt l=20n nfin=3
Npa4 vdd a4 vdd vdd pmos_lvt l=20n nfin=2
Nla5 0 a5 0 0 nmos_lvt l=20n nfin=3
Npa5 vdd a5 vdd vdd pmos_lvt l=20n nfin=2
Nla6 0 a6 0 0 nmos_lvt l=20n nfin=3
Npa6 vdd a6 vdd vdd pmos_lvt l=20n nfin=2
Nla7 0 a7 0 0 nmos_lvt l=20n nfin=3
Npa7 vdd a7 vdd vdd pmos_lvt l=20n nfin=2
Nla8 0 a8 0 0 nmos_lvt l=20n nfin=3
Npa8 vdd a8 vdd vdd pmos_lvt l=20n nfin=2
Nla9 0 a9 0 0 nmos_lvt l=20n nfin=3
Npa9 vdd a9 vdd vdd pmos_lvt l=20n nfin=2
Nlm1 0 m1 0 0 nmos_lvt l=20n nfin=3
Npm1 vdd m1 vdd vdd pmos_lvt l=20n nfin=2
Nlm2 0 m2 0 0 nmos_lvt l=20n nfin=3
Npm2 vdd m2 vdd vdd pmos_lvt l=20n nfin=2
Nlm3 0 m3 0 0 nmos_lvt l=20n nfin=3
Npm3 vdd m3 vdd vdd pmos_lvt l=20n nfin=2
Nlm4 0 m4 0 0 nmos_lvt l=20n nfin=3
Npm4 vdd m4 vdd vdd pmos_lvt l=20n nfin=2
Nlm5 0 m5 0 0 nmos_lvt l=20n nfin=3
Npm5 vdd m5 vdd vdd pmos_lvt l=20n nfin=2
Nlm6 0 m6 0 0 nmos_lvt l=20n nfin=3
Npm6 vdd m6 vdd vdd pmos_lvt l=20n nfin=2
Nlm7 0 m7 0 0 nmos_lvt l=20n nfin=3
Npm7 vdd m7 vdd vdd pmos_lvt l=20n nfin=2
Nlm8 0 m8 0 0 nmos_lvt l=20n nfin=3
Npm8 vdd m8 vdd vdd pmos_lvt l=20n nfin=2
Nlm9 0 m9 0 0 nmos_lvt l=20n nfin=3
Npm9 vdd m9 vdd vdd pmos_lvt l=20n nfin=2
Nlfb 0 fb 0 0 nmos_lvt l=20n nfin=3
Npfb vdd fb vdd vdd pmos_lvt l=20n nfin=2
Cwa1 a1 0 {cwire*cscale}
Cwa2 a2 0 {cwire*cscale}
Cwa3 a3 0 {cwire*cscale}
Cwa4 a4 0 {cwire*cscale}
Cwa5 a5 0 {cwire*cscale}
Cwa6 a6 0 {cwire*cscale}
Cwa7 a7 0 {cwire*cscale}
Cwa8 a8 0 {cwire*cscale}
Cwa9 a9 0 {cwire*cscale}
Cwm1 m1 0 {cwire*cscale}
Cwm2 m2 0 {cwire*cscale}
Cwm3 m3 0 {cwire*cscale}
Cwm4 m4 0 {cwire*cscale}
Cwm5 m5 0 {cwire*cscale}
Cwm6 m6 0 {cwire*cscale}
Cwm7 m7 0 {cwire*cscale}
Cwm8 m8 0 {cwire*cscale}
Cwm9 m9 0 {cwire*cscale}
Cwfb fb 0 {cwire*cscale}

* the bank nodes behind open switches float, so the operating point gets
* a weak shunt to converge. gear as in the line bench
.option method=gear rshunt=1e9 noinit

.control
set noaskquit
let tmax = 4p
let windows = 5
let first_edge_ps = 0
let bad = 0
let drift_pct = 0

* 500 MHz and 300 MHz, both at vlo, where the starve current is least
let run = 0
while run < 2
  if run = 0
    let fref = 0.5
    let nwake = 60
  else
    let fref = 0.3
    let nwake = 36
  end
  alterparam fref = $&fref
  alterparam nwake = $&nwake
  reset
  let per = 1e-9/fref
  let win = 9*per
  let start = nwake*per
  let tstop = start + windows*win + 3*per
  tran 1p $&tstop 0 $&tmax
  let half = vecmax(v(vdd))/2
  let w = 0
  while w < windows
    let from = start + w*win + 2.75*per
    let first = -1
    let steady = -1
    meas tran first trig v(p0) val=$&half td=$&from rise=1 targ v(xline.p9) val=$&half td=$&from rise=1
    meas tran steady trig v(p0) val=$&half td=$&from rise=6 targ v(xline.p9) val=$&half td=$&from rise=6
    if first <= 0 or steady <= 0
      echo "Error: no clean edge in window $&w of run $&run"
      let bad = bad + 1
    end
    let first_ps = first*1e12
    let steady_ps = steady*1e12
    let gap = abs(first_ps - steady_ps)
    if gap > first_edge_ps
      let first_edge_ps = gap
    end
    echo "run $&run window $&w: first edge $&first_ps ps, sixth edge $&steady_ps ps"
    let first = -1
    let steady = -1
    let w = w + 1
  end
  let early = start - per
  let late = start + windows*win - per
  let last = start + windows*win
  meas tran i_first avg i(vrepp) from=$&early to=$&start
  meas tran i_last avg i(vrepp) from=$&late to=$&last
  let moved = 100*abs(i_last/i_first - 1)
  if moved > drift_pct
    let drift_pct = moved
  end
  let run = run + 1
end

if drift_pct > 1
  echo "Error: the replica starve current moved by $&drift_pct % during the run"
  let bad = bad + 1
end
echo "drift_pct = $&drift_pct"
if bad = 0
  echo "first_edge_ps = $&first_edge_ps"
end
.endc
.end
