# Pump current collapse on a fast falling vctl

When the bench stepped vctl down by 0.2 V in 6 ns, the bias current fell close to zero for about 10 ns, because the filter capacitor of the bias block can only discharge through its switched-capacitor resistor. The pump source followed the bias current while the sink gate was still held by the replica loop, so the dummy node and the replica node were pulled to ground and the mismatch at vlo read -6% (build/work/biascp/cpd_TT.sp, tt). The bench now ramps vctl down over 20 ns, which is still faster than the loop can move it, and the mismatch is measured after the replica loop has settled.
