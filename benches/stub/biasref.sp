* stand-in for the bias block in this bench only: an ideal current into the
* two reference devices of the bias interface
.subckt biasref vbn vbp vdd vss is=20u
Ibn vdd vbn {is}
Nrn vbn vbn vss vss nmos_lvt l=40n nfin=4
Ibp vbp vss {is}
Nrp vbp vbp vdd vdd pmos_lvt l=40n nfin=4

* large decoupling keeps switching kickback off the bias lines
Cdn vbn vss 2p
Cdp vbp vdd 2p
.ends biasref
