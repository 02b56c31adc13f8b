* settling run of the loop bench on the fitted stages and bias (benches/behav/mdll_fit.sp),
* body included by the deck of tools/mdllbench/settle.py, which supplies vdd, vddb, refsrc,
* s_bias_on and the logic bridges' sources s_*

.subckt drv in out vdd vss
Nn1 x in vss vss nmos_lvt l=20n nfin=2
Np1 x in vdd vdd pmos_lvt l=20n nfin=2
Nn2 out x vss vss nmos_lvt l=20n nfin=4
Np2 out x vdd vdd pmos_lvt l=20n nfin=4
Cwx x vss {cwire*cscale}
.ends drv

* band bits drive the switch gates of fifteen stages
.subckt bitdrv in out vdd vss
Nn1 x in vss vss nmos_lvt l=20n nfin=16
Np1 x in vdd vdd pmos_lvt l=20n nfin=16
Nn2 out x vss vss nmos_lvt l=20n nfin=128
Np2 out x vdd vdd pmos_lvt l=20n nfin=128
Cwx x vss {cwire*cscale}
.ends bitdrv

* reference through the pin resistance
Rref refsrc ref 200

* control drivers
Xd1 s_bias_en bias_en_logic vddb 0 drv
Xd2 s_pre_lo pre_lo vddb 0 drv
Xd3 s_pre_mid pre_mid vddb 0 drv
Xd4 s_pre_hi pre_hi vddb 0 drv
Xd5 s_clr clr vddb 0 drv
Xd6 s_en_line en_line vddb 0 drv
Xd7 s_en_pfd en_pfd vddb 0 drv
Xd8 s_pump_en pump_en vddb 0 drv
Xd9 s_b0 b0 vddb 0 bitdrv
Xd10 s_b1 b1 vddb 0 bitdrv
Xd11 s_b2 b2 vddb 0 bitdrv
Xd12 s_b3 b3 vddb 0 bitdrv
Xd13 s_b4 b4 vddb 0 bitdrv

* the bias is held awake from the start, as the model's settling run starts it settled, so
* the logic's bias_en drives only its wire
Xd14 s_bias_on bias_en vddb 0 drv
Cwbias_en_logic bias_en_logic 0 {cwire*cscale}

* the multiplier, without its combiner and output buffer
Xdut ref en_line en_pfd clr pump_en pre_lo pre_mid pre_hi bias_en b0 b1 b2 b3 b4 ref_clk sign win vctl vdd 0 mdll_fit

* logic input loads
Xl1 ref_clk ref_clk_l vddb 0 drv
Xl2 sign sign_l vddb 0 drv
Xl3 win win_l vddb 0 drv

* wire on the bench nets that the macro does not load with its own
Cwbias_en bias_en 0 {cwire*cscale}
Cwpre_lo pre_lo 0 {cwire*cscale}
Cwpre_mid pre_mid 0 {cwire*cscale}
Cwpre_hi pre_hi 0 {cwire*cscale}
Cwclr clr 0 {cwire*cscale}
Cwen_line en_line 0 {cwire*cscale}
Cwen_pfd en_pfd 0 {cwire*cscale}
Cwpump_en pump_en 0 {cwire*cscale}
Cwb0 b0 0 {cwire*cscale}
Cwb1 b1 0 {cwire*cscale}
Cwb2 b2 0 {cwire*cscale}
Cwb3 b3 0 {cwire*cscale}
Cwb4 b4 0 {cwire*cscale}
Cwsign sign 0 {cwire*cscale}
Cwwin win 0 {cwire*cscale}
Cwvctl vctl 0 {cwire*cscale}
Cwref_clk_l ref_clk_l 0 {cwire*cscale}
Cwsign_l sign_l 0 {cwire*cscale}
Cwwin_l win_l 0 {cwire*cscale}
