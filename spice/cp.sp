.subckt cp up upb dn dnb ibias en pre_lo pre_mid pre_hi b2 b3 b4 vlo vmid vhi vctl vdd vss

* enable and preset complements, minimum devices
Nie enb en vss vss nmos_lvt l=20n nfin=1
Npie enb en vdd vdd pmos_lvt l=20n nfin=1
Nilo plob pre_lo vss vss nmos_lvt l=20n nfin=1
Npilo plob pre_lo vdd vdd pmos_lvt l=20n nfin=1
Nimid pmidb pre_mid vss vss nmos_lvt l=20n nfin=1
Npimid pmidb pre_mid vdd vdd pmos_lvt l=20n nfin=1
Nihi phib pre_hi vss vss nmos_lvt l=20n nfin=1
Npihi phib pre_hi vdd vdd pmos_lvt l=20n nfin=1

* input diode and source mirror
* k2 = 5.25 by fins. the mirrors carry four times the fins of the first cut, because their
* offsets set the spread of the pump ratio
* l = 40n on every mirror device for matching
Ndi ibias ibias cd vss nmos_lvt l=40n nfin=16
Nsd cd vdd vss vss nmos_lvt l=20n nfin=64

* input copy by band group: 24, 16 and 8 fins for bands 0-3, 4-11 and 12-31
* the gain per cycle is a = alpha*beta*Cs/C, and beta, the starved share of the line delay at
* the lock point, grows with the bank: a = 0.12 at band 1 (ss), 0.22 at band 7 (tt) and 0.45 at
* band 11 (ff) with one ratio, so the pump ratio alpha falls with the band (DR-31)
* the 16-times stage moved the middle bands to 2, 9 and 13 at ss, tt and ff, and band 9 in the
* one-leg group gave a = 0.109 at tt, so the two-leg group reaches up to band 11
* each leg has a series switch, and the diode one of twice its width at the same current
* density, so that the switch drops cancel in the ratio; with switches in the legs
* alone the pump current fell by 6%
Nco pd ibias c0 vss nmos_lvt l=40n nfin=8
Nso c0 vdd vss vss nmos_lvt l=20n nfin=32
Nco1 pd ibias c1 vss nmos_lvt l=40n nfin=8
Nso1 c1 below12 vss vss nmos_lvt l=20n nfin=32
Nco2 pd ibias c2 vss nmos_lvt l=40n nfin=8
Nso2 c2 below4 vss vss nmos_lvt l=20n nfin=32

Npd pd pd vdd vdd pmos_lvt l=40n nfin=16
Npsrc sp pg vdd vdd pmos_lvt l=40n nfin=84
Cpd pd vdd {200f*cscale}

* group decode, minimum devices: below12 = not (b4 or (b3 and b2)), below4 = not (b2 or b3 or b4)
Np1a p1 b4 vdd vdd pmos_lvt l=20n nfin=1
Np1b below12 b3 p1 vdd pmos_lvt l=20n nfin=1
Np1c below12 b2 p1 vdd pmos_lvt l=20n nfin=1
Nn1a below12 b4 vss vss nmos_lvt l=20n nfin=1
Nn1b below12 b3 n1 vss nmos_lvt l=20n nfin=1
Nn1c n1 b2 vss vss nmos_lvt l=20n nfin=1
Np2a p2 b4 vdd vdd pmos_lvt l=20n nfin=1
Np2b p3 b3 p2 vdd pmos_lvt l=20n nfin=1
Np2c below4 b2 p3 vdd pmos_lvt l=20n nfin=1
Nn2a below4 b2 vss vss nmos_lvt l=20n nfin=1
Nn2b below4 b3 vss vss nmos_lvt l=20n nfin=1
Nn2c below4 b4 vss vss nmos_lvt l=20n nfin=1

* sink, gate set by the replica loop
* two fins narrower than its replica. the drain capacitance of the wide source and sink keeps the
* charge of the steering crossover, which left down about 4% stronger than up in short pulses
* (doc/failures/cp-drain-capacitance.md)
Nsk sn sg vss vss nmos_lvt l=40n nfin=46

* output gate switches
* en cuts only the gates of the source and the sink. the mirror and the replica loop run
* whenever the bias does, so both gates are settled when the pump is enabled; the
* replica loop alone needs several reference cycles to charge its 300 fF from ground.
* the pass gates are wide because their resistance parts each gate from its decoupling
* capacitor, and the steering edges then kick the gate through the source's and sink's own
* gate-drain capacitance
Ntpg pd en pg vss nmos_lvt l=20n nfin=96
Nptpg pd enb pg vdd pmos_lvt l=20n nfin=96
Nppg pg en vdd vdd pmos_lvt l=20n nfin=1
Ntsg ng en sg vss nmos_lvt l=20n nfin=96
Nptsg ng enb sg vdd pmos_lvt l=20n nfin=96
Nnsg sg enb vss vss nmos_lvt l=20n nfin=1

* replica branch at full scale, the size of the source and sink that it copies
* the switch replicas are always on so the replica node sees the drops of the steered branch
Nprp rp pd vdd vdd pmos_lvt l=40n nfin=84
Nprs rp vss rep vdd pmos_lvt l=20n nfin=18
Nrns rep vdd rn vss nmos_lvt l=20n nfin=12
Nrn rn ng vss vss nmos_lvt l=40n nfin=48

* replica amplifier
* wide loads at low current keep the input pair out of triode at the top of the vctl range
* servoes the sink gate until the replica node sits at vctl, where the sink then equals the source
Na1 da rep ta vss nmos_lvt l=40n nfin=16
Na2 ng vctl ta vss nmos_lvt l=40n nfin=16
Npa1 da da vdd vdd pmos_lvt l=40n nfin=32
Npa2 ng da vdd vdd pmos_lvt l=40n nfin=32
Nta ta ibias vss vss nmos_lvt l=40n nfin=8
* dominant pole of the replica loop, also decouples the sink gate
Cng ng vss {300f*cscale}

* steering switches
* the size of the replica switches; the pmos pair is wider because its gate drive is only vctl at the low end
Npup vctl upb sp vdd pmos_lvt l=20n nfin=18
Npud dum up sp vdd pmos_lvt l=20n nfin=18
Ndn vctl dn sn vss nmos_lvt l=20n nfin=12
Ndnd dum dnb sn vss nmos_lvt l=20n nfin=12

* dummy node buffer, unity gain
Nb1 db vctl tb vss nmos_lvt l=40n nfin=32
Nb2 dum dum tb vss nmos_lvt l=40n nfin=32
Npb1 db db vdd vdd pmos_lvt l=40n nfin=32
Npb2 dum db vdd vdd pmos_lvt l=40n nfin=32
Ntb tb ibias vss vss nmos_lvt l=40n nfin=16
* holds the dummy node while the buffer cannot follow a steering pulse
Cdum dum vss {500f*cscale}

* loop capacitor
* with the pump ratio of the band group it sets the gain per cycle a = alpha*beta*Cs/C, which the
* model bench prints at the middle band (loop_gain_a)
Cl vctl vss {1.5p*cscale}

* presets
* wide gates keep the on resistance near the ladder tap resistance
Nglo vctl pre_lo vlo vss nmos_lvt l=20n nfin=40
Npglo vctl plob vlo vdd pmos_lvt l=20n nfin=40
Ngmid vctl pre_mid vmid vss nmos_lvt l=20n nfin=40
Npgmid vctl pmidb vmid vdd pmos_lvt l=20n nfin=40
Nghi vctl pre_hi vhi vss nmos_lvt l=20n nfin=40
Npghi vctl phib vhi vdd pmos_lvt l=20n nfin=40


Cw_enb enb vss {cwire*cscale}
Cw_plob plob vss {cwire*cscale}
Cw_pmidb pmidb vss {cwire*cscale}
Cw_phib phib vss {cwire*cscale}
Cw_pd pd vss {cwire*cscale}
Cw_sp sp vss {cwire*cscale}
Cw_sn sn vss {cwire*cscale}
Cw_pg pg vss {cwire*cscale}
Cw_sg sg vss {cwire*cscale}
Cw_ng ng vss {cwire*cscale}
Cw_rp rp vss {cwire*cscale}
Cw_rep rep vss {cwire*cscale}
Cw_rn rn vss {cwire*cscale}
Cw_da da vss {cwire*cscale}
Cw_ta ta vss {cwire*cscale}
Cw_dum dum vss {cwire*cscale}
Cw_db db vss {cwire*cscale}
Cw_tb tb vss {cwire*cscale}
Cw_cd cd vss {cwire*cscale}
Cw_c0 c0 vss {cwire*cscale}
Cw_c1 c1 vss {cwire*cscale}
Cw_c2 c2 vss {cwire*cscale}
Cw_below12 below12 vss {cwire*cscale}
Cw_n1 n1 vss {cwire*cscale}
Cw_p3 p3 vss {cwire*cscale}
Cw_below4 below4 vss {cwire*cscale}
Cw_p1 p1 vss {cwire*cscale}
Cw_p2 p2 vss {cwire*cscale}
.ends cp
