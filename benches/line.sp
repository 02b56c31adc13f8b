delay line band coverage

* one stage with true neighbours stands for the nine-stage line. stage xb is
* driven by a stage and loads a stage and a tap exactly as in the line, so the
* line delay is taken as nine times its delay. the full spice/line.sp driven
* from spice/inbuf.sp agreed within 0.1 % at tt for codes 0 and 31 on a
* fixed bias.

.param high=0
.param per=2n slot=6n lead=0.25n width=1.5n start=30n
.param bit0={slot} bit1={2*slot} bit2={4*slot} bit3={8*slot} bit4={16*slot}

* the bias starts from a supply ramp, because from an operating point at
* full supply its switched capacitor carries no current and it stays off for
* about 18 ns before it wakes up
Vdd vdd 0 pwl(0 0 1n {vdd})

* enable and presets through inverter drivers
Ven en_n 0 0
Nen en en_n 0 0 nmos_lvt l=20n nfin=1
Nep en en_n vdd vdd pmos_lvt l=20n nfin=1
Vlo lo_n 0 {high*vdd}
Nlon pre_lo lo_n 0 0 nmos_lvt l=20n nfin=1
Nlop pre_lo lo_n vdd vdd pmos_lvt l=20n nfin=1
Vmid mid_n 0 {vdd}
Nmidn pre_mid mid_n 0 0 nmos_lvt l=20n nfin=1
Nmidp pre_mid mid_n vdd vdd pmos_lvt l=20n nfin=1
Vhi hi_n 0 {(1-high)*vdd}
Nhin pre_hi hi_n 0 0 nmos_lvt l=20n nfin=1
Nhip pre_hi hi_n vdd vdd pmos_lvt l=20n nfin=1

* reference clock through the pin resistance and the always-on buffer
Vref ref 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
Rref ref refp 200
Xrefbuf refp vdd ref_clk vdd 0 refgate

* bias with the preset holding vctl at the ladder tap
* the pump is idle, so it only loads ibias and vctl as in the loop
Xbias vctl ref_clk en vbn vbp ibias vlo vmid vhi vdd 0 bias
Xcp 0 vdd 0 vdd ibias en pre_lo pre_mid pre_hi vlo vmid vhi vctl vdd 0 cp
Cwvctl vctl 0 {cwire*cscale}
Cwvbn vbn 0 {cwire*cscale}
Cwvbp vbp 0 {cwire*cscale}
Cwibias ibias 0 {cwire*cscale}

* starve gates of the twelve loop stages that are not in this bench (line,
* input buffers and replica dummy), as idle kit devices of the same width
Nstp vdd vbp vdd vdd pmos_lvt l=40n nfin=192
Nstn 0 vbn 0 0 nmos_lvt l=40n nfin=192

* band code steps once per slot through inverter drivers
Vn0 n0 0 pulse({vdd} 0 {start-lead+bit0} 40p 40p {bit0-40p} {2*bit0})
Vn1 n1 0 pulse({vdd} 0 {start-lead+bit1} 40p 40p {bit1-40p} {2*bit1})
Vn2 n2 0 pulse({vdd} 0 {start-lead+bit2} 40p 40p {bit2-40p} {2*bit2})
Vn3 n3 0 pulse({vdd} 0 {start-lead+bit3} 40p 40p {bit3-40p} {2*bit3})
Vn4 n4 0 pulse({vdd} 0 {start-lead+bit4} 40p 40p {bit4-40p} {2*bit4})
Nbn0 b0 n0 0 0 nmos_lvt l=20n nfin=2
Nbp0 b0 n0 vdd vdd pmos_lvt l=20n nfin=2
Nbn1 b1 n1 0 0 nmos_lvt l=20n nfin=2
Nbp1 b1 n1 vdd vdd pmos_lvt l=20n nfin=2
Nbn2 b2 n2 0 0 nmos_lvt l=20n nfin=2
Nbp2 b2 n2 vdd vdd pmos_lvt l=20n nfin=2
Nbn3 b3 n3 0 0 nmos_lvt l=20n nfin=2
Nbp3 b3 n3 vdd vdd pmos_lvt l=20n nfin=2
Nbn4 b4 n4 0 0 nmos_lvt l=20n nfin=2
Nbp4 b4 n4 vdd vdd pmos_lvt l=20n nfin=2

* one line edge per slot, on a reference rising edge
* the gate is always on, as the reference buffer is, because with its enable
* on the inverter-driven en the fast corner stopped with "timestep too small"
* at the first line edge
Vck ck 0 pulse(0 {vdd} {start} 40p 40p {width} {slot})
Rck ck ckr 200
Xgate ckr vdd p0 vdd 0 refgate

* stages
Xa p0 ma p1 vbn vbp b0 b1 b2 b3 b4 vdd 0 dstage
Xb p1 mb p2 vbn vbp b0 b1 b2 b3 b4 vdd 0 dstage
Xc p2 mc p3 vbn vbp b0 b1 b2 b3 b4 vdd 0 dstage
Xta1 p1 ta1 vdd 0 tapbuf
Xta2 p2 ta2 vdd 0 tapbuf
Xtma ma tma vdd 0 tapbuf
Xtmb mb tmb vdd 0 tapbuf
Xtmc mc tmc vdd 0 tapbuf
Cwp0 p0 0 {cwire*cscale}
Cwp1 p1 0 {cwire*cscale}
Cwp2 p2 0 {cwire*cscale}
Cwp3 p3 0 {cwire*cscale}
Cwma ma 0 {cwire*cscale}
Cwmb mb 0 {cwire*cscale}
Cwmc mc 0 {cwire*cscale}

* the bank nodes behind open switches float, so the operating point gets
* a weak shunt to converge. gear replaces trap because trap stalls on the
* bias nodes at the fast corner.
.option method=gear rshunt=1e9 noinit

.control
set noaskquit
let tmax = 4p
let slots = 32
let start = 30n
let slot = 6n
let lead = 0.25n
let guard = 0.2n
let tstop = start - lead + (slots + 1)*slot
let dlo = vector(slots + 1)*0
let dhi = vector(slots + 1)*0
let bad = 0

* one run per control extreme, every code in turn once the bias has settled
* the code sequence wraps to code 0 in the last slot to show that the bias
* did not move during the run
let run = 0
while run < 2
  alterparam high = $&run
  reset
  tran 1p $&tstop 0 $&tmax
  let half = vecmax(v(vdd))/2
  let code = 0
  while code <= slots
    let from = start - lead + code*slot
    let until = from + slot - guard
    let dly = -1
    let done = -1
    meas tran dly trig v(p1) val=$&half td=$&from rise=1 targ v(p2) val=$&half td=$&from rise=1
    meas tran done when v(p3)=$&half td=$&from fall=1
    if dly <= 0 or done <= 0 or done > until
      echo "Error: no clean edge in slot $&code of run $&run"
      let bad = bad + 1
    end
    if run = 0
      let dlo[code] = 9*dly
    else
      let dhi[code] = 9*dly
    end
    let code = code + 1
  end
  let run = run + 1
end

* settling
let drift_pct = 100*abs(dlo[slots]/dlo[0] - 1)
if 100*abs(dhi[slots]/dhi[0] - 1) > drift_pct
  let drift_pct = 100*abs(dhi[slots]/dhi[0] - 1)
end
if drift_pct > 1
  echo "Error: code 0 delay moved by $&drift_pct % during the run"
  let bad = bad + 1
end

* figures
let longest = 0
let shortest = 1
let band_span_max = 0
let overlap_min_pct = 1000
let code = 0
while code < slots
  if dlo[code] > longest
    let longest = dlo[code]
  end
  if dhi[code] < shortest
    let shortest = dhi[code]
  end
  if dlo[code]/dhi[code] > band_span_max
    let band_span_max = dlo[code]/dhi[code]
  end
  if code < slots - 1
    let range = dlo[code] - dhi[code]
    if dlo[code+1] - dhi[code+1] < range
      let range = dlo[code+1] - dhi[code+1]
    end
    let lap = 100*(dlo[code] - dhi[code+1])/range
    if lap < overlap_min_pct
      let overlap_min_pct = lap
    end
  end
  let code = code + 1
end
let fout_min_ghz = 9/longest/1e9
let fout_max_ghz = 9/shortest/1e9
let d0_vhi_ns = dhi[0]*1e9
let d0_vlo_ns = dlo[0]*1e9
let d31_vlo_ns = dlo[31]*1e9
let d5_vlo_ns = dlo[5]*1e9
let d5_vhi_ns = dhi[5]*1e9
let d6_vlo_ns = dlo[6]*1e9
let d6_vhi_ns = dhi[6]*1e9
print dlo dhi
echo "drift_pct = $&drift_pct"
if bad = 0
  echo "fout_min_ghz = $&fout_min_ghz"
  echo "fout_max_ghz = $&fout_max_ghz"
  echo "overlap_min_pct = $&overlap_min_pct"
  echo "band_span_max = $&band_span_max"
  echo "d0_vhi_ns = $&d0_vhi_ns"
  echo "d0_vlo_ns = $&d0_vlo_ns"
  echo "d31_vlo_ns = $&d31_vlo_ns"
  echo "d5_vlo_ns = $&d5_vlo_ns"
  echo "d5_vhi_ns = $&d5_vhi_ns"
  echo "d6_vlo_ns = $&d6_vlo_ns"
  echo "d6_vhi_ns = $&d6_vhi_ns"
end
.endc
.end
