# Lock run started before the bias settled

With six reference cycles between bias_en and en_line, the first line edge came out 1039 ps after its reference edge, more than half a period, because the stage current was still rising, and the measurement rightly refused the run as unpaired (signoff sim of the loop bench at tt with the 1 pF compensation bias).
The bias bench gives 8 cycles from bias_en to a stage current within 2% at tt, so the loop bench now gives the bias ten cycles before en_line opens, and the first compared error is then the band's own D(vlo) - T.
The logic must likewise wait for the bias before it opens the line, and the relock figure must include this wake time.
