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

* non-overlapping phases, minimum devices
Nic clkb clk vss vss nmos_lvt l=20n nfin=1
Npic clkb clk vdd vdd pmos_lvt l=20n nfin=1
Nna1 a1 clkb vss vss nmos_lvt l=20n nfin=1
Nnb1 a1 ph2 vss vss nmos_lvt l=20n nfin=1
Npna1 s1 clkb vdd vdd pmos_lvt l=20n nfin=2
Npnb1 a1 ph2 s1 vdd pmos_lvt l=20n nfin=2
Nna2 a2 clk vss vss nmos_lvt l=20n nfin=1
Nnb2 a2 ph1 vss vss nmos_lvt l=20n nfin=1
Npna2 s2 clk vdd vdd pmos_lvt l=20n nfin=2
Npnb2 a2 ph1 s2 vdd pmos_lvt l=20n nfin=2
* two fins drive the switch gates of both sampling capacitors
Ni1 ph1b a1 vss vss nmos_lvt l=20n nfin=1
Npi1 ph1b a1 vdd vdd pmos_lvt l=20n nfin=1
Ni2 ph1 ph1b vss vss nmos_lvt l=20n nfin=2
Npi2 ph1 ph1b vdd vdd pmos_lvt l=20n nfin=2
Ni3 ph2b a2 vss vss nmos_lvt l=20n nfin=1
Npi3 ph2b a2 vdd vdd pmos_lvt l=20n nfin=1
Ni4 ph2 ph2b vss vss nmos_lvt l=20n nfin=2
Npi4 ph2 ph2b vdd vdd pmos_lvt l=20n nfin=2

* switched-capacitor resistor
* C_s is split in two halves sampled on opposite phases, so the charge is drawn twice per cycle in half-size packets
Csa sa vss {50f*cscale}
Csb sb vss {50f*cscale}
* transmission gates pass x anywhere in 0.28..0.52 V and settle 50 fF well inside a phase
Nta x ph1 sa vss nmos_lvt l=20n nfin=4
Npta x ph1b sa vdd pmos_lvt l=20n nfin=4
Nda sa ph2 vss vss nmos_lvt l=20n nfin=2
Ntb x ph2 sb vss nmos_lvt l=20n nfin=4
Nptb x ph2b sb vdd pmos_lvt l=20n nfin=4
Ndb sb ph1 vss vss nmos_lvt l=20n nfin=2
* x is kept small on purpose. the reference current also charges this capacitor, so
* with 1 pF a 40 mV step of vctl pulled the line current 60% past its final value for
* two cycles and the closed loop rang. at 100 fF the current settles within a cycle and
* the larger sampling ripple is filtered at o1 and on vbp instead
* it is split, and the 40 fF part is held at vdd while en is low. on enable the two
* parts share charge, so x starts near 0.4 vdd, just under vlo, instead of slewing up from ground
Cf x vss {60f*cscale}
Cfp xp vss {40f*cscale}
* wide precharge device fills the capacitor within a nanosecond of en falling
Npxp xp en vdd vdd pmos_lvt l=20n nfin=16
Nxp x en xp vss nmos_lvt l=20n nfin=8
Npxp2 x enb xp vdd pmos_lvt l=20n nfin=8

* reference device
Nref x vbpi vdd vdd pmos_lvt l=40n nfin=4

* error amplifier
* wide input pair and wide loads run in weak inversion, so the pair stays saturated over vctl = 0.28 to 0.52 V
Nm1 d1 vctl tail vss nmos_lvt l=40n nfin=16
Nm2 o1 x tail vss nmos_lvt l=40n nfin=16
Npl1 d1 d1 vdd vdd pmos_lvt l=40n nfin=6
Npl2 o1 d1 vdd vdd pmos_lvt l=40n nfin=6
* tail biased from the mid tap, so it drops out with the ladder when en is low
Nt tail vmid vss vss nmos_lvt l=40n nfin=2
* series zero against the pole of x
* the compensation capacitor is split the same way, so oz starts at 0.4 vdd, close to
* the settled o1. rz times the 200 fF is kept near 10 ns, because a slower zero left the
* line current creeping for some 50 ns after wake and the locked loop tracked the creep
Rz o1 oz {50k*rscale}
Cc oz vss {120f*cscale}
Ccp ozp vss {80f*cscale}
* dominant pole for the sampling ripple of the small x
Cp o1 vss {30f*cscale}
* a second part held at vdd while en is low brings o1 near its settled level on enable,
* so the driver turns on at once instead of waiting for the tail to slew o1 from ground
* 25 fF against about 40 fF at o1 gives some 0.45 vdd (settled o1 is 0.31 to 0.52 vdd)
Cpp o1p vss {25f*cscale}
* two fins fill 25 fF well within the standby time
Npo1p o1p en vdd vdd pmos_lvt l=20n nfin=2
* two fins share the charge within 0.3 ns
No1p o1 en o1p vss nmos_lvt l=20n nfin=2
Npo1p2 o1 enb o1p vdd pmos_lvt l=20n nfin=2
Npozp ozp en vdd vdd pmos_lvt l=20n nfin=16
Nozp oz en ozp vss nmos_lvt l=20n nfin=8
Npozp2 oz enb ozp vdd pmos_lvt l=20n nfin=8

* gate driver
* the diode carries twice I_s, so vbpi is a low impedance node (about 2 kohm) that
* charges the line starve gates in a nanosecond. driver and diode keep the current
* density of the former 2-fin and 1-fin pair, so o1 and vbpi sit where they did
Ncs vbpi o1 vss vss nmos_lvt l=40n nfin=256
Npd vbpi vbpi vdd vdd pmos_lvt l=40n nfin=128

* output filter
* the output stage (driver, diode, filter, bypass and nmos copy) is scaled by 16 for the
* 16-times stage, with the filter resistors at a sixteenth, as an interim until the
* bias is rebuilt for the new gate load
* two sections, because one section slow enough to hold the ripple at 1 GHz would not
* settle the line gates (about 5 pF) within the wake-up time
Rf1 vbpi vbf {250*rscale}
Cbf vbf vdd {4p*cscale}
Rf vbf vbp {250*rscale}
Cbp vbp vdd {4p*cscale}

* wake bypass
* the two filter sections settle vbp with about a 4 ns time constant, so vbpi is tied to
* vbp for 7 to 9 ns after enable. the timer ramps r through 200 kohm and the inverter turns
* the bypass off sharply, because a decaying gate left it off within a nanosecond at -40 C
* reset within a nanosecond in standby
Nwr r enb vss vss nmos_lvt l=20n nfin=2
Rw r en {200k*rscale}
Ct r vss {50f*cscale}
Nwi w r vss vss nmos_lvt l=20n nfin=1
Npwi w r vdd vdd pmos_lvt l=20n nfin=1
* the former two fins scaled by 16, because a wider bypass passed the wake undershoot of vbpi
* to the line (+35% at ss, -40 C)
Nbyp vbpi w vbp vss nmos_lvt l=20n nfin=32

* nmos bias
* copy and diode at twice the reference carry 2 I_s, so vbn slews onto the line gates
* within a cycle; the diode keeps the current density of the line starve devices
Nc vbn vbp vdd vdd pmos_lvt l=40n nfin=128
Nd vbn vbn vss vss nmos_lvt l=40n nfin=128
Cbn vbn vss {1.6p*cscale}

* pump bias, k1 = 1 with a copy of the reference device. left at the former size, so
* the pump carries a sixteenth of its former share of the starve current
Ni ibias vbp vdd vdd pmos_lvt l=40n nfin=4

* shutdown, single fins on the small nodes and 16 on the scaled output nodes
Noff1 o1 enb vss vss nmos_lvt l=20n nfin=1
Noff2 vbpi en vdd vdd pmos_lvt l=20n nfin=16
Noff3 vbp en vdd vdd pmos_lvt l=20n nfin=16
Noff5 vbf en vdd vdd pmos_lvt l=20n nfin=16
Noff4 vbn enb vss vss nmos_lvt l=20n nfin=16

Cw_enb enb vss {cwire*cscale}
Cw_top top vss {cwire*cscale}
Cw_clkb clkb vss {cwire*cscale}
Cw_s1 s1 vss {cwire*cscale}
Cw_s2 s2 vss {cwire*cscale}
Cw_a1 a1 vss {cwire*cscale}
Cw_a2 a2 vss {cwire*cscale}
Cw_ph1 ph1 vss {cwire*cscale}
Cw_ph1b ph1b vss {cwire*cscale}
Cw_ph2 ph2 vss {cwire*cscale}
Cw_ph2b ph2b vss {cwire*cscale}
Cw_sa sa vss {cwire*cscale}
Cw_sb sb vss {cwire*cscale}
Cw_x x vss {cwire*cscale}
Cw_d1 d1 vss {cwire*cscale}
Cw_o1 o1 vss {cwire*cscale}
Cw_o1p o1p vss {cwire*cscale}
Cw_w w vss {cwire*cscale}
Cw_r r vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_oz oz vss {cwire*cscale}
Cw_ozp ozp vss {cwire*cscale}
Cw_xp xp vss {cwire*cscale}
Cw_vbpi vbpi vss {cwire*cscale}
Cw_vbf vbf vss {cwire*cscale}
.ends bias
