# Stack position skew in the merge gates

The first combiner had each NAND3 and the NOR3 built as a single series stack, with every gate wired in the same input order. The nine pulse-start paths then spread over 5.9 ps at tt, about 1 ps for each place in the NAND3 stack and again for each place in the NOR3 stack. The pulse start passes only the parallel devices, but the input capacitance and Miller coupling of the series device on the same input depend on its place in the stack. Each series stack was replaced by three parallel stacks in rotated input order, so that every input holds each place once, and the spread fell below 0.01 ps. The skew was seen in a scratch run of benches/combiner.sp at tt with build/work/comb/combiner_plain.sp.
