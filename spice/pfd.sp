.subckt pfd ref fb clr up upb dn dnb vdd vss
* ref side state, xr = ~rst & (~ref | xr)
* two-fin reset and ref paths, one-fin hold paths
Npxr1 pxr rst vdd vdd pmos_lvt l=20n nfin=2
Npxr2 xr ref pxr vdd pmos_lvt l=20n nfin=2
Npxr3 xr xrb pxr vdd pmos_lvt l=20n nfin=1
* four fins, the reset pull-down is a leg of the reset pulse
Nnxr1 xr rst vss vss nmos_lvt l=20n nfin=4
Nnxr2 xr ref nxr vss nmos_lvt l=20n nfin=1
Nnxr3 nxr xrb vss vss nmos_lvt l=20n nfin=1
* state feedback, one fin
Npxrb xrb xr vdd vdd pmos_lvt l=20n nfin=1
Nnxrb xrb xr vss vss nmos_lvt l=20n nfin=1

* ref side output latch, yr = ~(xr & (ref | ur))
* four fins, the rise of yr after reset is a leg of the reset pulse
Npyr1 yr xr vdd vdd pmos_lvt l=20n nfin=4
Npyr2 pyr ref vdd vdd pmos_lvt l=20n nfin=1
Npyr3 yr ur pyr vdd pmos_lvt l=20n nfin=1
* three-fin stack on the ref-to-up path
Nnyr1 yr ref nyr vss nmos_lvt l=20n nfin=3
Nnyr2 yr ur nyr vss nmos_lvt l=20n nfin=1
Nnyr3 nyr xr vss vss nmos_lvt l=20n nfin=3
* three fins drive the reset nand, the output stage and the feedback
Npur ur yr vdd vdd pmos_lvt l=20n nfin=3
Nnur ur yr vss vss nmos_lvt l=20n nfin=3

* fb side, a copy of the ref side
Npxf1 pxf rst vdd vdd pmos_lvt l=20n nfin=2
Npxf2 xf fb pxf vdd pmos_lvt l=20n nfin=2
Npxf3 xf xfb pxf vdd pmos_lvt l=20n nfin=1
Nnxf1 xf rst vss vss nmos_lvt l=20n nfin=4
Nnxf2 xf fb nxf vss nmos_lvt l=20n nfin=1
Nnxf3 nxf xfb vss vss nmos_lvt l=20n nfin=1
Npxfb xfb xf vdd vdd pmos_lvt l=20n nfin=1
Nnxfb xfb xf vss vss nmos_lvt l=20n nfin=1

Npyf1 yf xf vdd vdd pmos_lvt l=20n nfin=4
Npyf2 pyf fb vdd vdd pmos_lvt l=20n nfin=1
Npyf3 yf uf pyf vdd pmos_lvt l=20n nfin=1
Nnyf1 yf fb nyf vss nmos_lvt l=20n nfin=3
Nnyf2 yf uf nyf vss nmos_lvt l=20n nfin=1
Nnyf3 nyf xf vss vss nmos_lvt l=20n nfin=3
Npuf uf yf vdd vdd pmos_lvt l=20n nfin=3
Nnuf uf yf vss vss nmos_lvt l=20n nfin=3

* reset nand
* two nand2 with swapped inputs in parallel give both sides the same stack position.
* two-fin pull-downs drive the delay node, one-fin pull-ups since the rise only ends the reset
Npa1 ab ur vdd vdd pmos_lvt l=20n nfin=1
Npa2 ab uf vdd vdd pmos_lvt l=20n nfin=1
Nna1 ab ur na1 vss nmos_lvt l=20n nfin=2
Nna2 na1 uf vss vss nmos_lvt l=20n nfin=2
Npa3 ab uf vdd vdd pmos_lvt l=20n nfin=1
Npa4 ab ur vdd vdd pmos_lvt l=20n nfin=1
Nna3 ab uf na2 vss nmos_lvt l=20n nfin=2
Nna4 na2 ur vss vss nmos_lvt l=20n nfin=2

* reset delay
* The capacitor is the gate of a 24-fin nmos, 1.4 fF on the falling edge at tt against 0.3 fF of gates,
* so the wire is under 15% of the node. Its capacitance grows as the threshold falls (1.15 fF at ss,
* 1.75 fF at ff), so the RC spreads little over the corners and takes up the spread of the gates.
* A cscale capacitor spreads as rscale times cscale, 1.83 times from ff to ss (doc/failures/pfd-wire-delay.md)
Rd ab abr {9.5k*rscale}
Ncd vss abr vss vss nmos_lvt l=20n nfin=24

* reset or clear, rst = ~(abr & clrb)
* clear is static, so its inverter is one fin
Npcb clrb clr vdd vdd pmos_lvt l=20n nfin=1
Nncb clrb clr vss vss nmos_lvt l=20n nfin=1
* five fins drive the reset gates of both sides, one fin for the static clear
Npr1 rst abr vdd vdd pmos_lvt l=20n nfin=5
Npr2 rst clrb vdd vdd pmos_lvt l=20n nfin=1
Nnr1 rst abr nrs vss nmos_lvt l=20n nfin=2
Nnr2 nrs clrb vss vss nmos_lvt l=20n nfin=2

* outputs
* up takes three inversions from yr and upb two, the one-fin first stage of upb matches the extra stage
Npar ar ur vdd vdd pmos_lvt l=20n nfin=2
Nnar ar ur vss vss nmos_lvt l=20n nfin=2
Npbr br yr vdd vdd pmos_lvt l=20n nfin=1
Nnbr br yr vss vss nmos_lvt l=20n nfin=1
* six fins drive a pump switch gate (18 fins on up, 12 on dn) and the retime input
Npup up ar vdd vdd pmos_lvt l=20n nfin=6
Nnup up ar vss vss nmos_lvt l=20n nfin=6
Npupb upb br vdd vdd pmos_lvt l=20n nfin=6
Nnupb upb br vss vss nmos_lvt l=20n nfin=6
* weak cross-coupled pair pulls the two edges together
Npkr1 upb up vdd vdd pmos_lvt l=20n nfin=1
Nnkr1 upb up vss vss nmos_lvt l=20n nfin=1
Npkr2 up upb vdd vdd pmos_lvt l=20n nfin=1
Nnkr2 up upb vss vss nmos_lvt l=20n nfin=1

Npaf af uf vdd vdd pmos_lvt l=20n nfin=2
Nnaf af uf vss vss nmos_lvt l=20n nfin=2
Npbf bf yf vdd vdd pmos_lvt l=20n nfin=1
Nnbf bf yf vss vss nmos_lvt l=20n nfin=1
Npdn dn af vdd vdd pmos_lvt l=20n nfin=6
Nndn dn af vss vss nmos_lvt l=20n nfin=6
Npdnb dnb bf vdd vdd pmos_lvt l=20n nfin=6
Nndnb dnb bf vss vss nmos_lvt l=20n nfin=6
Npkf1 dnb dn vdd vdd pmos_lvt l=20n nfin=1
Nnkf1 dnb dn vss vss nmos_lvt l=20n nfin=1
Npkf2 dn dnb vdd vdd pmos_lvt l=20n nfin=1
Nnkf2 dn dnb vss vss nmos_lvt l=20n nfin=1

Cw_xr xr vss {cwire*cscale}
Cw_xrb xrb vss {cwire*cscale}
Cw_pxr pxr vss {cwire*cscale}
Cw_nxr nxr vss {cwire*cscale}
Cw_yr yr vss {cwire*cscale}
Cw_pyr pyr vss {cwire*cscale}
Cw_nyr nyr vss {cwire*cscale}
Cw_ur ur vss {cwire*cscale}
Cw_ar ar vss {cwire*cscale}
Cw_br br vss {cwire*cscale}
Cw_xf xf vss {cwire*cscale}
Cw_xfb xfb vss {cwire*cscale}
Cw_pxf pxf vss {cwire*cscale}
Cw_nxf nxf vss {cwire*cscale}
Cw_yf yf vss {cwire*cscale}
Cw_pyf pyf vss {cwire*cscale}
Cw_nyf nyf vss {cwire*cscale}
Cw_uf uf vss {cwire*cscale}
Cw_af af vss {cwire*cscale}
Cw_bf bf vss {cwire*cscale}
Cw_ab ab vss {cwire*cscale}
Cw_na1 na1 vss {cwire*cscale}
Cw_na2 na2 vss {cwire*cscale}
Cw_abr abr vss {cwire*cscale}
Cw_clrb clrb vss {cwire*cscale}
Cw_nrs nrs vss {cwire*cscale}
Cw_rst rst vss {cwire*cscale}
.ends pfd
