stage delay sensitivity to the threshold of each device

* one stage with true neighbours, as in the line bench, on the bias at vmid.
* each inverter device of stage xb and each device of its output tap gets a
* threshold offset of one sigma (15 mV over the root of its fin count) in turn, and the change of the
* rising stage delay p1 to p2 and of the tap path p2 to ta2 is printed. the
* stage and tap sigmas are the root sums of squares

.param per=2n
* band 10
.param c0=0 c1=1 c2=0 c3=1 c4=0

* the bias starts from a supply ramp, because from an operating point at
* full supply its switched capacitor carries no current
Vdd vdd 0 pwl(0 0 1n {vdd})

* bias at vctl = vmid, taken from its own ladder
Ven en_n 0 0
Nen en en_n 0 0 nmos_lvt l=20n nfin=1
Nep en en_n vdd vdd pmos_lvt l=20n nfin=1
Vref refpin 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
Rref refpin ref 200
Xrefbuf ref vdd ref_clk vdd 0 refgate
Xbias vctl ref_clk en vbn vbp ibias vlo vmid vhi vdd 0 bias
Rctl vmid vctl 10k
Ndi ibias ibias 0 0 nmos_lvt l=40n nfin=16
Cwvctl vctl 0 {cwire*cscale}
Cwvbn vbn 0 {cwire*cscale}
Cwvbp vbp 0 {cwire*cscale}
Cwibias ibias 0 {cwire*cscale}

* starve gates of the twelve loop stages that are not in this bench
Nstp vdd vbp vdd vdd pmos_lvt l=40n nfin=3072
Nstn 0 vbn 0 0 nmos_lvt l=40n nfin=3072

* band code through inverter drivers
Vn0 n0 0 {(1-c0)*vdd}
Vn1 n1 0 {(1-c1)*vdd}
Vn2 n2 0 {(1-c2)*vdd}
Vn3 n3 0 {(1-c3)*vdd}
Vn4 n4 0 {(1-c4)*vdd}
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

* one line edge a reference period from 16 ns on. the bias is still settling
* there, but alike in every run, so it drops out of the differences
Vck ck 0 pulse(0 {vdd} 16n 40p 40p {per/2-40p} {per})
Rck ck ckr 200
Xgate ckr vdd p0 vdd 0 refgate

* stages and taps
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

.option method=gear rshunt=1e9 noinit

.control
set noaskquit
save v(vdd) v(p1) v(p2) v(ta2)
let tstop = 28n
let from = 19.5n
let edges = 4

* nominal run, then each device at one sigma
compose fins values 0 128 48 32 128 128 48 32 128 16 16 2 2
let count = length(fins)
let stage = vector(count)*0
let tap = vector(count)*0
let index = 0
foreach dev none xb.nps1 xb.npi1 xb.nni1 xb.nns1 xb.nps2 xb.npi2 xb.nni2 xb.nns2 xta2.nn1 xta2.np1 xta2.nn2 xta2.np2
  if index > 0
    let sigma = 0.015/sqrt(fins[index])
    alter n.$dev delvtrand = $&sigma
  end
  tran 1p $&tstop 0 2p
  let half = vecmax(v(vdd))/2
  let k = 1
  while k <= edges
    let d = -1
    let t = -1
    meas tran d trig v(p1) val=$&half td=$&from rise=$&k targ v(p2) val=$&half td=$&from rise=$&k
    meas tran t trig v(p2) val=$&half td=$&from rise=$&k targ v(ta2) val=$&half td=$&from rise=$&k
    if d <= 0 or t <= 0
      echo "Error: no clean edge $&k with $dev"
    end
    let stage[index] = stage[index] + d/edges
    let tap[index] = tap[index] + t/edges
    let k = k + 1
  end
  if index > 0
    alter n.$dev delvtrand = 0
    let ds = (stage[index] - stage[0])*1e12
    let dt = (tap[index] - tap[0])*1e12
    let nfin = fins[index]
    echo "device $dev with $&nfin fins: stage $&ds ps, tap $&dt ps"
  end
  let index = index + 1
end

* root sums of squares, the tap devices apart
let split = count - 4
let stage_ps = stage[0]*1e12
let tap_ps = tap[0]*1e12
let stage_var = 0
let tap_var = 0
let index = 1
while index < count
  let ds = (stage[index] - stage[0])*1e12
  let dt = (tap[index] - tap[0])*1e12
  if index < split
    let stage_var = stage_var + ds^2
  else
    let tap_var = tap_var + dt^2
  end
  let index = index + 1
end
let stage_sigma_ps = sqrt(stage_var)
let tap_sigma_ps = sqrt(tap_var)
echo "stage_ps = $&stage_ps"
echo "tap_ps = $&tap_ps"
echo "stage_sigma_ps = $&stage_sigma_ps"
echo "tap_sigma_ps = $&tap_sigma_ps"
.endc
.end
