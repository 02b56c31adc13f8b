delay line band coverage at 300 MHz and 500 MHz

* one stage with true neighbours stands for the nine-stage line. stage xb is
* driven by a stage and loads a stage and a tap exactly as in the line, so the
* line delay is taken as nine times its delay.
*
* the starve current is C_s f_ref vctl, so every band is run at vlo and vhi
* with the bias clocked at 500 MHz and again at 300 MHz. fout_max_ghz comes
* from the 500 MHz run and fout_min_ghz from the 300 MHz run.

.param high=0 fref=500meg nslot=3 nwake=60 width=1.5n
.param per={1/fref} slot={nslot*per} start={nwake*per} lead=0.6n
.param bit0={slot} bit1={2*slot} bit2={4*slot} bit3={8*slot} bit4={16*slot}

* the bias starts from a supply ramp, because from an operating point at
* full supply its switched capacitor carries no current and it stays off for
* about 18 ns before it wakes up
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
Vref ref 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
Rref ref refp 200
Xrefbuf refp vdd ref_clk vdd 0 refgate

* bias with the preset holding vctl at the ladder tap
Xbias vctl ref_clk en vbn vbp ibias vlo vmid vhi vdd 0 bias

* the idle pump only loads ibias with its input diode and holds vctl on its
* loop capacitor through a preset gate, so those parts of spice/cp.sp stand in
* for it at the same sizes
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

* starve gates of the twelve loop stages that are not in this bench (line,
* input buffers and replica dummy), as idle kit devices of the same width,
* less one starve pair that is a replica of the stage's own. its drain sits at
* mid-supply, and its current shows whether the bias held during the run
Nstp vdd vbp vdd vdd pmos_lvt l=40n nfin=2944
Nstn 0 vbn 0 0 nmos_lvt l=40n nfin=2944
Nrepp rp vbp vdd vdd pmos_lvt l=40n nfin=128
Nrepn rn vbn 0 0 nmos_lvt l=40n nfin=128
Vrepp rp 0 {vdd/2}
Vrepn rn 0 {vdd/2}

* band code steps once per slot through inverter drivers, sized for the
* switch gates of three 16-times stages
Vn0 n0 0 pulse({vdd} 0 {start-lead+bit0} 40p 40p {bit0-40p} {2*bit0})
Vn1 n1 0 pulse({vdd} 0 {start-lead+bit1} 40p 40p {bit1-40p} {2*bit1})
Vn2 n2 0 pulse({vdd} 0 {start-lead+bit2} 40p 40p {bit2-40p} {2*bit2})
Vn3 n3 0 pulse({vdd} 0 {start-lead+bit3} 40p 40p {bit3-40p} {2*bit3})
Vn4 n4 0 pulse({vdd} 0 {start-lead+bit4} 40p 40p {bit4-40p} {2*bit4})
Nbn0 b0 n0 0 0 nmos_lvt l=20n nfin=16
Nbp0 b0 n0 vdd vdd pmos_lvt l=20n nfin=16
Nbn1 b1 n1 0 0 nmos_lvt l=20n nfin=16
Nbp1 b1 n1 vdd vdd pmos_lvt l=20n nfin=16
Nbn2 b2 n2 0 0 nmos_lvt l=20n nfin=16
Nbp2 b2 n2 vdd vdd pmos_lvt l=20n nfin=16
Nbn3 b3 n3 0 0 nmos_lvt l=20n nfin=16
Nbp3 b3 n3 vdd vdd pmos_lvt l=20n nfin=16
Nbn4 b4 n4 0 0 nmos_lvt l=20n nfin=16
Nbp4 b4 n4 vdd vdd pmos_lvt l=20n nfin=16

* one line edge per slot, on a reference rising edge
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

* combiner inputs on the taps, as idle kit devices of the pulse gate sizes.
* an unloaded tap output stopped the fast corner with "timestep too small"
* (doc/failures/line-tap-load-stall.md)
Nlta1 0 ta1 0 0 nmos_lvt l=20n nfin=3
Npta1 vdd ta1 vdd vdd pmos_lvt l=20n nfin=2
Nlta2 0 ta2 0 0 nmos_lvt l=20n nfin=3
Npta2 vdd ta2 vdd vdd pmos_lvt l=20n nfin=2
Nltma 0 tma 0 0 nmos_lvt l=20n nfin=3
Nptma vdd tma vdd vdd pmos_lvt l=20n nfin=2
Nltmb 0 tmb 0 0 nmos_lvt l=20n nfin=3
Nptmb vdd tmb vdd vdd pmos_lvt l=20n nfin=2
Nltmc 0 tmc 0 0 nmos_lvt l=20n nfin=3
Nptmc vdd tmc vdd vdd pmos_lvt l=20n nfin=2
Cwta1 ta1 0 {cwire*cscale}
Cwta2 ta2 0 {cwire*cscale}
Cwtma tma 0 {cwire*cscale}
Cwtmb tmb 0 {cwire*cscale}
Cwtmc tmc 0 {cwire*cscale}

* the bank nodes behind open switches float, so the operating point gets
* a weak shunt to converge. gear replaces trap because trap stalls on the
* bias nodes at the fast corner.
.option method=gear rshunt=1e9 noinit

.control
set noaskquit
let tmax = 4p
let slots = 32
let lead = 0.6n
let guard = 0.2n
let dlo3 = vector(slots + 1)*0
let dhi3 = vector(slots + 1)*0
let dlo5 = vector(slots + 1)*0
let dhi5 = vector(slots + 1)*0
let bad = 0
let drift_pct = 0
let code0_move_pct = 0

* four runs: 500 MHz at vlo and vhi, then 300 MHz at vlo and vhi. a slot
* holds three reference periods at 500 MHz and two at 300 MHz, so every
* line edge meets the same phase of the bias ripple. the bias gets 120 ns (60
* periods at 500 MHz, 36 at 300 MHz) before the first slot, because after a
* supply ramp its current still rises by 7% from 27 to 100 ns at ss. the replica starve
* currents over the period before the first and before the last slot show
* whether the bias moved during the run. the code sequence wraps to code 0 in
* the last slot, but that slot does not judge the bias, because a bank
* capacitor floats behind its off switch at the level it was left at and
* code 0 after code 31 differs from code 0 after power-up by up to 1% at tt
* and 2% at ss (doc/failures/line-bias-creep.md)
let run = 0
while run < 4
  if run < 2
    let fref = 500e6
    let nslot = 3
    let nwake = 60
    let width = 1.5n
  else
    let fref = 300e6
    let nslot = 2
    let nwake = 36
    let width = 2.2n
  end
  let high = 0
  if run = 1 or run = 3
    let high = 1
  end
  alterparam fref = $&fref
  alterparam nslot = $&nslot
  alterparam nwake = $&nwake
  alterparam width = $&width
  alterparam high = $&high
  reset
  let per = 1/fref
  let slot = nslot*per
  let start = nwake*per
  let tstop = start - lead + (slots + 1)*slot
  tran 1p $&tstop 0 $&tmax
  let half = vecmax(v(vdd))/2
  let dly = vector(slots + 1)*0
  let code = 0
  while code <= slots
    let from = start - lead + code*slot
    let until = from + slot - guard
    let d = -1
    let done = -1
    meas tran d trig v(p1) val=$&half td=$&from rise=1 targ v(p2) val=$&half td=$&from rise=1
    meas tran done when v(p3)=$&half td=$&from fall=1
    if d <= 0 or done <= 0 or done > until
      echo "Error: no clean edge in slot $&code of run $&run"
      let bad = bad + 1
    end
    let dly[code] = 9*d
    let d = -1
    let done = -1
    let code = code + 1
  end
  let moved = 100*abs(dly[slots]/dly[0] - 1)
  if moved > code0_move_pct
    let code0_move_pct = moved
  end
  let first = start - lead - per
  let first_end = start - lead
  let last = start - lead + slots*slot - per
  let last_end = start - lead + slots*slot
  meas tran ip_first avg i(vrepp) from=$&first to=$&first_end
  meas tran ip_last avg i(vrepp) from=$&last to=$&last_end
  meas tran in_first avg i(vrepn) from=$&first to=$&first_end
  meas tran in_last avg i(vrepn) from=$&last to=$&last_end
  let moved = 100*abs(ip_last/ip_first - 1)
  if moved > drift_pct
    let drift_pct = moved
  end
  let moved = 100*abs(in_last/in_first - 1)
  if moved > drift_pct
    let drift_pct = moved
  end
  if run = 0
    let dlo5 = dly
  end
  if run = 1
    let dhi5 = dly
  end
  if run = 2
    let dlo3 = dly
  end
  if run = 3
    let dhi3 = dly
  end
  let run = run + 1
end

* settling
if drift_pct > 1
  echo "Error: the replica starve current moved by $&drift_pct % during the run"
  let bad = bad + 1
end

* band figures, worst of both rates
let longest = 0
let shortest = 1
let band_span_max = 0
let span_min = 1000
let overlap_min_pct = 1000
let step_max_pct = -1000
let mono_violations = 0
let rate = 0
while rate < 2
  if rate = 0
    let dlo = dlo5
    let dhi = dhi5
  else
    let dlo = dlo3
    let dhi = dhi3
  end
  let code = 0
  while code < slots
    if rate = 1 and dlo[code] > longest
      let longest = dlo[code]
    end
    if rate = 0 and dhi[code] < shortest
      let shortest = dhi[code]
    end
    let span = dlo[code]/dhi[code]
    if span > band_span_max
      let band_span_max = span
    end
    if span < span_min
      let span_min = span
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
      let step_lo = 100*(dlo[code+1]/dlo[code] - 1)
      let step_hi = 100*(dhi[code+1]/dhi[code] - 1)
      if step_lo > step_max_pct
        let step_max_pct = step_lo
      end
      if step_hi > step_max_pct
        let step_max_pct = step_hi
      end
      if step_lo <= 0
        let mono_violations = mono_violations + 1
      end
      if step_hi <= 0
        let mono_violations = mono_violations + 1
      end
    end
    let code = code + 1
  end

  * bands for the search: c_lo is the lowest code late at vlo and c_hi the
  * highest code early at vhi. the centred band leaves the largest margin to
  * T on its nearer side
  let period = 1/500e6
  if rate = 1
    let period = 1/300e6
  end
  let c_lo = -1
  let c_hi = -1
  let centre = -1
  let margin = -1000
  let code = 0
  while code < slots
    if c_lo < 0 and dlo[code] > period
      let c_lo = code
    end
    if dhi[code] < period
      let c_hi = code
    end
    let side = dlo[code]/period - 1
    if 1 - dhi[code]/period < side
      let side = 1 - dhi[code]/period
    end
    if side > margin
      let margin = side
      let centre = code
    end
    let code = code + 1
  end
  let margin_pct = 100*margin
  let c_vlo_ns = dlo[centre]*1e9
  let c_vhi_ns = dhi[centre]*1e9
  if rate = 0
    let c_lo_500 = c_lo
    let c_hi_500 = c_hi
    let centre_500 = centre
    let centre_margin_500_pct = margin_pct
    let centre_vlo_500_ns = c_vlo_ns
    let centre_vhi_500_ns = c_vhi_ns
  else
    let c_lo_300 = c_lo
    let c_hi_300 = c_hi
    let centre_300 = centre
    let centre_margin_300_pct = margin_pct
    let centre_vlo_300_ns = c_vlo_ns
    let centre_vhi_300_ns = c_vhi_ns
  end
  let rate = rate + 1
end
let fout_min_ghz = 9/longest/1e9
let fout_max_ghz = 9/shortest/1e9
let d0_vhi_500_ns = dhi5[0]*1e9
let d0_vlo_300_ns = dlo3[0]*1e9
let d31_vlo_300_ns = dlo3[31]*1e9

* band tables in ns
let code = 0
while code < slots
  let lo500 = dlo5[code]*1e9
  let hi500 = dhi5[code]*1e9
  let lo300 = dlo3[code]*1e9
  let hi300 = dhi3[code]*1e9
  echo "band $&code at 500 MHz: $&lo500 vlo, $&hi500 vhi; at 300 MHz: $&lo300 vlo, $&hi300 vhi (ns)"
  let code = code + 1
end
echo "drift_pct = $&drift_pct"
echo "code0_move_pct = $&code0_move_pct"
if bad = 0
  echo "fout_min_ghz = $&fout_min_ghz"
  echo "fout_max_ghz = $&fout_max_ghz"
  echo "overlap_min_pct = $&overlap_min_pct"
  echo "band_span_max = $&band_span_max"
  echo "span_min = $&span_min"
  echo "step_max_pct = $&step_max_pct"
  echo "mono_violations = $&mono_violations"
  echo "d0_vhi_500_ns = $&d0_vhi_500_ns"
  echo "d0_vlo_300_ns = $&d0_vlo_300_ns"
  echo "d31_vlo_300_ns = $&d31_vlo_300_ns"
  echo "c_lo_500 = $&c_lo_500"
  echo "c_hi_500 = $&c_hi_500"
  echo "centre_500 = $&centre_500"
  echo "centre_vlo_500_ns = $&centre_vlo_500_ns"
  echo "centre_vhi_500_ns = $&centre_vhi_500_ns"
  echo "centre_margin_500_pct = $&centre_margin_500_pct"
  echo "c_lo_300 = $&c_lo_300"
  echo "c_hi_300 = $&c_hi_300"
  echo "centre_300 = $&centre_300"
  echo "centre_vlo_300_ns = $&centre_vlo_300_ns"
  echo "centre_vhi_300_ns = $&centre_vhi_300_ns"
  echo "centre_margin_300_pct = $&centre_margin_300_pct"
end
.endc
.end
