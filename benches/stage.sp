band order of one delay stage at a fixed control voltage

* stage xb is driven by a stage and loads a stage and a tap exactly as in the
* line, with the bias, ladder and pump input of the line bench. the preset
* holds vctl at the mid tap while the band code steps from 0 to 31, one code
* a slot, and each slot carries one line edge on a reference rising edge.

.param fref=500meg nslot=2 nwake=20 width=1n
.param per={1/fref} slot={nslot*per} start={nwake*per} lead=0.6n
.param bit0={slot} bit1={2*slot} bit2={4*slot} bit3={8*slot} bit4={16*slot}

* the bias starts from a supply ramp, as in the line bench, and gets 20 periods
* before the first slot: the bias wakes within 10 (bias bench), and the stage
* delays of every code moved by at most 0.006% from 60 periods to 20 at tt, ss
* and ff (runs of 2026-12-23)
Vdd vdd 0 pwl(0 0 1n {vdd})

* enable and mid preset through inverter drivers
Ven en_n 0 0
Nen en en_n 0 0 nmos_lvt l=20n nfin=1
Nep en en_n vdd vdd pmos_lvt l=20n nfin=1
Vmid pmidb 0 0
Nmidn pre_mid pmidb 0 0 nmos_lvt l=20n nfin=1
Nmidp pre_mid pmidb vdd vdd pmos_lvt l=20n nfin=1

* reference clock through the pin resistance and the always-on buffer
Vref ref 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
Rref ref refp 200
Xrefbuf refp vdd ref_clk vdd 0 refgate

Xbias vctl ref_clk en vbn vbp ibias vlo vmid vhi vdd 0 bias

* idle pump as in the line bench: its input diode, loop capacitor and the
* mid preset gate of spice/cp.sp at the same sizes
Ndi ibias ibias 0 0 nmos_lvt l=40n nfin=16
Cl vctl 0 {1.5p*cscale}
Ngmid vctl pre_mid vmid 0 nmos_lvt l=20n nfin=40
Npgmid vctl pmidb vmid vdd pmos_lvt l=20n nfin=40
Cwvctl vctl 0 {cwire*cscale}
Cwvbn vbn 0 {cwire*cscale}
Cwvbp vbp 0 {cwire*cscale}
Cwibias ibias 0 {cwire*cscale}
Cwvlo vlo 0 {cwire*cscale}
Cwvmid vmid 0 {cwire*cscale}
Cwvhi vhi 0 {cwire*cscale}

* starve gates of the twelve loop stages that are not in this bench, as idle
* kit devices of the same width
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

* one line edge per slot, on a reference rising edge. it is high for half a
* period, because at 1.5 ns the fall of code 31 at ss left the third stage
* only 0.1 ns before the end of its slot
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

* combiner inputs on the taps, as idle kit devices of the pulse gate sizes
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

* the bank nodes behind open switches float, so the operating point gets a
* weak shunt. gear, because trap stalls on the bias nodes at the fast corner
.option method=gear rshunt=1e9 noinit

.control
set noaskquit
let slots = 32
let per = 2n
let slot = 2*per
let start = 20*per
let lead = 0.6n
let guard = 0.2n
let tstop = start - lead + slots*slot
tran 1p $&tstop 0 4p
let half = vecmax(v(vdd))/2

* stage delay of every code
let dly = vector(slots)*0
let bad = 0
let code = 0
while code < slots
  let from = start - lead + code*slot
  let until = from + slot - guard
  let d = -1
  let done = -1
  meas tran d trig v(p1) val=$&half td=$&from rise=1 targ v(p2) val=$&half td=$&from rise=1
  meas tran done when v(p3)=$&half td=$&from fall=1
  if d <= 0 or done <= 0 or done > until
    echo "Error: no clean edge in slot $&code"
    let bad = bad + 1
  end
  let dly[code] = d
  let code = code + 1
end

* delay table, which the post script reads for the band order
let code = 0
while code < slots
  let ps = dly[code]*1e12
  echo "code $&code: $&ps ps"
  let code = code + 1
end
let stage_0_ps = dly[0]*1e12
let stage_31_ps = dly[31]*1e12
if bad = 0
  echo "stage_0_ps = $&stage_0_ps"
  echo "stage_31_ps = $&stage_31_ps"
end
.endc
.end
