# Relock at ss with the lower middle code

With the pump ratio raised for bands 0 to 3 (DR-31), the model bench at ss still read a relock of 59 cycles against 50, worse than the 56 before. The search took band 1, the lower middle of c_lo = 1 and c_hi = 2, which locks at 0.296 V just above vlo (0.276 V). A relock presets vmid (0.368 V), so acquire began 164 ps off, and with the higher gain the bias lag carried the error 5 ps past its final value, outside the 5 ps settling window, until cycle 59 (model relock trace, run of 2026-12-21).

With a delay of about 1/vctl, vmid lies above the middle of a band's log-delay range, so the code that locks nearest vmid is at or above the middle of c_lo and c_hi. Fix: the search rounds the middle up (rtl/mdll_search.sv, fit.middle_band in the model bench). Band 2 locks at 0.389 V at ss, and the relock takes 49 cycles with a drift margin of 6.0% (model bench run of 2026-12-21, and the CI run of 5e0917b).
