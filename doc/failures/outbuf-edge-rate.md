# Output edge rate at the slow corner

The first outbuf (3/4, 10/12 and 32/38 NMOS/PMOS fins) gave a 40 ps rise and a 38 ps fall into 100 fF at tt, above the 33 ps limit. A 54/60-fin last stage met the limit at tt but still rose in 39 ps at ss, where the PMOS loses more drive than the NMOS. The last stage was raised to 64/76 fins with a 20/26-fin driver, which gives a 31.4 ps rise and a 27.3 ps fall at ss. Both failures were seen in scratch runs of benches/combiner.sp with build/work/comb/outbuf_try.sp (tt) and build/work/comb/ob4.sp (ss).
