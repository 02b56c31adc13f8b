.subckt dstage in mid out vbn vbp b0 b1 b2 b3 b4 vdd vss

* band bit complements for the pmos halves of the bank switches
Nib0 bb0 b0 vss vss nmos_lvt l=20n nfin=1
Npib0 bb0 b0 vdd vdd pmos_lvt l=20n nfin=1
Nib1 bb1 b1 vss vss nmos_lvt l=20n nfin=1
Npib1 bb1 b1 vdd vdd pmos_lvt l=20n nfin=1
Nib2 bb2 b2 vss vss nmos_lvt l=20n nfin=1
Npib2 bb2 b2 vdd vdd pmos_lvt l=20n nfin=1
Nib3 bb3 b3 vss vss nmos_lvt l=20n nfin=1
Npib3 bb3 b3 vdd vdd pmos_lvt l=20n nfin=1
Nib4 bb4 b4 vss vss nmos_lvt l=20n nfin=1
Npib4 bb4 b4 vdd vdd pmos_lvt l=20n nfin=1

* first inverter
* starve pair mirrors the 4-fin bias references at 2:1
Nps1 sp1 vbp vdd vdd pmos_lvt l=40n nfin=8
* four fins keep the inverter resistance well under the starve resistance, so the
* slow corner still tunes by more than +-10 % over the control range
Npi1 mid in sp1 vdd pmos_lvt l=20n nfin=4
Nni1 mid in sn1 vss nmos_lvt l=20n nfin=4
Nns1 sn1 vbn vss vss nmos_lvt l=40n nfin=8

* first bank
* transmission gates of one fin a unit, binary by bit. an nmos switch alone left the
* capacitor short of the high level by a threshold, so its delay depended on how long
* the code had been set
Nsa0 mid b0 ca0 vss nmos_lvt l=20n nfin=1
Npsa0 mid bb0 ca0 vdd pmos_lvt l=20n nfin=1
Nsa1 mid b1 ca1 vss nmos_lvt l=20n nfin=2
Npsa1 mid bb1 ca1 vdd pmos_lvt l=20n nfin=2
Nsa2 mid b2 ca2 vss nmos_lvt l=20n nfin=4
Npsa2 mid bb2 ca2 vdd pmos_lvt l=20n nfin=4
Nsa3 mid b3 ca3 vss nmos_lvt l=20n nfin=8
Npsa3 mid bb3 ca3 vdd pmos_lvt l=20n nfin=8
Nsa4 mid b4 ca4 vss nmos_lvt l=20n nfin=16
Npsa4 mid bb4 ca4 vdd pmos_lvt l=20n nfin=16
* 0.34 fF a unit, each capacitor short by its 0.15 fF wire load
Ca0 ca0 vss {0.19f*cscale}
Ca1 ca1 vss {0.53f*cscale}
Ca2 ca2 vss {1.21f*cscale}
Ca3 ca3 vss {2.57f*cscale}
Ca4 ca4 vss {5.29f*cscale}
* fixed load sets code 0 near 1.65 ns at ss, 500 MHz and vhi. the unit is then under 6 %
* of the fastest code at every corner
Cfa mid vss {6.35f*cscale}

* second inverter, matched to the first
Nps2 sp2 vbp vdd vdd pmos_lvt l=40n nfin=8
Npi2 out mid sp2 vdd pmos_lvt l=20n nfin=4
Nni2 out mid sn2 vss nmos_lvt l=20n nfin=4
Nns2 sn2 vbn vss vss nmos_lvt l=40n nfin=8

Nsb0 out b0 cb0 vss nmos_lvt l=20n nfin=1
Npsb0 out bb0 cb0 vdd pmos_lvt l=20n nfin=1
Nsb1 out b1 cb1 vss nmos_lvt l=20n nfin=2
Npsb1 out bb1 cb1 vdd pmos_lvt l=20n nfin=2
Nsb2 out b2 cb2 vss nmos_lvt l=20n nfin=4
Npsb2 out bb2 cb2 vdd pmos_lvt l=20n nfin=4
Nsb3 out b3 cb3 vss nmos_lvt l=20n nfin=8
Npsb3 out bb3 cb3 vdd pmos_lvt l=20n nfin=8
Nsb4 out b4 cb4 vss nmos_lvt l=20n nfin=16
Npsb4 out bb4 cb4 vdd pmos_lvt l=20n nfin=16
Cb0 cb0 vss {0.19f*cscale}
Cb1 cb1 vss {0.53f*cscale}
Cb2 cb2 vss {1.21f*cscale}
Cb3 cb3 vss {2.57f*cscale}
Cb4 cb4 vss {5.29f*cscale}
Cfb out vss {6.35f*cscale}

* wire loads
Cwbb0 bb0 vss {cwire*cscale}
Cwbb1 bb1 vss {cwire*cscale}
Cwbb2 bb2 vss {cwire*cscale}
Cwbb3 bb3 vss {cwire*cscale}
Cwbb4 bb4 vss {cwire*cscale}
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
