# Bias bench wake window

The bias bench judged the wake over ten reference cycles after bias_en and took the settled current in the next two cycles. The wake figure was the last window that missed 2%, so a bias still moving in the tenth cycle read 10, which the 10-cycle row accepts. The settled value was also taken while the current could still be moving. The control-step settling had the same form over eight windows.

The bench now holds vctl at vlo for 40 ns. It judges sixteen wake windows and takes the settled values over the three cycles that follow them. The control step has six windows and a settled value after them. A miss in the last window leaves the figure out, with an error line, so the row can't pass.

With the bias as it then was, the runs of 2026-12-21 (`signoff sim signoff/mdll.toml bias`, schematic) gave a wake of 9, 11 and 8 cycles at tt, ss and ff, and 13 cycles at ss and -40 °C, where the old window had read 8, 10, 7 and 10. The row was missed at ss and at the cold crossing. The model bench takes its wake from the starve and pump copies with its own window, which already raised an error when the last window missed, and gave 10 cycles at ss.

The stage current stayed near zero for two cycles after enable (four at -40 °C), because o1 is held at ground in standby and the amplifier slews it up. It then closed by a factor of about 0.6 a cycle, which is the two output filter sections (vbpi had settled by about 12 ns at ss while vbp was still 50 mV high). Two changes in spice/bias.sp mend both:

- A 25 fF capacitor held at vdd in standby shares onto o1 at enable, so o1 starts at about 0.45 vdd and the driver turns on at once.
- A two-fin nmos ties vbpi to vbp for 7 to 9 ns after enable. A 200 kΩ and 50 fF ramp from en and an inverter turn it off sharply, because a gate that decayed slowly left it off within a nanosecond at -40 °C. A bypass of 4 to 24 fins passed the wake undershoot of vbpi to the line, with overshoots of 13 to 61%.

The o1 capacitor alone saved one cycle. With both, the bias bench gives a wake of 6, 7 and 5 cycles at tt, ss and ff, 8 at ss and -40 °C and 5 at ff, 125 °C and 0.665 V, with no overshoot over 0.22% (runs of 2026-12-21). The ripple on vbp falls from 2.07, 1.80 and 5.36 mV to 1.29, 1.68 and 3.93 mV. The extra capacitance on o1 moves the gain error G at ff from 7.9, 2.6 and 12.9% to 12.7, 8.9 and 14.3% at vlo, vmid and vhi, which the model's fitted C_s takes up.
