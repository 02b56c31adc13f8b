.subckt bias vctl clk en vbn vbp ibias vlo vmid vhi vdd vss

* enable complement
Nie enb en vss vss nmos_lvt l=20n nfin=1
Npie enb en vdd vdd pmos_lvt l=20n nfin=1

* control range ladder
* the top resistor is short by the on resistance of the header (about 100 ohm)
Nphd top enb vdd vdd pmos_lvt l=20n nfin=64
Rl1 top vhi {400*rscale}
Rl2 vhi vmid {250*rscale}
Rl3 vmid vlo {250*rscale}
Rl4 vlo vss {750*rscale}
* small tap decoupling, because a large one recovers slower through the ladder than the loop capacitor charges
Cthi vhi vss {200f*cscale}
Ctmid vmid vss {200f*cscale}
Ctlo vlo vss {200f*cscale}

* clock buffers
* two fins because the clock now drives both flops and all phase gates
Nic clkb clk vss vss nmos_lvt l=20n nfin=2
Npic clkb clk vdd vdd pmos_lvt l=20n nfin=2
Nid clkd clkb vss vss nmos_lvt l=20n nfin=2
Npid clkd clkb vdd vdd pmos_lvt l=20n nfin=2

* non-overlapping phases, minimum devices
Nna1 a1 clkb vss vss nmos_lvt l=20n nfin=1
Nnb1 a1 ph2 vss vss nmos_lvt l=20n nfin=1
Npna1 s1 clkb vdd vdd pmos_lvt l=20n nfin=2
Npnb1 a1 ph2 s1 vdd pmos_lvt l=20n nfin=2
Nna2 a2 clkd vss vss nmos_lvt l=20n nfin=1
Nnb2 a2 ph1 vss vss nmos_lvt l=20n nfin=1
Npna2 s2 clkd vdd vdd pmos_lvt l=20n nfin=2
Npnb2 a2 ph1 s2 vdd pmos_lvt l=20n nfin=2
Ni1 ph1b a1 vss vss nmos_lvt l=20n nfin=1
Npi1 ph1b a1 vdd vdd pmos_lvt l=20n nfin=1
Ni2 ph1 ph1b vss vss nmos_lvt l=20n nfin=1
Npi2 ph1 ph1b vdd vdd pmos_lvt l=20n nfin=1
Ni3 ph2b a2 vss vss nmos_lvt l=20n nfin=1
Npi3 ph2b a2 vdd vdd pmos_lvt l=20n nfin=1
Ni4 ph2 ph2b vss vss nmos_lvt l=20n nfin=1
Npi4 ph2 ph2b vdd vdd pmos_lvt l=20n nfin=1

* toggle flop on the rising edge
* static master-slave, because a dynamic node loses its charge within a 300 MHz period at 125 C
Ntm1 qb clkb m1 vss nmos_lvt l=20n nfin=1
Nptm1 qb clkd m1 vdd pmos_lvt l=20n nfin=1
Nim1 m1b m1 vss vss nmos_lvt l=20n nfin=1
Npim1 m1b m1 vdd vdd pmos_lvt l=20n nfin=1
Nik1 k1 m1b vss vss nmos_lvt l=20n nfin=1
Npik1 k1 m1b vdd vdd pmos_lvt l=20n nfin=1
Ntk1 k1 clkd m1 vss nmos_lvt l=20n nfin=1
Nptk1 k1 clkb m1 vdd pmos_lvt l=20n nfin=1
Nts1 m1b clkd t1 vss nmos_lvt l=20n nfin=1
Npts1 m1b clkb t1 vdd pmos_lvt l=20n nfin=1
Nis1 q t1 vss vss nmos_lvt l=20n nfin=1
Npis1 q t1 vdd vdd pmos_lvt l=20n nfin=1
Niks1 kt1 q vss vss nmos_lvt l=20n nfin=1
Npiks1 kt1 q vdd vdd pmos_lvt l=20n nfin=1
Ntks1 kt1 clkb t1 vss nmos_lvt l=20n nfin=1
Nptks1 kt1 clkd t1 vdd pmos_lvt l=20n nfin=1
Niq qb q vss vss nmos_lvt l=20n nfin=1
Npiq qb q vdd vdd pmos_lvt l=20n nfin=1

* q taken on the falling edge, so r marks which half of the period the strobes are in
Ntm2 q clkd m2 vss nmos_lvt l=20n nfin=1
Nptm2 q clkb m2 vdd pmos_lvt l=20n nfin=1
Nim2 m2b m2 vss vss nmos_lvt l=20n nfin=1
Npim2 m2b m2 vdd vdd pmos_lvt l=20n nfin=1
Nik2 k2 m2b vss vss nmos_lvt l=20n nfin=1
Npik2 k2 m2b vdd vdd pmos_lvt l=20n nfin=1
Ntk2 k2 clkb m2 vss nmos_lvt l=20n nfin=1
Nptk2 k2 clkd m2 vdd pmos_lvt l=20n nfin=1
Nts2 m2b clkb t2 vss nmos_lvt l=20n nfin=1
Npts2 m2b clkd t2 vdd pmos_lvt l=20n nfin=1
Nis2 r t2 vss vss nmos_lvt l=20n nfin=1
Npis2 r t2 vdd vdd pmos_lvt l=20n nfin=1
Niks2 kt2 r vss vss nmos_lvt l=20n nfin=1
Npiks2 kt2 r vdd vdd pmos_lvt l=20n nfin=1
Ntks2 kt2 clkd t2 vss nmos_lvt l=20n nfin=1
Nptks2 kt2 clkb t2 vdd pmos_lvt l=20n nfin=1
Nir rb r vss vss nmos_lvt l=20n nfin=1
Npir rb r vdd vdd pmos_lvt l=20n nfin=1

* charge steering
* three inverters hold the steering back until the reset strobe of the other capacitor has ended
Nbq3 qd1 qb vss vss nmos_lvt l=20n nfin=1
Npbq3 qd1 qb vdd vdd pmos_lvt l=20n nfin=1
Nbq4 qd2 qd1 vss vss nmos_lvt l=20n nfin=1
Npbq4 qd2 qd1 vdd vdd pmos_lvt l=20n nfin=1
Nbq1 qx qd2 vss vss nmos_lvt l=20n nfin=2
Npbq1 qx qd2 vdd vdd pmos_lvt l=20n nfin=2
Nbq2 qxb qx vss vss nmos_lvt l=20n nfin=2
Npbq2 qxb qx vdd vdd pmos_lvt l=20n nfin=2

* transfer and reset strobes, each an and of q, r and one phase, so neither can glitch at an edge
Nn1sha shab qb sha1 vss nmos_lvt l=20n nfin=1
Nn2sha sha1 r sha2 vss nmos_lvt l=20n nfin=1
Nn3sha sha2 ph1 vss vss nmos_lvt l=20n nfin=1
Np1sha shab qb vdd vdd pmos_lvt l=20n nfin=1
Np2sha shab r vdd vdd pmos_lvt l=20n nfin=1
Np3sha shab ph1 vdd vdd pmos_lvt l=20n nfin=1
Nisha sha shab vss vss nmos_lvt l=20n nfin=1
Npisha sha shab vdd vdd pmos_lvt l=20n nfin=1
Nn1rsa rsab qb rsa1 vss nmos_lvt l=20n nfin=1
Nn2rsa rsa1 rb rsa2 vss nmos_lvt l=20n nfin=1
Nn3rsa rsa2 ph2 vss vss nmos_lvt l=20n nfin=1
Np1rsa rsab qb vdd vdd pmos_lvt l=20n nfin=1
Np2rsa rsab rb vdd vdd pmos_lvt l=20n nfin=1
Np3rsa rsab ph2 vdd vdd pmos_lvt l=20n nfin=1
Nirsa rsa rsab vss vss nmos_lvt l=20n nfin=1
Npirsa rsa rsab vdd vdd pmos_lvt l=20n nfin=1
Nn1shb shbb q shb1 vss nmos_lvt l=20n nfin=1
Nn2shb shb1 rb shb2 vss nmos_lvt l=20n nfin=1
Nn3shb shb2 ph1 vss vss nmos_lvt l=20n nfin=1
Np1shb shbb q vdd vdd pmos_lvt l=20n nfin=1
Np2shb shbb rb vdd vdd pmos_lvt l=20n nfin=1
Np3shb shbb ph1 vdd vdd pmos_lvt l=20n nfin=1
Nishb shb shbb vss vss nmos_lvt l=20n nfin=1
Npishb shb shbb vdd vdd pmos_lvt l=20n nfin=1
Nn1rsb rsbb q rsb1 vss nmos_lvt l=20n nfin=1
Nn2rsb rsb1 r rsb2 vss nmos_lvt l=20n nfin=1
Nn3rsb rsb2 ph2 vss vss nmos_lvt l=20n nfin=1
Np1rsb rsbb q vdd vdd pmos_lvt l=20n nfin=1
Np2rsb rsbb r vdd vdd pmos_lvt l=20n nfin=1
Np3rsb rsbb ph2 vdd vdd pmos_lvt l=20n nfin=1
Nirsb rsb rsbb vss vss nmos_lvt l=20n nfin=1
Npirsb rsb rsbb vdd vdd pmos_lvt l=20n nfin=1

* reference device
Nref x vbpi vdd vdd pmos_lvt l=40n nfin=4

* sampling capacitors
* each takes the whole reference current for one full period, rising edge to rising edge,
* so the reference duty cycle never enters the charge I_s*T. long, narrow switches keep the
* leakage at 125 C small against the 12 uA of the slowest case
Ncha x qx ca vss nmos_lvt l=40n nfin=2
Npcha x qxb ca vdd pmos_lvt l=40n nfin=2
Nchb x qxb cb vss nmos_lvt l=40n nfin=2
Npchb x qx cb vdd pmos_lvt l=40n nfin=2
Csa ca vss {100f*cscale}
Csb cb vss {100f*cscale}
* in the next high phase the capacitor meets the virtual ground at vctl and leaves
* I_s*T - C_s*vctl on the integrator, then it is emptied in the low phase. four fins empty
* it fully at ss and -40 C, where a residue gave the loop a memory of two periods
Ntra ca sha vg vss nmos_lvt l=20n nfin=4
Nptra ca shab vg vdd pmos_lvt l=20n nfin=4
Ntrb cb shb vg vss nmos_lvt l=20n nfin=4
Nptrb cb shbb vg vdd pmos_lvt l=20n nfin=4
Nrsa ca rsa vss vss nmos_lvt l=20n nfin=4
Nrsb cb rsb vss vss nmos_lvt l=20n nfin=4

* integrator
* vctl reaches the block only at this gate, so the block draws no current from the loop
* capacitor. the tail hangs from vhi to keep its headroom with the inputs at vlo
Nm1 d1 vctl tail vss nmos_lvt l=40n nfin=16
Nm2 o1 vg tail vss nmos_lvt l=40n nfin=16
* wide loads stay saturated with o1 near 0.55 V, where it sits at vhi
Npl1 d1 d1 vdd vdd pmos_lvt l=40n nfin=24
Npl2 o1 d1 vdd vdd pmos_lvt l=40n nfin=24
Nt tail vhi vss vss nmos_lvt l=40n nfin=16
Cfb o1 vg {50f*cscale}

* flying capacitor
* it takes the integrator voltage o1 - vg in the high phase and sets it above vmid on the
* driver gate g in the low phase. vg follows vctl, so a control step reaches the current
* only through the next measurement, without a kick. g is held by 50 fF and the gates
* between updates, and the flying capacitor is ten times that, so each update is nearly
* complete and the switch charge is small on g
Nfh1 o1 ph1 ht vss nmos_lvt l=20n nfin=2
Npfh1 o1 ph1b ht vdd pmos_lvt l=20n nfin=2
Nfh2 vg ph1 hb vss nmos_lvt l=20n nfin=2
Npfh2 vg ph1b hb vdd pmos_lvt l=20n nfin=2
Nfh3 g ph2 ht vss nmos_lvt l=20n nfin=2
Npfh3 g ph2b ht vdd pmos_lvt l=20n nfin=2
Nfh4 vmid ph2 hb vss nmos_lvt l=20n nfin=2
Npfh4 vmid ph2b hb vdd pmos_lvt l=20n nfin=2
Ch ht hb {500f*cscale}
Cg g vss {50f*cscale}
Cp o1 vss {10f*cscale}

* wake-up hold
* two flops count the rising edges after en. until the second, vg and o1 are held at vctl
* and g at vmid, so the partial first period and the slewing bias nodes are never taken
* as a measurement. the flops clear while en is low, without any static current
Ntw1 en clkb wm1 vss nmos_lvt l=20n nfin=1
Nptw1 en clkd wm1 vdd pmos_lvt l=20n nfin=1
Niw1 wm1b wm1 vss vss nmos_lvt l=20n nfin=1
Npiw1 wm1b wm1 vdd vdd pmos_lvt l=20n nfin=1
Nikw1 wk1 wm1b vss vss nmos_lvt l=20n nfin=1
Npikw1 wk1 wm1b vdd vdd pmos_lvt l=20n nfin=1
Ntkw1 wk1 clkd wm1 vss nmos_lvt l=20n nfin=1
Nptkw1 wk1 clkb wm1 vdd pmos_lvt l=20n nfin=1
Ntsw1 wm1b clkd wt1 vss nmos_lvt l=20n nfin=1
Nptsw1 wm1b clkb wt1 vdd pmos_lvt l=20n nfin=1
Nisw1 w1 wt1 vss vss nmos_lvt l=20n nfin=1
Npisw1 w1 wt1 vdd vdd pmos_lvt l=20n nfin=1
Niksw1 wkt1 w1 vss vss nmos_lvt l=20n nfin=1
Npiksw1 wkt1 w1 vdd vdd pmos_lvt l=20n nfin=1
Ntksw1 wkt1 clkb wt1 vss nmos_lvt l=20n nfin=1
Nptksw1 wkt1 clkd wt1 vdd pmos_lvt l=20n nfin=1
Nrw1 wt1 en vdd vdd pmos_lvt l=20n nfin=1
Ntw2 w1 clkb wm2 vss nmos_lvt l=20n nfin=1
Nptw2 w1 clkd wm2 vdd pmos_lvt l=20n nfin=1
Niw2 wm2b wm2 vss vss nmos_lvt l=20n nfin=1
Npiw2 wm2b wm2 vdd vdd pmos_lvt l=20n nfin=1
Nikw2 wk2 wm2b vss vss nmos_lvt l=20n nfin=1
Npikw2 wk2 wm2b vdd vdd pmos_lvt l=20n nfin=1
Ntkw2 wk2 clkd wm2 vss nmos_lvt l=20n nfin=1
Nptkw2 wk2 clkb wm2 vdd pmos_lvt l=20n nfin=1
Ntsw2 wm2b clkd wt2 vss nmos_lvt l=20n nfin=1
Nptsw2 wm2b clkb wt2 vdd pmos_lvt l=20n nfin=1
Nisw2 w2 wt2 vss vss nmos_lvt l=20n nfin=1
Npisw2 w2 wt2 vdd vdd pmos_lvt l=20n nfin=1
Niksw2 wkt2 w2 vss vss nmos_lvt l=20n nfin=1
Npiksw2 wkt2 w2 vdd vdd pmos_lvt l=20n nfin=1
Ntksw2 wkt2 clkb wt2 vss nmos_lvt l=20n nfin=1
Nptksw2 wkt2 clkd wt2 vdd pmos_lvt l=20n nfin=1
Nrw2 wt2 en vdd vdd pmos_lvt l=20n nfin=1
Niw2b w2b w2 vss vss nmos_lvt l=20n nfin=1
Npiw2b w2b w2 vdd vdd pmos_lvt l=20n nfin=1
Nvgp vctl w2b vg vss nmos_lvt l=20n nfin=8
Npvgp vctl w2 vg vdd pmos_lvt l=20n nfin=8
No1p vctl w2b o1 vss nmos_lvt l=20n nfin=4
Npo1p vctl w2 o1 vdd pmos_lvt l=20n nfin=4
Ngp vmid w2b g vss nmos_lvt l=20n nfin=4
Npgp vmid w2 g vdd pmos_lvt l=20n nfin=4

* gate drivers
* 3 kohm in the source makes the current nearly linear in g, so one measurement corrects
* most of an error at every corner. the second driver is a 4x copy that charges the
* stage gates, so their load never enters the loop
Ncs vbpi g ncs vss nmos_lvt l=40n nfin=8
Rcs ncs vss {3k*rscale}
Npd vbpi vbpi vdd vdd pmos_lvt l=40n nfin=4
Ncs2 vbpx g ncs2 vss nmos_lvt l=40n nfin=32
Rcs2 ncs2 vss {750*rscale}
Npd2 vbpx vbpx vdd vdd pmos_lvt l=40n nfin=16

* output filter against the switch charge on g
Rf vbpx vbp {2k*rscale}
Cbp vbp vdd {100f*cscale}

* nmos bias
* copy and diode at twice the reference carry 2 I_s, so vbn slews onto the line gates
* within a cycle; the diode keeps the current density of the line starve devices
Nc vbn vbp vdd vdd pmos_lvt l=40n nfin=8
Nd vbn vbn vss vss nmos_lvt l=40n nfin=8
Cbn vbn vss {100f*cscale}

* pump bias, k1 = 3/4 of the reference device, because the resized line has a static slope
* near 4 ps/mV at the lock point and a full copy put the gain per cycle near 0.28
Ni ibias vbp vdd vdd pmos_lvt l=40n nfin=3

* shutdown
Noff1 o1 enb vss vss nmos_lvt l=20n nfin=1
Noffg g enb vss vss nmos_lvt l=20n nfin=1
Noff2 vbpi en vdd vdd pmos_lvt l=20n nfin=1
Noff3 vbp en vdd vdd pmos_lvt l=20n nfin=1
Noff5 vbpx en vdd vdd pmos_lvt l=20n nfin=1
Noff4 vbn enb vss vss nmos_lvt l=20n nfin=1


Cw_enb enb vss {cwire*cscale}
Cw_top top vss {cwire*cscale}
Cw_clkb clkb vss {cwire*cscale}
Cw_clkd clkd vss {cwire*cscale}
Cw_s1 s1 vss {cwire*cscale}
Cw_s2 s2 vss {cwire*cscale}
Cw_a1 a1 vss {cwire*cscale}
Cw_a2 a2 vss {cwire*cscale}
Cw_ph1 ph1 vss {cwire*cscale}
Cw_ph1b ph1b vss {cwire*cscale}
Cw_ph2 ph2 vss {cwire*cscale}
Cw_ph2b ph2b vss {cwire*cscale}
Cw_m1 m1 vss {cwire*cscale}
Cw_m1b m1b vss {cwire*cscale}
Cw_k1 k1 vss {cwire*cscale}
Cw_t1 t1 vss {cwire*cscale}
Cw_kt1 kt1 vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_qb qb vss {cwire*cscale}
Cw_m2 m2 vss {cwire*cscale}
Cw_m2b m2b vss {cwire*cscale}
Cw_k2 k2 vss {cwire*cscale}
Cw_t2 t2 vss {cwire*cscale}
Cw_kt2 kt2 vss {cwire*cscale}
Cw_r r vss {cwire*cscale}
Cw_rb rb vss {cwire*cscale}
Cw_qx qx vss {cwire*cscale}
Cw_qd1 qd1 vss {cwire*cscale}
Cw_qd2 qd2 vss {cwire*cscale}
Cw_qxb qxb vss {cwire*cscale}
Cw_sha sha vss {cwire*cscale}
Cw_shab shab vss {cwire*cscale}
Cw_rsa rsa vss {cwire*cscale}
Cw_rsab rsab vss {cwire*cscale}
Cw_shb shb vss {cwire*cscale}
Cw_shbb shbb vss {cwire*cscale}
Cw_rsb rsb vss {cwire*cscale}
Cw_rsbb rsbb vss {cwire*cscale}
Cw_x x vss {cwire*cscale}
Cw_ca ca vss {cwire*cscale}
Cw_cb cb vss {cwire*cscale}
Cw_vg vg vss {cwire*cscale}
Cw_d1 d1 vss {cwire*cscale}
Cw_o1 o1 vss {cwire*cscale}
Cw_ht ht vss {cwire*cscale}
Cw_hb hb vss {cwire*cscale}
Cw_g g vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_wm1 wm1 vss {cwire*cscale}
Cw_wm1b wm1b vss {cwire*cscale}
Cw_wk1 wk1 vss {cwire*cscale}
Cw_wt1 wt1 vss {cwire*cscale}
Cw_w1 w1 vss {cwire*cscale}
Cw_wkt1 wkt1 vss {cwire*cscale}
Cw_wm2 wm2 vss {cwire*cscale}
Cw_wm2b wm2b vss {cwire*cscale}
Cw_wk2 wk2 vss {cwire*cscale}
Cw_wt2 wt2 vss {cwire*cscale}
Cw_w2 w2 vss {cwire*cscale}
Cw_wkt2 wkt2 vss {cwire*cscale}
Cw_w2b w2b vss {cwire*cscale}
Cw_ncs ncs vss {cwire*cscale}
Cw_vbpi vbpi vss {cwire*cscale}
Cw_vbpx vbpx vss {cwire*cscale}
Cw_ncs2 ncs2 vss {cwire*cscale}
Cw_sha1 sha1 vss {cwire*cscale}
Cw_sha2 sha2 vss {cwire*cscale}
Cw_rsa1 rsa1 vss {cwire*cscale}
Cw_rsa2 rsa2 vss {cwire*cscale}
Cw_shb1 shb1 vss {cwire*cscale}
Cw_shb2 shb2 vss {cwire*cscale}
Cw_rsb1 rsb1 vss {cwire*cscale}
Cw_rsb2 rsb2 vss {cwire*cscale}
.ends bias
