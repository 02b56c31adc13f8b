# Line bench integration method

With method=trap the line bench stopped at the ff corner with "timestep too small, trouble with node vbn" about 0.24 ns into the transient, and the following measure failed.
The stall sat on the diode-connected bias reference of the bench stand-in and came and went with the time step (4 ps and 5 ps failed, 1 ps to 3 ps passed), so it is numerical rather than a circuit fault.
The bench runs with method=gear, which matches trap at 1 ps steps within 0.2 ps of stage delay and completes at tt, ss and ff with the final cells.
Gear stalled once in the same way on a rejected two-fin inverter sizing, so a stall on this node after a cell change should be read as a bench problem first.
