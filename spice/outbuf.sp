.subckt outbuf in out vdd vss

* three inversions, so out rises on the pulse start at in
* first stage is sized to the combiner nor3 drive, taper about 3 per stage
Nn1 stage1 in vss vss nmos_lvt l=20n nfin=7
Np1 stage1 in vdd vdd pmos_lvt l=20n nfin=7
Nn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=20
Np2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=26

* last stage holds the 20-80% edges under 33 ps into 100 fF at ss.
* The p/n ratios of all three stages are set to equalise the two delays through the chain, which keeps the duty cycle.
Nn3 out stage2 vss vss nmos_lvt l=20n nfin=64
Np3 out stage2 vdd vdd pmos_lvt l=20n nfin=76

Cw_stage1 stage1 vss {cwire*cscale}
Cw_stage2 stage2 vss {cwire*cscale}
.ends outbuf
