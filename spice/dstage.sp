.subckt dstage in mid out vbn vbp b0 b1 b2 b3 b4 vdd vss
* first inverter
* starve pair mirrors the 4-fin bias references at 2:1. the inverter devices
* share the pull resistance, so delay follows I_s only as I^-0.47 at tt.
* wider starves lose the tuning range at ss (doc/failures/dstage-starve-width.md)
Nps1 sp1 vbp vdd vdd pmos_lvt l=40n nfin=8
* two fins halve the delay mismatch of one fin and keep the input light. the
* third pmos fin keeps every band at ss tuning by 10% either way and evens the
* two halves of the stage. a third fin on both sides adds more loop gain at tt
* and ff for the same margin
Npi1 mid in sp1 vdd pmos_lvt l=20n nfin=3
Nni1 mid in sn1 vss nmos_lvt l=20n nfin=2
Nns1 sn1 vbn vss vss nmos_lvt l=40n nfin=8

* first bank, switch fins follow bit weight so every bit sees the same RC
Nsa0 mid b0 ca0 vss nmos_lvt l=20n nfin=2
Nsa1 mid b1 ca1 vss nmos_lvt l=20n nfin=4
Nsa2 mid b2 ca2 vss nmos_lvt l=20n nfin=8
Nsa3 mid b3 ca3 vss nmos_lvt l=20n nfin=16
Nsa4 mid b4 ca4 vss nmos_lvt l=20n nfin=32
* unit about 0.3 fF, trimmed per bit for equal delay steps because the
* small switches add relatively more channel charge. the upper bits are
* heavier still, because a capacitor that has floated behind its off switch
* is not fully charged at the first edge after its bit closes. with plain
* trims code 16 came out barely slower than code 15
Ca0 ca0 vss {0.16f*cscale}
Ca1 ca1 vss {0.48f*cscale}
Ca2 ca2 vss {1.09f*cscale}
Ca3 ca3 vss {2.33f*cscale}
Ca4 ca4 vss {4.85f*cscale}
* fixed load sets the code-0 delay near 140 ps per stage
Cfa mid vss {4.4f*cscale}

* second inverter, matched to the first
Nps2 sp2 vbp vdd vdd pmos_lvt l=40n nfin=8
Npi2 out mid sp2 vdd pmos_lvt l=20n nfin=3
Nni2 out mid sn2 vss nmos_lvt l=20n nfin=2
Nns2 sn2 vbn vss vss nmos_lvt l=40n nfin=8

Nsb0 out b0 cb0 vss nmos_lvt l=20n nfin=2
Nsb1 out b1 cb1 vss nmos_lvt l=20n nfin=4
Nsb2 out b2 cb2 vss nmos_lvt l=20n nfin=8
Nsb3 out b3 cb3 vss nmos_lvt l=20n nfin=16
Nsb4 out b4 cb4 vss nmos_lvt l=20n nfin=32
Cb0 cb0 vss {0.16f*cscale}
Cb1 cb1 vss {0.48f*cscale}
Cb2 cb2 vss {1.09f*cscale}
Cb3 cb3 vss {2.33f*cscale}
Cb4 cb4 vss {4.85f*cscale}
Cfb out vss {4.4f*cscale}

* wire loads
Cwsp1 sp1 vss {cwire*cscale}
Cwsn1 sn1 vss {cwire*cscale}
Cwsp2 sp2 vss {cwire*cscale}
Cwsn2 sn2 vss {cwire*cscale}
Cwca0 ca0 vss {cwire*cscale}
Cwca1 ca1 vss {cwire*cscale}
Cwca2 ca2 vss {cwire*cscale}
Cwca3 ca3 vss {cwire*cscale}
Cwca4 ca4 vss {cwire*cscale}
Cwcb0 cb0 vss {cwire*cscale}
Cwcb1 cb1 vss {cwire*cscale}
Cwcb2 cb2 vss {cwire*cscale}
Cwcb3 cb3 vss {cwire*cscale}
Cwcb4 cb4 vss {cwire*cscale}
.ends dstage
