# Code-0 delay creep in the line bench

The line bench runs every code at vlo and at vhi with the bias clocked at 500 and at 300 MHz, and repeats code 0 at the end of each run. It fails when code 0 has moved by more than 1% over the run, and then prints no range figures.
With the bias block driving the stage, that check failed at tt (1.09%), ss (2.71%), ss at -40 C and with passives against transistors, while the same stage on an ideal current bias held its delay to four digits. The creep comes from the bias settling after its wake, with a time constant near 30 ns at ff, not from the stage.
The fix belongs to the bias wake (DR-18), and the check is kept as it is.
