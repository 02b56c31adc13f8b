.subckt tapbuf in out vdd vss
* input pair at one fin keeps the tap under a tenth of the stage load
Nn1 x in vss vss nmos_lvt l=20n nfin=1
Np1 x in vdd vdd pmos_lvt l=20n nfin=1
* two fins drive one combiner gate input and its wire
Nn2 out x vss vss nmos_lvt l=20n nfin=2
Np2 out x vdd vdd pmos_lvt l=20n nfin=2

Cwx x vss {cwire*cscale}
Cwo out vss {cwire*cscale}
.ends tapbuf
