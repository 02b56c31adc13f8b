* vbn, vbp and ibias carry the control voltage in place of currents. The stage and
* pump stand-ins scale their currents with it, as I_s = C_s*f_ref*vctl does at a
* fixed reference, so clk is only loaded.
.subckt bias vctl clk en vbn vbp ibias vlo vmid vhi vdd vss
.func lv(x) {0.5*(1+tanh((x-{vdd/2})/0.02))}

Cclk clk vss 0.5f

* bias lines
Bvbn vbn vss V = lv(v(en))*v(vctl)
Bvbp vbp vss V = {vdd} - lv(v(en))*v(vctl)
Bibias ibias vss V = lv(v(en))*v(vctl)

* preset ladder, 0.30, 0.40 and 0.50 V at 0.70 V
Rtop vdd vhi 20k
Rhi vhi vmid 10k
Rmid vmid vlo 10k
Rlo vlo vss 30k
.ends bias
