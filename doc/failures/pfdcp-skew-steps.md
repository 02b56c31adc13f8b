# Detector and pump bench skew steps

The first sweep moved the skew by one step every cycle (a copy pin one step short of the period) and took a point from each cycle.
At tt it gave 0.61 ps, while the same circuit with the skew held at zero for five cycles settled to 0.07 ps (build/work/pfdcp, run m_tt), because a cycle still carries about a tenth of the previous cycle's net charge.
The copy pin now holds each skew for two cycles from pulse sources in series, and only the second cycle at each skew is taken, which gives 0.21 ps at ss against 0.17 ps after 19 cycles at a held skew (run l_ss).
