# Duty cycle of the first rotated combiner

With 3-fin NOR3 NMOS and 3-fin NAND3 PMOS the pulse start was about 7 ps slower than the pulse end, and the duty cycle at 4.5 GHz was 46.8% at tt. Each of these single devices drives the drains of three rotated stacks as well as the next gate, while the rotated stacks themselves are strong. The NAND3 PMOS were raised to 5 fins and the NOR3 NMOS to 6 fins, the stack devices were set to 3 fins (NAND3) and 4 fins (NOR3), and the P/N ratios of the outbuf took up the last picosecond. The duty cycle is now 50.8% at tt. The fault was seen in a scratch run of benches/combiner.sp at tt with build/work/comb/combiner_rot.sp.
