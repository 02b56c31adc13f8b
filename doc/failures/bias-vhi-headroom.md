# Integrator output out of range at vhi

The integrator output sits near vctl plus the driver gate offset from vmid, about 0.55 V at vhi. With six-fin loads the load device left saturation there, the integrator stopped short and the bias gain was 18.6% low at vhi at tt and 18.2% low at ss, -40 °C (bias bench, 500 MHz). The loads were widened to 24 fins, which brings the error at vhi to -9.1% at tt and -14.0% at ss, -40 °C, against -0.5% to -3% at vlo and vmid. The rest is the same headroom and stays open; a lower reference for the flying capacitor than vmid would move o1 down by the same amount.

The sampled-loop bias described here was set aside before the lock runs at the corners (bias-sampled-loop.md), and the macro keeps the continuous bias.
