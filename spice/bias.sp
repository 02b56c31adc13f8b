.subckt bias vctl clk en vbn vbp ibias vlo vmid vhi vdd vss

* enable buffer
* en meets one single-fin gate pair, so the pin is a light load. the wide preset switches
* and the wake flops' inputs take the buffered copy
Nie ena en vss vss nmos_lvt l=20n nfin=1
Npie ena en vdd vdd pmos_lvt l=20n nfin=1
* two fins drive the preset switches, the flop inputs and the complement
Nix enx ena vss vss nmos_lvt l=20n nfin=2
Npix enx ena vdd vdd pmos_lvt l=20n nfin=2
* two fins for the ladder header and the enb switches
Nib enb enx vss vss nmos_lvt l=20n nfin=2
Npib enb enx vdd vdd pmos_lvt l=20n nfin=2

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
* the series resistor slows the input edge. at ff the reference buffer and this inverter
* swung 0.4 V within one 4 ps step and the line bench stopped on its time step
* (doc/failures/line-ff-clock-edge-stall.md)
Rclk clk clki {2k*rscale}
* eight fins, because a smaller input inverter left unloaded stalled the fast corner on its time step
Nic clkb clki vss vss nmos_lvt l=20n nfin=8
Npic clkb clki vdd vdd pmos_lvt l=20n nfin=8
* two fins drive the flops and the phase gates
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
* switch gates of the flying capacitors
* each phase comes through two inverters and its complement through a pass gate and one
* inverter, so both halves of every switch let go together and their channel charges cancel.
* with the complement taken from the phase's own input, the pmos halves let go 20 ps early
* and lifted the held gate by 2.4 mV at every swap. two fins drive the 48 switch fins
Ni1 a1x a1 vss vss nmos_lvt l=20n nfin=1
Npi1 a1x a1 vdd vdd pmos_lvt l=20n nfin=1
Ni2 ph1 a1x vss vss nmos_lvt l=20n nfin=2
Npi2 ph1 a1x vdd vdd pmos_lvt l=20n nfin=2
* single fins, about the delay of the one-fin inverter beside them
Nd1 a1 vdd a1d vss nmos_lvt l=20n nfin=1
Npd1 a1 vss a1d vdd pmos_lvt l=20n nfin=1
Ni5 ph1b a1d vss vss nmos_lvt l=20n nfin=2
Npi5 ph1b a1d vdd vdd pmos_lvt l=20n nfin=2
Ni3 a2x a2 vss vss nmos_lvt l=20n nfin=1
Npi3 a2x a2 vdd vdd pmos_lvt l=20n nfin=1
Ni4 ph2 a2x vss vss nmos_lvt l=20n nfin=2
Npi4 ph2 a2x vdd vdd pmos_lvt l=20n nfin=2
Nd2 a2 vdd a2d vss nmos_lvt l=20n nfin=1
Npd2 a2 vss a2d vdd pmos_lvt l=20n nfin=1
Ni6 ph2b a2d vss vss nmos_lvt l=20n nfin=2
Npi6 ph2b a2d vdd vdd pmos_lvt l=20n nfin=2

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

* ramp steering
* three inverters hold the steering back until the reset strobe of the other capacitor has ended
Nbq3 qd1 qb vss vss nmos_lvt l=20n nfin=1
Npbq3 qd1 qb vdd vdd pmos_lvt l=20n nfin=1
Nbq4 qd2 qd1 vss vss nmos_lvt l=20n nfin=1
Npbq4 qd2 qd1 vdd vdd pmos_lvt l=20n nfin=1
Nbq1 qx qd2 vss vss nmos_lvt l=20n nfin=2
Npbq1 qx qd2 vdd vdd pmos_lvt l=20n nfin=2
Nbq2 qxb qx vss vss nmos_lvt l=20n nfin=2
Npbq2 qxb qx vdd vdd pmos_lvt l=20n nfin=2

* dump and reset strobes
* each is an and of q, r and one phase, so neither can glitch at an edge. the dumps also
* wait for w2, so nothing reaches the integrator while the replica presets the held gate
Nn1sha shab qb sha1 vss nmos_lvt l=20n nfin=1
Nn2sha sha1 r sha2 vss nmos_lvt l=20n nfin=1
Nn3sha sha2 ph1 sha3 vss nmos_lvt l=20n nfin=1
Nn4sha sha3 w2 vss vss nmos_lvt l=20n nfin=1
Np1sha shab qb vdd vdd pmos_lvt l=20n nfin=1
Np2sha shab r vdd vdd pmos_lvt l=20n nfin=1
Np3sha shab ph1 vdd vdd pmos_lvt l=20n nfin=1
Np4sha shab w2 vdd vdd pmos_lvt l=20n nfin=1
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
Nn3shb shb2 ph1 shb3 vss nmos_lvt l=20n nfin=1
Nn4shb shb3 w2 vss vss nmos_lvt l=20n nfin=1
Np1shb shbb q vdd vdd pmos_lvt l=20n nfin=1
Np2shb shbb rb vdd vdd pmos_lvt l=20n nfin=1
Np3shb shbb ph1 vdd vdd pmos_lvt l=20n nfin=1
Np4shb shbb w2 vdd vdd pmos_lvt l=20n nfin=1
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

* ramp device
* a copy of the stage starve device at its current density (128 fins carry 32 I_s), so I_s
* is the starve current over 32. it sees vbi only at its gate
Nramp x vbi vdd vdd pmos_lvt l=40n nfin=4

* ramp capacitors
* each takes the ramp current for one full period, rising edge to rising edge, so the
* reference duty cycle never enters the charge I_s*T. the steering gates are wide, because
* their drop at 25 uA adds to the ramp device's drain at the top of the range
Ncha x qx ca vss nmos_lvt l=20n nfin=8
Npcha x qxb ca vdd pmos_lvt l=20n nfin=8
Nchb x qxb cb vss nmos_lvt l=20n nfin=8
Npchb x qx cb vdd pmos_lvt l=20n nfin=8
Csa ca vss {100f*cscale}
Csb cb vss {100f*cscale}
* in the next high phase the capacitor meets the virtual ground at vctl and leaves
* I_s*T - C_s*vctl on the integrator, then it is emptied in the low phase. the dump gates
* settle it well within the high phase, where a residue gives the loop a memory of two periods
Ntra ca sha vg vss nmos_lvt l=20n nfin=8
Nptra ca shab vg vdd pmos_lvt l=20n nfin=8
Ntrb cb shb vg vss nmos_lvt l=20n nfin=8
Nptrb cb shbb vg vdd pmos_lvt l=20n nfin=8
Nrsa ca rsa vss vss nmos_lvt l=20n nfin=4
Nrsb cb rsb vss vss nmos_lvt l=20n nfin=4

* integrator
* vctl reaches the block only at this gate and at the replica's, so the block draws no
* current from the loop capacitor. the tail hangs from vhi and runs near the edge of triode
* at vlo, so it is wide enough to settle the dump of a full ramp capacitor within the high phase
Nm1 d1 vctl tail vss nmos_lvt l=40n nfin=64
Nm2 o1 vg tail vss nmos_lvt l=40n nfin=64
* wide loads take o1 up to about 0.52 V at ss, still short of what vhi needs there
Npl1 d1 d1 vdd vdd pmos_lvt l=40n nfin=128
Npl2 o1 d1 vdd vdd pmos_lvt l=40n nfin=128
Nt tail vhi vss vss nmos_lvt l=40n nfin=96
* the trim per period. at 300 fF the trim rang at ff for more than ten cycles from the
* replica start, a larger one slows the wake at ss
Cfb o1 vg {450f*cscale}

* flying capacitors
* each takes the integrator voltage o1 - vg in one phase and sets the held gate g that far
* above the replica gate vrp in the other, so g is always held by one of them. a single
* capacitor left g floating for half a period, and the charge of its switch moved the stage
* current by 2% between the phases. vg follows vctl, so a control step reaches g only
* through the replica and the next measurement. each capacitor comes back to the summing
* node with the value it gave g, which damps the trim. with the bottom plates on a buffered
* copy of vctl instead, the trim rang with a period of some eight cycles
Nfa1 o1 ph1 hta vss nmos_lvt l=20n nfin=12
Npfa1 o1 ph1b hta vdd pmos_lvt l=20n nfin=12
Nfa2 vg ph1 hba vss nmos_lvt l=20n nfin=12
Npfa2 vg ph1b hba vdd pmos_lvt l=20n nfin=12
Nfa3 g ph2 hta vss nmos_lvt l=20n nfin=12
Npfa3 g ph2b hta vdd pmos_lvt l=20n nfin=12
Nfa4 vrp ph2 hba vss nmos_lvt l=20n nfin=12
Npfa4 vrp ph2b hba vdd pmos_lvt l=20n nfin=12
Cha hta hba {150f*cscale}
Nfb1 o1 ph2 htb vss nmos_lvt l=20n nfin=12
Npfb1 o1 ph2b htb vdd pmos_lvt l=20n nfin=12
Nfb2 vg ph2 hbb vss nmos_lvt l=20n nfin=12
Npfb2 vg ph2b hbb vdd pmos_lvt l=20n nfin=12
Nfb3 g ph1 htb vss nmos_lvt l=20n nfin=12
Npfb3 g ph1b htb vdd pmos_lvt l=20n nfin=12
Nfb4 vrp ph1 hbb vss nmos_lvt l=20n nfin=12
Npfb4 vrp ph1b hbb vdd pmos_lvt l=20n nfin=12
Chb htb hbb {150f*cscale}
* the held gate, with the gates of both output devices. 30 fF, down from 60 fF when the
* second device came, keeps the ff wake at 9 cycles
Cg g vss {30f*cscale}

* output device and diode
* the output device and diode carry the stage starve current, 32 I_s, at the stage's own
* density. the ramp device, the nmos copy and the pump bias take their gates from this diode
* 100 ohm in its source takes up about as much of the gate drive as the device itself at
* vlo, so the trim per period moves less with temperature and vctl
Ncs vbi g ncs vss nmos_lvt l=40n nfin=256
Rcs ncs vss {100*rscale}
Npd vbi vbi vdd vdd pmos_lvt l=40n nfin=128

* stage gate copy
* a second output device and diode, both matched to the pair above, drive the stage gates.
* the stages' gate charge kicks vbp at every edge, and the input buffers, replica and dummy
* stages add kicks off the line's T/9 rhythm. on the shared diode these reached the ramp
* device, and 2 pF there slowed the trim so the ff wake rose to 12 cycles. here the
* capacitor filters vbp alone and the trim never sees it
Ncso vbp g ncso vss nmos_lvt l=40n nfin=256
Rcso ncso vss {100*rscale}
Npdo vbp vbp vdd vdd pmos_lvt l=40n nfin=128
Cdp vbp vdd {2p*cscale}

* replica
* vctl across 25 kohm gives the current near C_s*f_ref*vctl between 300 and 500 MHz. the
* replica diode is a 1/32 copy of the output device, so vrp is the held gate's preset
Nr1 e1 vr rtail vss nmos_lvt l=40n nfin=8
Nr2 pg vctl rtail vss nmos_lvt l=40n nfin=8
Npr1 e1 e1 vdd vdd pmos_lvt l=40n nfin=8
Npr2 pg e1 vdd vdd pmos_lvt l=40n nfin=8
Nrt rtail vhi vss vss nmos_lvt l=40n nfin=16
* dominant pole of the replica loop, well below the pole of vr (25 kohm, 4 fF)
Cpg pg vdd {200f*cscale}
* a second half held at vss in standby shares its charge on enable, so pg starts near
* 0.5 vdd instead of slewing down from vdd
Cpp pgp vss {200f*cscale}
Nppd pgp enb vss vss nmos_lvt l=20n nfin=2
Nppn pgp enx pg vss nmos_lvt l=20n nfin=4
Nppp pgp enb pg vdd pmos_lvt l=20n nfin=4
Nq1 vr pg vdd vdd pmos_lvt l=40n nfin=4
Rrep vr vss {25k*rscale}
* four times I_s into a 32-fin diode, the output device's density, so vrp charges the
* held gate within a nanosecond on wake
Nq2 vrp pg vdd vdd pmos_lvt l=40n nfin=16
Nrd vrp vrp nrd vss nmos_lvt l=40n nfin=32
Rrd nrd vss {800*rscale}
* takes the bottom plate charge of the flying capacitors at each phase. it is held at vdd
* in standby and shares its charge on enable, so vrp and g start a little above their
* settled level, from which the diode pulls them down within a few hundred picoseconds
Cvp vpp vss {200f*cscale}
Nvpu vpp enx vdd vdd pmos_lvt l=20n nfin=2
Nvpn vpp enx vrp vss nmos_lvt l=20n nfin=8
Nvpp vpp enb vrp vdd pmos_lvt l=20n nfin=8

* wake preset
* two flops count the rising edges after en. until the second, the integrator is shorted
* (o1 = vg = vctl, no trim) and g is tied to vrp. the flops clear while en is low
Ntw1 enx clkb wm1 vss nmos_lvt l=20n nfin=1
Nptw1 enx clkd wm1 vdd pmos_lvt l=20n nfin=1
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
Nrw1 wt1 enx vdd vdd pmos_lvt l=20n nfin=1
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
Nrw2 wt2 enx vdd vdd pmos_lvt l=20n nfin=1
Niw2b w2b w2 vss vss nmos_lvt l=20n nfin=1
Npiw2b w2b w2 vdd vdd pmos_lvt l=20n nfin=1
Nzo o1 w2b vg vss nmos_lvt l=20n nfin=4
Npzo o1 w2 vg vdd pmos_lvt l=20n nfin=4
Ngp vrp w2b g vss nmos_lvt l=20n nfin=8
Npgp vrp w2 g vdd pmos_lvt l=20n nfin=8

* nmos bias
* copy and diode carry the stage starve current, so vbn is as stiff as vbp; the diode
* keeps the current density of the line starve devices
Nc vbn vbi vdd vdd pmos_lvt l=40n nfin=128
Nd vbn vbn vss vss nmos_lvt l=40n nfin=128
* takes the stage kicks on vbn as Cdp does on vbp
Cdn vbn vss {2p*cscale}

* pump bias, k1 = 1 with a copy of the ramp device
Ni ibias vbi vdd vdd pmos_lvt l=40n nfin=4

* shutdown, single fins since they only hold nodes
Noff1 o1 enb vss vss nmos_lvt l=20n nfin=1
Noffg g enb vss vss nmos_lvt l=20n nfin=1
Noffv vrp enb vss vss nmos_lvt l=20n nfin=1
Noffp pg enx vdd vdd pmos_lvt l=20n nfin=1
Noff3 vbi enx vdd vdd pmos_lvt l=20n nfin=1
Noff5 vbp enx vdd vdd pmos_lvt l=20n nfin=1
Noff4 vbn enb vss vss nmos_lvt l=20n nfin=1

Cw_ena ena vss {cwire*cscale}
Cw_enx enx vss {cwire*cscale}
Cw_enb enb vss {cwire*cscale}
Cw_top top vss {cwire*cscale}
Cw_clki clki vss {cwire*cscale}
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
Cw_a1x a1x vss {cwire*cscale}
Cw_a1d a1d vss {cwire*cscale}
Cw_a2x a2x vss {cwire*cscale}
Cw_a2d a2d vss {cwire*cscale}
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
Cw_sha1 sha1 vss {cwire*cscale}
Cw_sha2 sha2 vss {cwire*cscale}
Cw_sha3 sha3 vss {cwire*cscale}
Cw_rsa1 rsa1 vss {cwire*cscale}
Cw_rsa2 rsa2 vss {cwire*cscale}
Cw_shb1 shb1 vss {cwire*cscale}
Cw_shb2 shb2 vss {cwire*cscale}
Cw_shb3 shb3 vss {cwire*cscale}
Cw_rsb1 rsb1 vss {cwire*cscale}
Cw_rsb2 rsb2 vss {cwire*cscale}
Cw_x x vss {cwire*cscale}
Cw_ca ca vss {cwire*cscale}
Cw_cb cb vss {cwire*cscale}
Cw_vg vg vss {cwire*cscale}
Cw_d1 d1 vss {cwire*cscale}
Cw_o1 o1 vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_hta hta vss {cwire*cscale}
Cw_hba hba vss {cwire*cscale}
Cw_htb htb vss {cwire*cscale}
Cw_hbb hbb vss {cwire*cscale}
Cw_g g vss {cwire*cscale}
Cw_e1 e1 vss {cwire*cscale}
Cw_pg pg vss {cwire*cscale}
Cw_rtail rtail vss {cwire*cscale}
Cw_vr vr vss {cwire*cscale}
Cw_vrp vrp vss {cwire*cscale}
Cw_ncs ncs vss {cwire*cscale}
Cw_ncso ncso vss {cwire*cscale}
Cw_vbi vbi vss {cwire*cscale}
Cw_nrd nrd vss {cwire*cscale}
Cw_vpp vpp vss {cwire*cscale}
Cw_pgp pgp vss {cwire*cscale}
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
.ends bias
