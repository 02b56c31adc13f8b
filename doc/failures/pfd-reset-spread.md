# Reset pulse spread over the corners

The first reset path was the nand of the two state outputs followed by three inverters and the clear nor, and its pulse measured 48 ps at tt but 68 ps at ss and 35 ps at ff. Gate delay alone spreads by a factor of 1.95 between ss and ff, which leaves almost no room inside the 30 to 60 ps window, and long-channel delay inverters widened the spread further.
The delay chain was removed and a 33 kohm resistor was placed in front of the reset nand. Its delay follows rscale times the node's capacitance, which was then mostly wire, and the pulse measured 42.6 ps at tt, 56.0 ps at ss and 33.5 ps at ff. The wire made it move by 19.5 ps at ss when it doubled, so the node now carries a 24-fin gate as its capacitor with a 9.5 kohm resistor (doc/failures/pfd-wire-delay.md).
The spread was seen in scratch runs of build/work/pfd/t1.sp at the three corners, and the final figures come from benches/pfd.sp.
