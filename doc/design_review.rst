Design review
=============

The plan was read before any circuit was drawn by reviewers who had only the
specification and the plan, and a second reading of the plan followed. Each
finding below was worked as a concrete case. The table keeps the failing case,
its severity, the fix (or the reason for none) and the run or test that covers
it. A row marked pending names a part that is not built yet. Those parts stand
in ``signoff/pending`` with the same reason.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - A 3-bit bank with linear steps and 20% overlap spans at most 2.2:1 at
       one corner, while the passive and device spread moves a code by 1.35 to
       1.57 between ss and ff. The search fails at ss (fastest band too slow)
       or at ff (slowest band too fast).
     - 5-bit bank of 32 codes with linear steps. The unit capacitor is set by
       the fastest step (adjacent delays within 1.128:1) and the bank is sized
       from the ss to ff ratio of code 0 measured on the line bench.
     - Line bench (``range_low``, ``range_high``, ``band_overlap``,
       ``band_span``) at tt, ss and ff, printing the code-0 delays from which
       the ss to ff ratio is formed. The crossings are pending.
   * - DR-2
     - serious
     - The small-gain bandwidth form understates the sampled loop. At a = 0.31
       and 500 MHz the exact -3 dB point is 29.9 MHz. A resistor V-to-I makes
       the gain follow R·C (1.83:1) and gm over temperature.
     - Bandwidth budgeted on -ln(1 - a)·f_ref/2π. The bias forces vctl across
       a switched-capacitor resistor clocked by the reference, so
       a = α·β·C_s/C and the passive spread cancels.
     - Bias bench (G = C_s·f_ref). The model bench and the unit test of the
       bandwidth measurement are pending.
   * - DR-3
     - serious
     - The worst of 20 seeds is about 4.7 sigma of an interval, and the NAND3
       and NOR3 stacks add a fixed pattern on the falling edges, so about one
       seed set in three misses 15 ps.
     - Stage sigma 1.6 ps, path sigma 1.0 ps, systematic spread under 1 ps.
       clk_out rises on the pulse start, which passes only the parallel
       devices of the NAND3 and NOR3.
     - Combiner bench (nine pulse-start path delays). The spacing bench over
       20 seeds is pending.
   * - DR-4
     - serious
     - P0 drives stage 1 and a tap buffer while R0 drove only a tap buffer, so
       the replica was 2 to 11 ps faster and the loop settled at D = T - Δ.
     - R0 drives a dummy stage of the same cell, band and bias, plus its tap
       buffer. The detector bench runs from the reference pin through both
       gates and input buffers.
     - Loop bench (``p9_p0_t_ps`` and the nine output intervals) and the pfdcp
       bench (``static_phase_error`` at ss).
   * - DR-5
     - serious
     - Acquire leaves only on lock, so a missed band or a drift in standby
       leaves the logic in acquire with lock and search_fail low.
     - Acquire is bounded at 200 cycles. Standby and a cleared enable are
       taken from every state. A band is accepted only when it reads late at
       vlo and early at vhi.
     - Pending: logic bench cases (wake with delays scaled by 1.10, an
       override that misses T, standby during search and acquire).
   * - DR-6
     - serious
     - A flop sampling up shortly after the first edge reads a near-tie as
       late, so a band reaching 1.99 ns at vhi at ss reads late at both
       extremes and the search fails.
     - The sign comes from an arbiter of which detector output rose first,
       with a bias under 3 ps.
     - Retime bench (sign bias from a skew sweep). The oneshot bench at every
       corner is pending.
   * - DR-7
     - serious
     - Acquire presets vctl to vmid, so the first error of a lock run is often
       under the 100 ps that ``lock_start`` needs.
     - The acquire preset is selectable (vmid, vlo or vhi). The lock run sets
       the band and the extreme farther from T.
     - Loop bench (``lock_start``) at tt. Other corners are pending.
   * - DR-8
     - serious
     - A reference phase step passes straight through a DLL and the detector
       sees it for one cycle, so model agreement on it cannot fail.
     - The phase step is the lock run's own settling from the preset error,
       and a period step from 500 to 495 MHz is added.
     - Pending: the model and ``step_error_pct`` on the loop bench.
   * - DR-9
     - minor
     - The spacing budget gives a reference spur near -28 to -31 dBc, short of
       the -35 dBc stretch row.
     - The expected miss is stated. Stage fins are widened first, because the
       first spur harmonic weighs stage errors more than tap errors.
     - Pending: spacing bench (``reference_spur``).
   * - DR-10
     - minor
     - The lock run takes about 17 minutes a corner, not 10.
     - The budget reads 10 to 17 minutes.
     - Loop bench CPU time, recorded in its log and the datasheet.
   * - DR-11
     - minor
     - The loop corrects only the total delay at P9, so inner-tap and white
       noise reach the output unfiltered.
     - The noise model treats each tap's accumulated noise.
     - Pending: noise bench.
   * - DR-12
     - serious
     - At ss and 500 MHz some bank codes give D near 4 ns. An override to such
       a code, or a wake into an interrupted search, lets acquire settle at
       D = 2T with lock high while the half-stage pulses merge.
     - Before acquire, every band not confirmed by the search (overrides
       included) must read late at vlo and early at vhi. A search interrupted
       by standby restarts on wake.
     - Pending: logic bench cases for an override near 2T and a wake during
       search.
   * - DR-13
     - serious
     - The search can return a band whose slow end lies just past T, so a
       supply or temperature drift after lock leaves no control range and
       the clock is interrupted by a new search.
     - Delay drift over supply and temperature at fixed process is to be
       measured on the line bench, the control range and steps sized to hold
       it, and the most central code chosen.
     - Open: drift measurement, code choice and a locked drift run with
       standby.
   * - DR-14
     - serious
     - An enable shared by the bias and the pump leaves the line dead during
       edge pairing, and a bias that is always on defeats standby. Bias
       start-up was missing from the relock figure.
     - The bias has its own enable (``bias_en``), to be low only in reset
       and standby. Its wake-up time is measured on the bias bench and must
       enter the sequencer and the relock model.
     - Bias bench (``wake_cycles``) at tt. Pending: the logic output, the
       model term and every corner.
   * - DR-15
     - serious
     - The reference gates open while the reference is high when the enables
       come from rising-edge flops, so the first comparison includes the
       difference of the two enable paths.
     - The enables must change only while the reference is low: the logic
       launches them from falling-edge flops, constrained to arrive before the
       next rising edge at 40 to 60% duty. The lock run opens them in the low
       phase.
     - Loop bench sequence. Pending: the logic and the oneshot bench with
       unequal enable delays.
