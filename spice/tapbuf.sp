.subckt tapbuf in out vdd vss
* sixteen fins on each input device put the tap's threshold sigma near
* 2.7 mV, under 1 ps on a stage edge, and the input at a few percent of the
* 16-times stage load
Nn1 x in vss vss nmos_lvt l=20n nfin=16
Np1 x in vdd vdd pmos_lvt l=20n nfin=16
* two fins drive one combiner gate input and its wire
Nn2 out x vss vss nmos_lvt l=20n nfin=2
Np2 out x vdd vdd pmos_lvt l=20n nfin=2

Cwx x vss {cwire*cscale}
Cwo out vss {cwire*cscale}
.ends tapbuf
