# Reference charge drawn from the loop capacitor

A first sampled V-to-I took its reference charge C_s·vctl from a capacitor that was charged from vctl in one phase and emptied against vmid in the other. The bias bench, which drives vctl from an ideal source, showed no fault. The capacitor moved C_s·(vctl − vmid) out of the loop capacitor every period, 5 µA at vlo or vhi and 500 MHz. The pump would have to return that current in lock, which at 116 µA is a static phase error near 90 ps, whatever the size of C_s.

vctl now reaches the bias block only at the gate of the integrator input, and the sampling capacitor is compared with a virtual ground that follows vctl. The integrator output then follows a control step one to one, which would kick the current, so a flying capacitor carries only the integrator voltage o1 − vg onto the driver gate, referred to vmid.

The sampled-loop bias described here was set aside before the lock runs at the corners (bias-sampled-loop.md), and the macro keeps the continuous bias.
