# Line bench launch pulse

A first timing of the stepped line bench used 4 ns slots with a 0.8 ns launch pulse, and at ss and vlo the pulse was lost inside the stages from code 25 upwards, where the stage delay passes 0.75 ns.
The falling edge then caught up with the rising edge, so p2 rose late or not at all in its slot and the slot checks voided the run (build/work/line2/f_ss.sp).
The pulse is now 1.5 ns wide and the slot 6 ns, which leaves about 0.8 ns between the falling edge leaving the last stage and the next code change at ss for the slowest code.
