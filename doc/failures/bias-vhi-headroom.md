# Integrator output out of range at vhi

The integrator output sits near vctl plus the driver gate offset from vmid, about 0.55 V at vhi. With six-fin loads the load device left saturation there, the integrator stopped short and the bias gain was 18% low at vhi at tt and at ss, -40 °C (bias bench). The loads were widened to 24 fins, and the gain error at vhi is +6% at tt (probe run).
