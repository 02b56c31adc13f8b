* closed loop at one corner, body included by benches/loop.py

.param tref={1/fref}
.param tdref={tref/2}
.param topen={tdref+nsettle*tref-0.3*tref}
.param tstop={tdref+(nsettle+ncycles+1)*tref}

.subckt drv in out vdd vss
Nn1 x in vss vss nmos_lvt l=20n nfin=2
Np1 x in vdd vdd pmos_lvt l=20n nfin=2
Nn2 out x vss vss nmos_lvt l=20n nfin=4
Np2 out x vdd vdd pmos_lvt l=20n nfin=4
.ends drv

* supplies
Vsupply vdd 0 pwl(0 0 500p {vdd})
Vbench vddb 0 pwl(0 0 500p {vdd})

* reference through the pin resistance
Vrefsrc refsrc 0 pulse(0 {vdd} {tdref} 40p 40p {duty*tref-40p} {tref})
Rref refsrc ref 200

* control drivers
Vbias_en s_bias_en 0 pwl(0 0 100p {vdd})
Vpre_lo s_pre_lo 0 pwl(0 0 100p {vdd*prelo} {topen} {vdd*prelo} {topen+30p} 0)
Vpre_hi s_pre_hi 0 pwl(0 0 100p {vdd*prehi} {topen} {vdd*prehi} {topen+30p} 0)
Vpre_mid s_pre_mid 0 0
Vclr s_clr 0 pwl(0 0 100p {vdd} {topen+tref} {vdd} {topen+tref+30p} 0)
Ven_line s_en_line 0 pwl(0 0 {topen} 0 {topen+30p} {vdd})
Ven_pfd s_en_pfd 0 pwl(0 0 {topen+tref} 0 {topen+tref+30p} {vdd})
Vpump_en s_pump_en 0 pwl(0 0 {topen} 0 {topen+30p} {vdd})
Vb0 s_b0 0 {vdd*bit0}
Vb1 s_b1 0 {vdd*bit1}
Vb2 s_b2 0 {vdd*bit2}
Vb3 s_b3 0 {vdd*bit3}
Vb4 s_b4 0 {vdd*bit4}

Xd1 s_bias_en bias_en vddb 0 drv
Xd2 s_pre_lo pre_lo vddb 0 drv
Xd3 s_pre_mid pre_mid vddb 0 drv
Xd4 s_pre_hi pre_hi vddb 0 drv
Xd5 s_clr clr vddb 0 drv
Xd6 s_en_line en_line vddb 0 drv
Xd7 s_en_pfd en_pfd vddb 0 drv
Xd8 s_pump_en pump_en vddb 0 drv
Xd9 s_b0 b0 vddb 0 drv
Xd10 s_b1 b1 vddb 0 drv
Xd11 s_b2 b2 vddb 0 drv
Xd12 s_b3 b3 vddb 0 drv
Xd13 s_b4 b4 vddb 0 drv

* the multiplier
Xdut ref en_line en_pfd clr pump_en pre_lo pre_mid pre_hi bias_en b0 b1 b2 b3 b4 clk_out ref_clk sign win vctl vdd 0 mdll

* fabric clock and logic loads
Cload clk_out 0 100f
Xl1 ref_clk ref_clk_l vddb 0 drv
Xl2 sign sign_l vddb 0 drv
Xl3 win win_l vddb 0 drv
