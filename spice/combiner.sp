.subckt combiner a1 a2 a3 a4 a5 a6 a7 a8 a9 m1 m2 m3 m4 m5 m6 m7 m8 m9 out vdd vss

* pulse gates
* a sits on the top device, so the pulse start finds the stack node already discharged by m.
* 3-fin nmos set the pulse-start fall and its mismatch, 2-fin pmos only end the pulse
Nna1 pulse1 a1 pulse1_stack vss nmos_lvt l=20n nfin=3
Nnm1 pulse1_stack m1 vss vss nmos_lvt l=20n nfin=3
Npa1 pulse1 a1 vdd vdd pmos_lvt l=20n nfin=2
Npm1 pulse1 m1 vdd vdd pmos_lvt l=20n nfin=2

Nna2 pulse2 a2 pulse2_stack vss nmos_lvt l=20n nfin=3
Nnm2 pulse2_stack m2 vss vss nmos_lvt l=20n nfin=3
Npa2 pulse2 a2 vdd vdd pmos_lvt l=20n nfin=2
Npm2 pulse2 m2 vdd vdd pmos_lvt l=20n nfin=2

Nna3 pulse3 a3 pulse3_stack vss nmos_lvt l=20n nfin=3
Nnm3 pulse3_stack m3 vss vss nmos_lvt l=20n nfin=3
Npa3 pulse3 a3 vdd vdd pmos_lvt l=20n nfin=2
Npm3 pulse3 m3 vdd vdd pmos_lvt l=20n nfin=2

Nna4 pulse4 a4 pulse4_stack vss nmos_lvt l=20n nfin=3
Nnm4 pulse4_stack m4 vss vss nmos_lvt l=20n nfin=3
Npa4 pulse4 a4 vdd vdd pmos_lvt l=20n nfin=2
Npm4 pulse4 m4 vdd vdd pmos_lvt l=20n nfin=2

Nna5 pulse5 a5 pulse5_stack vss nmos_lvt l=20n nfin=3
Nnm5 pulse5_stack m5 vss vss nmos_lvt l=20n nfin=3
Npa5 pulse5 a5 vdd vdd pmos_lvt l=20n nfin=2
Npm5 pulse5 m5 vdd vdd pmos_lvt l=20n nfin=2

Nna6 pulse6 a6 pulse6_stack vss nmos_lvt l=20n nfin=3
Nnm6 pulse6_stack m6 vss vss nmos_lvt l=20n nfin=3
Npa6 pulse6 a6 vdd vdd pmos_lvt l=20n nfin=2
Npm6 pulse6 m6 vdd vdd pmos_lvt l=20n nfin=2

Nna7 pulse7 a7 pulse7_stack vss nmos_lvt l=20n nfin=3
Nnm7 pulse7_stack m7 vss vss nmos_lvt l=20n nfin=3
Npa7 pulse7 a7 vdd vdd pmos_lvt l=20n nfin=2
Npm7 pulse7 m7 vdd vdd pmos_lvt l=20n nfin=2

Nna8 pulse8 a8 pulse8_stack vss nmos_lvt l=20n nfin=3
Nnm8 pulse8_stack m8 vss vss nmos_lvt l=20n nfin=3
Npa8 pulse8 a8 vdd vdd pmos_lvt l=20n nfin=2
Npm8 pulse8 m8 vdd vdd pmos_lvt l=20n nfin=2

Nna9 pulse9 a9 pulse9_stack vss nmos_lvt l=20n nfin=3
Nnm9 pulse9_stack m9 vss vss nmos_lvt l=20n nfin=3
Npa9 pulse9 a9 vdd vdd pmos_lvt l=20n nfin=2
Npm9 pulse9 m9 vdd vdd pmos_lvt l=20n nfin=2

* merge gates, nand3 of pulses 1 4 7, 2 5 8 and 3 6 9
* The series nmos are built as three stacks in rotated order, so every input holds the top,
* middle and bottom place once. A plain stack gave each place its own load and 1 ps of skew.
* 5-fin pmos carry the pulse start into the nor3 input and the stack drains, 3-fin stacks set the
* pulse-end delay for the duty cycle
Npmerge11 merge1 pulse1 vdd vdd pmos_lvt l=20n nfin=5
Npmerge12 merge1 pulse4 vdd vdd pmos_lvt l=20n nfin=5
Npmerge13 merge1 pulse7 vdd vdd pmos_lvt l=20n nfin=5
Nnmerge111 merge1 pulse1 merge1_upper1 vss nmos_lvt l=20n nfin=3
Nnmerge112 merge1_upper1 pulse4 merge1_lower1 vss nmos_lvt l=20n nfin=3
Nnmerge113 merge1_lower1 pulse7 vss vss nmos_lvt l=20n nfin=3
Nnmerge121 merge1 pulse4 merge1_upper2 vss nmos_lvt l=20n nfin=3
Nnmerge122 merge1_upper2 pulse7 merge1_lower2 vss nmos_lvt l=20n nfin=3
Nnmerge123 merge1_lower2 pulse1 vss vss nmos_lvt l=20n nfin=3
Nnmerge131 merge1 pulse7 merge1_upper3 vss nmos_lvt l=20n nfin=3
Nnmerge132 merge1_upper3 pulse1 merge1_lower3 vss nmos_lvt l=20n nfin=3
Nnmerge133 merge1_lower3 pulse4 vss vss nmos_lvt l=20n nfin=3

Npmerge21 merge2 pulse2 vdd vdd pmos_lvt l=20n nfin=5
Npmerge22 merge2 pulse5 vdd vdd pmos_lvt l=20n nfin=5
Npmerge23 merge2 pulse8 vdd vdd pmos_lvt l=20n nfin=5
Nnmerge211 merge2 pulse2 merge2_upper1 vss nmos_lvt l=20n nfin=3
Nnmerge212 merge2_upper1 pulse5 merge2_lower1 vss nmos_lvt l=20n nfin=3
Nnmerge213 merge2_lower1 pulse8 vss vss nmos_lvt l=20n nfin=3
Nnmerge221 merge2 pulse5 merge2_upper2 vss nmos_lvt l=20n nfin=3
Nnmerge222 merge2_upper2 pulse8 merge2_lower2 vss nmos_lvt l=20n nfin=3
Nnmerge223 merge2_lower2 pulse2 vss vss nmos_lvt l=20n nfin=3
Nnmerge231 merge2 pulse8 merge2_upper3 vss nmos_lvt l=20n nfin=3
Nnmerge232 merge2_upper3 pulse2 merge2_lower3 vss nmos_lvt l=20n nfin=3
Nnmerge233 merge2_lower3 pulse5 vss vss nmos_lvt l=20n nfin=3

Npmerge31 merge3 pulse3 vdd vdd pmos_lvt l=20n nfin=5
Npmerge32 merge3 pulse6 vdd vdd pmos_lvt l=20n nfin=5
Npmerge33 merge3 pulse9 vdd vdd pmos_lvt l=20n nfin=5
Nnmerge311 merge3 pulse3 merge3_upper1 vss nmos_lvt l=20n nfin=3
Nnmerge312 merge3_upper1 pulse6 merge3_lower1 vss nmos_lvt l=20n nfin=3
Nnmerge313 merge3_lower1 pulse9 vss vss nmos_lvt l=20n nfin=3
Nnmerge321 merge3 pulse6 merge3_upper2 vss nmos_lvt l=20n nfin=3
Nnmerge322 merge3_upper2 pulse9 merge3_lower2 vss nmos_lvt l=20n nfin=3
Nnmerge323 merge3_lower2 pulse3 vss vss nmos_lvt l=20n nfin=3
Nnmerge331 merge3 pulse9 merge3_upper3 vss nmos_lvt l=20n nfin=3
Nnmerge332 merge3_upper3 pulse3 merge3_lower3 vss nmos_lvt l=20n nfin=3
Nnmerge333 merge3_lower3 pulse6 vss vss nmos_lvt l=20n nfin=3

* output nor3, pmos stacks rotated as in the merge gates
* 6-fin nmos drive the pulse start into outbuf, 4-fin stacks end the pulse
Nnout1 out merge1 vss vss nmos_lvt l=20n nfin=6
Nnout2 out merge2 vss vss nmos_lvt l=20n nfin=6
Nnout3 out merge3 vss vss nmos_lvt l=20n nfin=6
Npout11 out merge1 out_lower1 vdd pmos_lvt l=20n nfin=4
Npout12 out_lower1 merge2 out_upper1 vdd pmos_lvt l=20n nfin=4
Npout13 out_upper1 merge3 vdd vdd pmos_lvt l=20n nfin=4
Npout21 out merge2 out_lower2 vdd pmos_lvt l=20n nfin=4
Npout22 out_lower2 merge3 out_upper2 vdd pmos_lvt l=20n nfin=4
Npout23 out_upper2 merge1 vdd vdd pmos_lvt l=20n nfin=4
Npout31 out merge3 out_lower3 vdd pmos_lvt l=20n nfin=4
Npout32 out_lower3 merge1 out_upper3 vdd pmos_lvt l=20n nfin=4
Npout33 out_upper3 merge2 vdd vdd pmos_lvt l=20n nfin=4

* wire loads
Cw_pulse1 pulse1 vss {cwire*cscale}
Cw_pulse1_stack pulse1_stack vss {cwire*cscale}
Cw_pulse2 pulse2 vss {cwire*cscale}
Cw_pulse2_stack pulse2_stack vss {cwire*cscale}
Cw_pulse3 pulse3 vss {cwire*cscale}
Cw_pulse3_stack pulse3_stack vss {cwire*cscale}
Cw_pulse4 pulse4 vss {cwire*cscale}
Cw_pulse4_stack pulse4_stack vss {cwire*cscale}
Cw_pulse5 pulse5 vss {cwire*cscale}
Cw_pulse5_stack pulse5_stack vss {cwire*cscale}
Cw_pulse6 pulse6 vss {cwire*cscale}
Cw_pulse6_stack pulse6_stack vss {cwire*cscale}
Cw_pulse7 pulse7 vss {cwire*cscale}
Cw_pulse7_stack pulse7_stack vss {cwire*cscale}
Cw_pulse8 pulse8 vss {cwire*cscale}
Cw_pulse8_stack pulse8_stack vss {cwire*cscale}
Cw_pulse9 pulse9 vss {cwire*cscale}
Cw_pulse9_stack pulse9_stack vss {cwire*cscale}
Cw_merge1 merge1 vss {cwire*cscale}
Cw_merge1_upper1 merge1_upper1 vss {cwire*cscale}
Cw_merge1_lower1 merge1_lower1 vss {cwire*cscale}
Cw_merge1_upper2 merge1_upper2 vss {cwire*cscale}
Cw_merge1_lower2 merge1_lower2 vss {cwire*cscale}
Cw_merge1_upper3 merge1_upper3 vss {cwire*cscale}
Cw_merge1_lower3 merge1_lower3 vss {cwire*cscale}
Cw_merge2 merge2 vss {cwire*cscale}
Cw_merge2_upper1 merge2_upper1 vss {cwire*cscale}
Cw_merge2_lower1 merge2_lower1 vss {cwire*cscale}
Cw_merge2_upper2 merge2_upper2 vss {cwire*cscale}
Cw_merge2_lower2 merge2_lower2 vss {cwire*cscale}
Cw_merge2_upper3 merge2_upper3 vss {cwire*cscale}
Cw_merge2_lower3 merge2_lower3 vss {cwire*cscale}
Cw_merge3 merge3 vss {cwire*cscale}
Cw_merge3_upper1 merge3_upper1 vss {cwire*cscale}
Cw_merge3_lower1 merge3_lower1 vss {cwire*cscale}
Cw_merge3_upper2 merge3_upper2 vss {cwire*cscale}
Cw_merge3_lower2 merge3_lower2 vss {cwire*cscale}
Cw_merge3_upper3 merge3_upper3 vss {cwire*cscale}
Cw_merge3_lower3 merge3_lower3 vss {cwire*cscale}
Cw_out_lower1 out_lower1 vss {cwire*cscale}
Cw_out_upper1 out_upper1 vss {cwire*cscale}
Cw_out_lower2 out_lower2 vss {cwire*cscale}
Cw_out_upper2 out_upper2 vss {cwire*cscale}
Cw_out_lower3 out_lower3 vss {cwire*cscale}
Cw_out_upper3 out_upper3 vss {cwire*cscale}
.ends combiner
