* the pump current is gpump*v(ibias), with gpump = alpha*C_s*f_ref
.subckt cp up upb dn dnb ibias en pre_lo pre_mid pre_hi vlo vmid vhi vctl vdd vss gpump=50u cloop=187.5f ron=2k
.func lv(x) {0.5*(1+tanh((x-{vdd/2})/0.02))}

* matched pump
Bpump vss vctl I = {gpump/2}*v(ibias)*lv(v(en))
+ * (lv(v(up)) - lv(v(upb)) - lv(v(dn)) + lv(v(dnb)))

* presets
Bpreset vss vctl I = (lv(v(pre_lo))*v(vlo,vctl) + lv(v(pre_mid))*v(vmid,vctl)
+ + lv(v(pre_hi))*v(vhi,vctl))/{ron}

Cloop vctl vss {cloop}
.ends cp
