.subckt retime up dn sign win vdd vss
* mutual exclusion, s1 falls if up came first and s2 if dn came first
* three fins on both sides resolve a near tie inside the reset pulse, also at ss with 0.3 fF of wire
Nps1a s1 up vdd vdd pmos_lvt l=20n nfin=3
Nps1b s1 s2 vdd vdd pmos_lvt l=20n nfin=3
Nns1a s1 up ns1 vss nmos_lvt l=20n nfin=3
Nns1b ns1 s2 vss vss nmos_lvt l=20n nfin=3
Nps2a s2 dn vdd vdd pmos_lvt l=20n nfin=3
Nps2b s2 s1 vdd vdd pmos_lvt l=20n nfin=3
Nns2a s2 dn ns2 vss nmos_lvt l=20n nfin=3
Nns2b ns2 s1 vss vss nmos_lvt l=20n nfin=3

* metastability filter
* the pmos source sits on the other latch node, so a grant passes only once the two nodes differ by a threshold
* two fins, since the grant, gating and latch must settle inside the reset pulse, 60 ps at ss with 0.3 fF of wire
Npgu gu s1 s2 vdd pmos_lvt l=20n nfin=2
Nngu gu s1 vss vss nmos_lvt l=20n nfin=2
Npgd gd s2 s1 vdd pmos_lvt l=20n nfin=2
Nngd gd s2 vss vss nmos_lvt l=20n nfin=2

* grant gating
* a grant is taken only while the other request is still high. If the winner resets first the loser is granted, and this keeps that late grant out of the latch.
* two fins, as for the filter
Npsu1 sub gu vdd vdd pmos_lvt l=20n nfin=2
Npsu2 sub dn vdd vdd pmos_lvt l=20n nfin=2
Nnsu1 sub gu nsu vss nmos_lvt l=20n nfin=2
Nnsu2 nsu dn vss vss nmos_lvt l=20n nfin=2
Npsd1 sdb gd vdd vdd pmos_lvt l=20n nfin=2
Npsd2 sdb up vdd vdd pmos_lvt l=20n nfin=2
Nnsd1 sdb gd nsd vss nmos_lvt l=20n nfin=2
Nnsd2 nsd up vss vss nmos_lvt l=20n nfin=2

* decision latch, q = ~(sub & qb)
* two fins, the latch must close before the requests fall
Npq1 q sub vdd vdd pmos_lvt l=20n nfin=2
Npq2 q qb vdd vdd pmos_lvt l=20n nfin=2
Nnq1 q sub nq vss nmos_lvt l=20n nfin=2
Nnq2 nq qb vss vss nmos_lvt l=20n nfin=2
Npqb1 qb sdb vdd vdd pmos_lvt l=20n nfin=2
Npqb2 qb q vdd vdd pmos_lvt l=20n nfin=2
Nnqb1 qb sdb nqb vss nmos_lvt l=20n nfin=2
Nnqb2 nqb q vss vss nmos_lvt l=20n nfin=2

* sign output
* two fins drive the synchroniser flop, and the dummy on q keeps the latch loads equal
Npsg sign qb vdd vdd pmos_lvt l=20n nfin=2
Nnsg sign qb vss vss nmos_lvt l=20n nfin=2
Npqd qd q vdd vdd pmos_lvt l=20n nfin=2
Nnqd qd q vss vss nmos_lvt l=20n nfin=2

* both high, an = ~(up & dn), swapped nand pair
* two-fin pull-down, the lock window starts at the fall of an
Npan1 an up vdd vdd pmos_lvt l=20n nfin=1
Npan2 an dn vdd vdd pmos_lvt l=20n nfin=1
Nnan1 an up nan1 vss nmos_lvt l=20n nfin=2
Nnan2 nan1 dn vss vss nmos_lvt l=20n nfin=2
Npan3 an dn vdd vdd pmos_lvt l=20n nfin=1
Npan4 an up vdd vdd pmos_lvt l=20n nfin=1
Nnan3 an dn nan2 vss nmos_lvt l=20n nfin=2
Nnan4 nan2 up vss vss nmos_lvt l=20n nfin=2

* either high, ob = ~(up | dn), swapped nor pair
Npor1 por1 up vdd vdd pmos_lvt l=20n nfin=1
Npor2 ob dn por1 vdd pmos_lvt l=20n nfin=1
Npor3 por2 dn vdd vdd pmos_lvt l=20n nfin=1
Npor4 ob up por2 vdd pmos_lvt l=20n nfin=1
Nnor1 ob up vss vss nmos_lvt l=20n nfin=1
Nnor2 ob dn vss vss nmos_lvt l=20n nfin=1
Nnor3 ob dn vss vss nmos_lvt l=20n nfin=1
Nnor4 ob up vss vss nmos_lvt l=20n nfin=1

* window delay
* The capacitor is the gate of a 24-fin nmos, 1.4 fF on the falling edge at tt against 0.2 fF of gate,
* so the wire is under 15% of the node. As in the detector reset, its capacitance grows as the threshold
* falls, so the RC holds the window nearly flat over the corners (doc/failures/pfd-wire-delay.md)
Rw ob obr {12k*rscale}
Ncw vss obr vss vss nmos_lvt l=20n nfin=24
* two-fin inverters keep the wire a small part of the clock delay, ckb has one fin
Npw1 w1 obr vdd vdd pmos_lvt l=20n nfin=2
Nnw1 w1 obr vss vss nmos_lvt l=20n nfin=2
Npw2 w2 w1 vdd vdd pmos_lvt l=20n nfin=2
Nnw2 w2 w1 vss vss nmos_lvt l=20n nfin=2
Npw3 ck w2 vdd vdd pmos_lvt l=20n nfin=2
Nnw3 ck w2 vss vss nmos_lvt l=20n nfin=2
Npw4 ckb ck vdd vdd pmos_lvt l=20n nfin=1
Nnw4 ckb ck vss vss nmos_lvt l=20n nfin=1

* window flop, clocked inverters so that no device changes its source and drain
* master, m = ~an while ck is low
* a three-fin pull-up keeps the setup time short against the window
Npm1 pm1 an vdd vdd pmos_lvt l=20n nfin=3
Npm2 m ck pm1 vdd pmos_lvt l=20n nfin=3
Nnm2 m ckb nm1 vss nmos_lvt l=20n nfin=2
Nnm1 nm1 an vss vss nmos_lvt l=20n nfin=2
Npmb mb m vdd vdd pmos_lvt l=20n nfin=1
Nnmb mb m vss vss nmos_lvt l=20n nfin=1
Npmk1 pmk mb vdd vdd pmos_lvt l=20n nfin=1
Npmk2 m ckb pmk vdd pmos_lvt l=20n nfin=1
Nnmk2 m ck nmk vss nmos_lvt l=20n nfin=1
Nnmk1 nmk mb vss vss nmos_lvt l=20n nfin=1

* slave, s = ~m while ck is high
Nps1 psl m vdd vdd pmos_lvt l=20n nfin=1
Nps2 s ckb psl vdd pmos_lvt l=20n nfin=1
Nns2 s ck nsl vss nmos_lvt l=20n nfin=1
Nns1 nsl m vss vss nmos_lvt l=20n nfin=1
Npsb sb s vdd vdd pmos_lvt l=20n nfin=1
Nnsb sb s vss vss nmos_lvt l=20n nfin=1
Npsk1 psk sb vdd vdd pmos_lvt l=20n nfin=1
Npsk2 s ck psk vdd pmos_lvt l=20n nfin=1
Nnsk2 s ckb nsk vss nmos_lvt l=20n nfin=1
Nnsk1 nsk sb vss vss nmos_lvt l=20n nfin=1
* two fins drive the synchroniser flop
Npwin win s vdd vdd pmos_lvt l=20n nfin=2
Nnwin win s vss vss nmos_lvt l=20n nfin=2

Cw_s1 s1 vss {cwire*cscale}
Cw_s2 s2 vss {cwire*cscale}
Cw_ns1 ns1 vss {cwire*cscale}
Cw_ns2 ns2 vss {cwire*cscale}
Cw_gu gu vss {cwire*cscale}
Cw_gd gd vss {cwire*cscale}
Cw_sub sub vss {cwire*cscale}
Cw_sdb sdb vss {cwire*cscale}
Cw_nsu nsu vss {cwire*cscale}
Cw_nsd nsd vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_qb qb vss {cwire*cscale}
Cw_nq nq vss {cwire*cscale}
Cw_nqb nqb vss {cwire*cscale}
Cw_qd qd vss {cwire*cscale}
Cw_an an vss {cwire*cscale}
Cw_nan1 nan1 vss {cwire*cscale}
Cw_nan2 nan2 vss {cwire*cscale}
Cw_ob ob vss {cwire*cscale}
Cw_obr obr vss {cwire*cscale}
Cw_por1 por1 vss {cwire*cscale}
Cw_por2 por2 vss {cwire*cscale}
Cw_w1 w1 vss {cwire*cscale}
Cw_w2 w2 vss {cwire*cscale}
Cw_ck ck vss {cwire*cscale}
Cw_ckb ckb vss {cwire*cscale}
Cw_m m vss {cwire*cscale}
Cw_mb mb vss {cwire*cscale}
Cw_pm1 pm1 vss {cwire*cscale}
Cw_nm1 nm1 vss {cwire*cscale}
Cw_pmk pmk vss {cwire*cscale}
Cw_nmk nmk vss {cwire*cscale}
Cw_s s vss {cwire*cscale}
Cw_sb sb vss {cwire*cscale}
Cw_psl psl vss {cwire*cscale}
Cw_nsl nsl vss {cwire*cscale}
Cw_psk psk vss {cwire*cscale}
Cw_nsk nsk vss {cwire*cscale}
.ends retime
