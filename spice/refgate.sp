.subckt refgate ref en out vdd vss
* nand2, four fins per device to square the slow pin edge and drive the
* output inverter
Npa nx ref vdd vdd pmos_lvt l=20n nfin=4
Npb nx en vdd vdd pmos_lvt l=20n nfin=4
Nna nx ref ns vss nmos_lvt l=20n nfin=4
Nnb ns en vss vss nmos_lvt l=20n nfin=4

* output inverter drives the 16-times stage input and its wire
Npo out nx vdd vdd pmos_lvt l=20n nfin=8
Nno out nx vss vss nmos_lvt l=20n nfin=8

Cwnx nx vss {cwire*cscale}
Cwns ns vss {cwire*cscale}
.ends refgate
