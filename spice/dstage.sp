.subckt dstage in mid out vbn vbp b0 b1 b2 b3 b4 vdd vss
* every device that sets the delay is 16 times the first cut, so the stage
* delay sigma under mismatch falls by 4 (doc/cases/stage-mismatch.md). the
* bank and the fixed load grow alike and the delay stays

* band bit complements
* local, so the transmission gates and ties need no extra band wires. sized
* for a code change within half a reference period
Nbi0 nb0 b0 vss vss nmos_lvt l=20n nfin=2
Npbi0 nb0 b0 vdd vdd pmos_lvt l=20n nfin=2
Nbi1 nb1 b1 vss vss nmos_lvt l=20n nfin=2
Npbi1 nb1 b1 vdd vdd pmos_lvt l=20n nfin=2
Nbi2 nb2 b2 vss vss nmos_lvt l=20n nfin=4
Npbi2 nb2 b2 vdd vdd pmos_lvt l=20n nfin=4
Nbi3 nb3 b3 vss vss nmos_lvt l=20n nfin=8
Npbi3 nb3 b3 vdd vdd pmos_lvt l=20n nfin=8
Nbi4 nb4 b4 vss vss nmos_lvt l=20n nfin=16
Npbi4 nb4 b4 vdd vdd pmos_lvt l=20n nfin=16

* local bit copies
* the bank's nmos halves and the ties take a local copy of each bit, so a band wire sees one
* inverter gate a stage. with the bank gates on the wires, the input buffers, replica and
* dummy stages kicked the shared wires off the line's T/9 rhythm, which spread the nine
* intervals by 0.9 ps at tt. sized as the complements
Nbt0 bt0 nb0 vss vss nmos_lvt l=20n nfin=2
Npbt0 bt0 nb0 vdd vdd pmos_lvt l=20n nfin=2
Nbt1 bt1 nb1 vss vss nmos_lvt l=20n nfin=2
Npbt1 bt1 nb1 vdd vdd pmos_lvt l=20n nfin=2
Nbt2 bt2 nb2 vss vss nmos_lvt l=20n nfin=4
Npbt2 bt2 nb2 vdd vdd pmos_lvt l=20n nfin=4
Nbt3 bt3 nb3 vss vss nmos_lvt l=20n nfin=8
Npbt3 bt3 nb3 vdd vdd pmos_lvt l=20n nfin=8
Nbt4 bt4 nb4 vss vss nmos_lvt l=20n nfin=16
Npbt4 bt4 nb4 vdd vdd pmos_lvt l=20n nfin=16

* first inverter
* starve pair mirrors the 4-fin bias reference at 32:1
Nps1 sp1 vbp vdd vdd pmos_lvt l=40n nfin=128
Npi1 mid in sp1 vdd pmos_lvt l=20n nfin=48
Nni1 mid in sn1 vss nmos_lvt l=20n nfin=32
Nns1 sn1 vbn vss vss nmos_lvt l=40n nfin=128

* first bank
* transmission gates, so an on capacitor follows mid to both rails. with
* pmos switches alone the capacitor lagged mid on its falling edge, the rising
* stage delay at ss exceeded the falling one by some 60 ps at code 31 and the
* line swallowed its pulses (doc/failures/dstage-first-edge-ss.md). each
* half follows bit weight so every bit sees the same RC
Nsa0 mid bt0 ca0 vss nmos_lvt l=20n nfin=16
Npsa0 mid nb0 ca0 vdd pmos_lvt l=20n nfin=16
Nsa1 mid bt1 ca1 vss nmos_lvt l=20n nfin=32
Npsa1 mid nb1 ca1 vdd pmos_lvt l=20n nfin=32
Nsa2 mid bt2 ca2 vss nmos_lvt l=20n nfin=64
Npsa2 mid nb2 ca2 vdd pmos_lvt l=20n nfin=64
Nsa3 mid bt3 ca3 vss nmos_lvt l=20n nfin=128
Npsa3 mid nb3 ca3 vdd pmos_lvt l=20n nfin=128
Nsa4 mid bt4 ca4 vss nmos_lvt l=20n nfin=256
Npsa4 mid nb4 ca4 vdd pmos_lvt l=20n nfin=256
* an off capacitor is tied to vdd, the idle level of mid. left floating it
* charges towards that level while the line idles, and its off switch then
* leaks into the first edge. a sixteenth of the switch restores it within a
* cycle, and a bit that closes in an idle line shares no charge
Nta0 ca0 bt0 vdd vdd pmos_lvt l=20n nfin=2
Nta1 ca1 bt1 vdd vdd pmos_lvt l=20n nfin=4
Nta2 ca2 bt2 vdd vdd pmos_lvt l=20n nfin=8
Nta3 ca3 bt3 vdd vdd pmos_lvt l=20n nfin=16
Nta4 ca4 bt4 vdd vdd pmos_lvt l=20n nfin=32
Ca0 ca0 vss {3.22f*cscale}
Ca1 ca1 vss {7.60f*cscale}
Ca2 ca2 vss {15.82f*cscale}
Ca3 ca3 vss {32.13f*cscale}
Ca4 ca4 vss {64.5f*cscale}
* fixed load sets the code-0 delay near 140 ps per stage
Cfa mid vss {70.4f*cscale}

* second inverter, matched to the first
Nps2 sp2 vbp vdd vdd pmos_lvt l=40n nfin=128
Npi2 out mid sp2 vdd pmos_lvt l=20n nfin=48
Nni2 out mid sn2 vss nmos_lvt l=20n nfin=32
Nns2 sn2 vbn vss vss nmos_lvt l=40n nfin=128

* second bank
* out idles low, so its off capacitors are tied to vss
Nsb0 out bt0 cb0 vss nmos_lvt l=20n nfin=16
Npsb0 out nb0 cb0 vdd pmos_lvt l=20n nfin=16
Nsb1 out bt1 cb1 vss nmos_lvt l=20n nfin=32
Npsb1 out nb1 cb1 vdd pmos_lvt l=20n nfin=32
Nsb2 out bt2 cb2 vss nmos_lvt l=20n nfin=64
Npsb2 out nb2 cb2 vdd pmos_lvt l=20n nfin=64
Nsb3 out bt3 cb3 vss nmos_lvt l=20n nfin=128
Npsb3 out nb3 cb3 vdd pmos_lvt l=20n nfin=128
Nsb4 out bt4 cb4 vss nmos_lvt l=20n nfin=256
Npsb4 out nb4 cb4 vdd pmos_lvt l=20n nfin=256
Ntb0 cb0 nb0 vss vss nmos_lvt l=20n nfin=2
Ntb1 cb1 nb1 vss vss nmos_lvt l=20n nfin=4
Ntb2 cb2 nb2 vss vss nmos_lvt l=20n nfin=8
Ntb3 cb3 nb3 vss vss nmos_lvt l=20n nfin=16
Ntb4 cb4 nb4 vss vss nmos_lvt l=20n nfin=32
Cb0 cb0 vss {3.22f*cscale}
Cb1 cb1 vss {7.60f*cscale}
Cb2 cb2 vss {15.82f*cscale}
Cb3 cb3 vss {32.13f*cscale}
Cb4 cb4 vss {64.5f*cscale}
Cfb out vss {70.4f*cscale}

* wire loads
Cwsp1 sp1 vss {cwire*cscale}
Cwsn1 sn1 vss {cwire*cscale}
Cwsp2 sp2 vss {cwire*cscale}
Cwsn2 sn2 vss {cwire*cscale}
Cwnb0 nb0 vss {cwire*cscale}
Cwnb1 nb1 vss {cwire*cscale}
Cwnb2 nb2 vss {cwire*cscale}
Cwnb3 nb3 vss {cwire*cscale}
Cwnb4 nb4 vss {cwire*cscale}
Cwbt0 bt0 vss {cwire*cscale}
Cwbt1 bt1 vss {cwire*cscale}
Cwbt2 bt2 vss {cwire*cscale}
Cwbt3 bt3 vss {cwire*cscale}
Cwbt4 bt4 vss {cwire*cscale}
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
