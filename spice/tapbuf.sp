.subckt tapbuf in out vdd vss
* sixteen fins on each input device hold the tap path sigma to 0.72 ps
* (doc/cases/stage-mismatch.md) with the input at a few percent of the
* 16-times stage load
Nn1 x in vss vss nmos_lvt l=20n nfin=16
Np1 x in vdd vdd pmos_lvt l=20n nfin=16
* two fins drive one combiner gate input and its wire
Nn2 out x vss vss nmos_lvt l=20n nfin=2
Np2 out x vdd vdd pmos_lvt l=20n nfin=2

Cwx x vss {cwire*cscale}
Cwo out vss {cwire*cscale}
.ends tapbuf
