# Replica amplifier headroom at the top of the range

The first replica amplifier had two-fin PMOS loads and an eight-fin input pair, and the sink had 24 fins with its gate near 0.36 V. At the slow corner with vctl = 0.475 V the input pair fell into triode, the replica loop lost its gain and the replica node sat 70 mV above vctl, so the up/down mismatch reached 37% at vhi (build/work/biascp/cpd_SS.sp). The loads were widened to eight fins, the pair narrowed to four, and the sink narrowed to twelve fins so that its gate sits near 0.42 V, above the tail of the pair. The replica node now follows vctl within 4 mV up to 0.52 V at the slow corner.
