# Static phase error under mismatch

## Bench

The static phase error is untrimmed, so the row binds under mismatch and reads the worst of 20 fixed seeds. The pfdcp bench (`benches/mdll.py pfdcp`, tools/mdllbench/pfdcp.py) is a command bench at ss. It takes the deck benches/pfdcp.sp and flattens in Python the instances whose devices take an offset: both input buffers with their reference gates, the R0 dummy stage, the six tap buffers, the detector and the pump (443 devices). Each device gets the BSIM-CMG instance parameter delvtrand, drawn for each seed (1 to 20) from a normal distribution with a sigma of 15 mV over the root of the device's fin count. The offsets are drawn in Python because signoff's header sets `.option seed=1` for every run. The copy pin's input buffer stands for line stage 9 and its dummy, the two line stages on p0 are the line's own load, and the bias sets only the size of the pump current, so these keep their nominal devices. The run with no offsets is made beside the seeds.

The deck holds vctl at vmid through a source, and a copy pin fed one period and a skew after the reference pin drives the p9 path. Each skew is held for two cycles and the second is read, because a cycle carries about a tenth of the previous cycle's net charge (doc/failures/pfdcp-skew-steps.md). The points are the centre (1 ps), the centre plus 12 ps and the centre less 12 ps. For each point the net pump charge over the period centred on the detector's reference edge is taken from the hold source (positive for up) against the error p9 − p0. The static phase error is the error at which that charge crosses zero, linear between the two points that bracket it, and it is positive when p9 is late. A charge that does not rise with the error, or a crossing outside the points, fails the run. The step of 12 ps covers errors of about −11 to +13 ps. Over that span the charge per picosecond differed by 3% between the two halves in the run with no offsets, which moves a crossing 8 ps from the centre by less than 0.1 ps. The measurement is tools/mdllmeas/pfdcp.py with its tests in tests/test_pfdcp.py.

The bench runs up to MDLL_PFDCP_RUNS ngspice runs at a time (default 4), each on one thread in a folder of its own, and exits non-zero when a run fails or a crossing is not found. Each run takes 15.7 ns of simulated time at a 2 ps step, about 2.4 minutes of one thread at ss, so the 21 runs take about 13 minutes at four at a time. The operating point warns of a singular matrix at the gate-only tap loads of the input buffers and completes by gmin stepping, as in the nominal deck, so the bench's log check passes that warning and fails on every other error line.
