.subckt refgate ref en out vdd vss
* nand2, two fins per device to square the slow pin edge quickly
Npa nx ref vdd vdd pmos_lvt l=20n nfin=2
Npb nx en vdd vdd pmos_lvt l=20n nfin=2
Nna nx ref ns vss nmos_lvt l=20n nfin=2
Nnb ns en vss vss nmos_lvt l=20n nfin=2

* output inverter drives one stage input and its wire
Npo out nx vdd vdd pmos_lvt l=20n nfin=2
Nno out nx vss vss nmos_lvt l=20n nfin=2

Cwnx nx vss {cwire*cscale}
Cwns ns vss {cwire*cscale}
.ends refgate
