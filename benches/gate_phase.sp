reference gate opening against the reference phase

* the bias starts from a supply ramp, because from an operating point at full
* supply its switched capacitor carries no current and it stays off for some 18 ns
Vdd vdd 0 pwl(0 0 1n {vdd})

* reference pin, 500 MHz at 40% duty, rising edges near 0.52 ns + 2k ns
Vck ck 0 pulse(0 {vdd} 0.5n 40p 40p 0.76n 2n)
Rck ck ref 200
Cwref ref 0 {cwire*cscale}

* always-on reference buffer clocks the bias
Xrefbuf ref vdd ref_clk vdd 0 refgate
Cwref_clk ref_clk 0 {cwire*cscale}

* bias enable through an inverter driver
Ven bias_en_n 0 0
Nben bias_en bias_en_n 0 0 nmos_lvt l=20n nfin=1
Nbep bias_en bias_en_n vdd vdd pmos_lvt l=20n nfin=1

* bias at vctl = vmid, taken from its own ladder
Xbias vctl ref_clk bias_en vbn vbp ibias vlo vmid vhi vdd 0 bias
Rctl vmid vctl 10k
Cwvctl vctl 0 {cwire*cscale}
Cwvbn vbn 0 {cwire*cscale}
Cwvbp vbp 0 {cwire*cscale}
Cwibias ibias 0 {cwire*cscale}

* diode standing for the pump input on ibias
Npump ibias ibias 0 0 nmos_lvt l=40n nfin=16

* starve gates of the thirteen loop stages that are not in this bench, as
* idle kit devices of the same width, so the bias sees its loop load
Nstp vdd vbp vdd vdd pmos_lvt l=40n nfin=3328
Nstn 0 vbn 0 0 nmos_lvt l=40n nfin=3328

* band 6 through inverter drivers
Vn0 n0 0 {vdd}
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 {vdd}
Vn4 n4 0 {vdd}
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

* gate enables through inverter drivers
* the cases run in turn once the bias has settled: (a) en_line 0.3 ns after
* the 30.52 ns edge, (b) 1.2 ns after the 36.52 ns edge, (c) en_pfd 0.3 ns
* after the 42.52 ns edge and en_line 40 ps later. every enable closes in a
* low phase, while its gate output is already low, so no case leaves an edge
* for the next one.
.param ta=30.79n tb=37.69n tc=42.79n skew=40p shut_a=33.9n shut_b=39.9n
Vel enl_n 0 pwl(0 {vdd} {ta} {vdd} {ta+40p} 0 {shut_a} 0 {shut_a+40p} {vdd}
+ {tb} {vdd} {tb+40p} 0 {shut_b} 0 {shut_b+40p} {vdd}
+ {tc+skew} {vdd} {tc+skew+40p} 0)
Nel en_line enl_n 0 0 nmos_lvt l=20n nfin=1
Nelp en_line enl_n vdd vdd pmos_lvt l=20n nfin=1
Vep enp_n 0 pwl(0 {vdd} 1n {vdd} 1.04n 0 {shut_b} 0 {shut_b+40p} {vdd}
+ {tc} {vdd} {tc+40p} 0)
Nep en_pfd enp_n 0 0 nmos_lvt l=20n nfin=1
Nepp en_pfd enp_n vdd vdd pmos_lvt l=20n nfin=1

* line and replica gates, each loading the pin and driving its first stage
Xgline ref en_line gline vdd 0 refgate
Xgrep ref en_pfd grep vdd 0 refgate
Xsline gline mline qline vbn vbp b0 b1 b2 b3 b4 vdd 0 dstage
Xsrep grep mrep qrep vbn vbp b0 b1 b2 b3 b4 vdd 0 dstage
Xtmline mline tmline vdd 0 tapbuf
Xtqline qline tqline vdd 0 tapbuf
Xtmrep mrep tmrep vdd 0 tapbuf
Xtqrep qrep tqrep vdd 0 tapbuf
Cwgline gline 0 {cwire*cscale}
Cwmline mline 0 {cwire*cscale}
Cwqline qline 0 {cwire*cscale}
Cwgrep grep 0 {cwire*cscale}
Cwmrep mrep 0 {cwire*cscale}
Cwqrep qrep 0 {cwire*cscale}

* gear replaces trap because trap stalls on the bias nodes at the fast corner.
* the bank nodes behind open switches float, so the operating point gets a weak shunt
.option method=gear rshunt=1e9 noinit

.control
set noaskquit
save v(vdd) v(ref) v(en_line) v(en_pfd) v(gline) v(grep) v(vbn) v(vbp)
tran 1p 45.5n 0 2p
let half = 0.5*v(vdd)[length(v(vdd))-1]

* bias settling
meas tran vbn_early avg v(vbn) from=28n to=30n
meas tran vbn_late avg v(vbn) from=40n to=42n
meas tran vbp_early avg v(vbp) from=28n to=30n
meas tran vbp_late avg v(vbp) from=40n to=42n
let vbn_mv = 1000*vbn_late
let vbp_mv = 1000*vbp_late
let vbn_drift_mv = 1000*(vbn_late - vbn_early)
let vbp_drift_mv = 1000*(vbp_late - vbp_early)

* case (a)
meas tran ref_a when v(ref)=$&half rise=1 td=30n
meas tran enline_a when v(en_line)=$&half rise=1 td=30n
meas tran line_a when v(gline)=$&half rise=1 td=30n
meas tran linefall_a when v(gline)=$&half fall=1 td=30n
meas tran line2_a when v(gline)=$&half rise=2 td=30n
meas tran rep_a when v(grep)=$&half rise=1 td=30n
meas tran rep2_a when v(grep)=$&half rise=2 td=30n
let ref_a_ns = 1e9*ref_a
let en_line_a_ns = 1e9*enline_a
let line_a_ns = 1e9*line_a
let rep_a_ns = 1e9*rep_a
let gap_a_ps = 1e12*(line_a - rep_a)
let runt_a_ps = 1e12*(linefall_a - line_a)
let second_a_ps = 1e12*(line2_a - rep2_a)

* case (b)
meas tran ref_b when v(ref)=$&half rise=1 td=36n
meas tran ref2_b when v(ref)=$&half rise=2 td=36n
meas tran enline_b when v(en_line)=$&half rise=1 td=36n
meas tran line_b when v(gline)=$&half rise=1 td=36n
meas tran rep_b when v(grep)=$&half rise=2 td=36n
let ref_b_ns = 1e9*ref_b
let en_line_b_ns = 1e9*enline_b
let line_b_ns = 1e9*line_b
let rep_b_ns = 1e9*rep_b
let gap_b_ps = 1e12*(line_b - rep_b)
let gate_delay_ps = 1e12*(rep_b - ref2_b)
let gate_match_ps = abs(gap_b_ps)

* case (c)
meas tran ref_c when v(ref)=$&half rise=1 td=42n
meas tran enpfd_c when v(en_pfd)=$&half rise=1 td=42n
meas tran enline_c when v(en_line)=$&half rise=1 td=42n
meas tran line_c when v(gline)=$&half rise=1 td=42n
meas tran rep_c when v(grep)=$&half rise=1 td=42n
let ref_c_ns = 1e9*ref_c
let en_pfd_c_ns = 1e9*enpfd_c
let en_line_c_ns = 1e9*enline_c
let line_c_ns = 1e9*line_c
let rep_c_ns = 1e9*rep_c
let en_skew_c_ps = 1e12*(enline_c - enpfd_c)
let gap_c_ps = 1e12*(line_c - rep_c)

echo "vbn_mv = $&vbn_mv"
echo "vbp_mv = $&vbp_mv"
echo "vbn_drift_mv = $&vbn_drift_mv"
echo "vbp_drift_mv = $&vbp_drift_mv"
echo "ref_a_ns = $&ref_a_ns"
echo "en_line_a_ns = $&en_line_a_ns"
echo "rep_a_ns = $&rep_a_ns"
echo "line_a_ns = $&line_a_ns"
echo "runt_a_ps = $&runt_a_ps"
echo "second_a_ps = $&second_a_ps"
echo "ref_b_ns = $&ref_b_ns"
echo "en_line_b_ns = $&en_line_b_ns"
echo "rep_b_ns = $&rep_b_ns"
echo "line_b_ns = $&line_b_ns"
echo "gate_delay_ps = $&gate_delay_ps"
echo "ref_c_ns = $&ref_c_ns"
echo "en_pfd_c_ns = $&en_pfd_c_ns"
echo "en_line_c_ns = $&en_line_c_ns"
echo "rep_c_ns = $&rep_c_ns"
echo "line_c_ns = $&line_c_ns"
echo "en_skew_c_ps = $&en_skew_c_ps"
echo "gap_a_ps = $&gap_a_ps"
echo "gap_b_ps = $&gap_b_ps"
echo "gate_match_ps = $&gate_match_ps"
echo "gap_c_ps = $&gap_c_ps"
.endc
.end
