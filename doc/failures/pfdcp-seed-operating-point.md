# Operating point of the pfdcp seeds

The first 20-seed run of the pfdcp bench at ss stopped at seeds 1, 6 and 19 in the operating point, with the time step too small at the first time point after gmin and source stepping had failed, so the bench exited non-zero and gave no figure. The deck's bank nodes behind open switches and the gate-only tap loads of the input buffers float at DC, and with the offsets of those seeds the weak shunt of 1e9 ohm did not hold them.

The deck now takes rshunt = 1e8. A copy of seed 1's deck passed the operating point with it, and every seed of the recorded run of 2026-12-24 ran through (doc/cases/pfdcp-mismatch.md). The operating point still warns of a singular matrix at the tap loads and completes by gmin stepping, as the nominal deck does, and the bench passes that one warning and fails on every other error line.
