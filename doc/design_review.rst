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
       the ss to ff ratio is formed. The ff run stops on its time step, so the
       ratio is not formed yet. The crossings are pending.
   * - DR-2
     - serious
     - The small-gain bandwidth form understates the sampled loop. At a = 0.31
       and 500 MHz the exact -3 dB point is 29.9 MHz. A resistor V-to-I makes
       the gain follow R·C (1.83:1) and gm over temperature.
     - Bandwidth budgeted on -ln(1 - a)·f_ref/2π. The bias forces vctl across
       a switched-capacitor resistor clocked by the reference, so
       a = α·β·C_s/C and the passive spread cancels.
     - Bias bench (G = C_s·f_ref, at present 12 to 14% high at tt and open as
       bias_gain). The model bench and the unit test of the bandwidth
       measurement are pending.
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
     - Logic bench cases: wake with delays scaled by 1.10, an override
       near 2T, standby during search and acquire, and the acquire bound
       checked in every case.
   * - DR-6
     - serious
     - A flop sampling up shortly after the first edge reads a near-tie as
       late, so a band reaching 1.99 ns at vhi at ss reads late at both
       extremes and the search fails.
     - The sign comes from an arbiter of which detector output rose first,
       with a bias under 3 ps.
     - Retime bench (sign bias from a skew sweep) and the oneshot bench
       (``oneshot``) at tt and ss, both enable orders. It reads wrong where
       the first edge through an idle line is slower than the line bench's
       delay (doc/failures/oneshot-line-delay.md), and has no ff table.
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
     - Loop bench (``step_error_pct``) at tt over the settling and the
       period step, and tests/test_loop_model.py with the model pump
       doubled.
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
     - At ss the bank reaches far past 2T at 500 MHz (line bench at ss: code 0 at 1.60 to 1.91 ns, code 31 at 7.91 ns at vlo), so some codes give D near 4 ns. An override to such a code, or a wake into an interrupted search, lets acquire settle at D = 2T with lock high while the half-stage pulses merge.
     - Before acquire, every band not confirmed by the search (overrides included) must read late at vlo and early at vhi. A search interrupted by standby restarts on wake. Both are rules of the logic, which is not built yet.
     - Logic bench cases for an override near 2T and for standby during
       search. The override case takes the band whose range holds 2T and
       lies nearest it at vmid, because on the resized stage no band at tt
       comes within 15% of 2T at vmid, while band 31 still reaches past 2T
       at vlo.
   * - DR-13
     - serious
     - At tt the band with D(vmid) nearest T kept 146 ps of fast-side range and lost T entirely at 0.665 V and 125 °C (D(vhi) 93 ps above T). Supply and temperature at fixed process move D(vmid) by -9.9% to +11.1% (doc/cases/drift.md, a study with a bench current source in place of the bias block).
     - The band that centres T in [D(vhi), D(vlo)] is used. On the bias block the line bench at tt gives code 6 a range of 1666 to 2204 ps and code 5 one of 1561 to 2063 ps, so the lock run uses code 6. The search must choose the most central code, and the range and steps must be sized for the drift.
     - Open: the drift table on the bias block, the search rule in the logic and a locked drift run with standby.
   * - DR-14
     - serious
     - An enable shared by the bias and the pump leaves the line dead during edge pairing, and a bias that is always on defeats standby. Under the real load of fifteen stages the first bias took about 15 reference cycles to settle, with the stage current overshooting to about three times its final value.
     - The bias has its own enable (``bias_en`` on the macro), to be low only in reset and standby. Its filter and compensation capacitors are partly precharged, so it wakes without overshoot, and the pump mirrors run whenever the bias runs.
     - Bias bench (``wake_cycles`` 8 at tt, ``wake_overshoot_pct`` 0) with the fifteen-stage load. The wake rows ``bias_wake_block`` (bias bench) and ``bias_wake`` (model bench) at every corner, ``bias_en`` low only in reset and standby in the logic bench, and the wake in the model's relock.
   * - DR-15
     - serious
     - A reference gate opened while the reference is high passes an edge at the moment it opens (a 296 ps early, 502 ps runt pulse), and two enables 40 ps apart in the high phase add 40 ps to the first comparison (``signoff sim signoff/mdll.toml gate_phase --corner tt``).
     - The enables must change only while the reference is low. The logic is to launch them from falling-edge flops, constrained to arrive before the next rising edge at 40 to 60% duty. The lock run opens them in the low phase.
     - gate_phase bench, the logic bench (enables change only while the
       clock is low) and the oneshot bench with the enables 40 ps apart in
       both orders.

Review of the first closed loop
-------------------------------

The first loop locked at tt with its control pins driven from the deck. Its
netlists and waveforms (the CI run of ``signoff run``, the line bench at the
slow-cold and fast-hot-low crossings, a lock run at a 300 MHz reference) were
read against the plan, and the plan was revised. The findings below carry the
run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-16
     - serious
     - The lock transient does not measure the loop gain. Its first error
       was 323 ps where the line bench gives D(vlo) - T = 204 ps for band 6,
       and vctl was still creeping over the last 20 cycles because the bias
       was still settling. The static slope gives a = 0.19 to 0.22 at tt,
       and β falls to about 0.35 at ss against 0.55 at tt.
     - a is taken from the line's static slope at the lock vctl of the
       middle band and the measured pump current, at every corner. The lock
       run starts with the bias settled.
     - Model bench at every corner (``loop_gain_a``, ``loop_bw_mhz``,
       ``bandwidth``) from the line's static slope at the lock vctl and
       the measured pump current. The lock run is seeded from a bias-only
       pre-run, so it starts with the bias settled (loop bench, tt).
   * - DR-17
     - serious
     - With no mismatch the nine output intervals in lock spread 217.9 to
       226.2 ps at tt and 361.0 to 376.5 ps at a 300 MHz reference, a smooth
       pattern over the cycle from the reference-rate ripple on the starve
       gates.
     - The starve bias carries so little ripple at f_ref that the nine
       intervals differ by at most 1 ps with no mismatch.
     - Loop bench (``intervals_pp_ps``): 4.96 ps at tt, 3.66 ps at ss and
       26.7 ps at ff on the present bias and stage (runs of 2026-12-21 and
       2026-12-22). Open as ``bias_ripple``. A sampled-loop bias reached an
       estimated 0.4 to 1.1 ps on the bias bench and was set aside for its
       wake and run time (doc/failures/bias-sampled-loop.md). A filtered
       continuous bias with precharged poles reached 0.35% stage-current
       spread at tt and was set aside for a 19-cycle wake at ss and -40 °C
       (doc/failures/bias-ripple-filtering.md). A third attempt with a
       replica wake clamp and ten times the amplifier capacitance left 1.3%
       at tt and 500 MHz and 16.1% at ff and 300 MHz
       (doc/failures/bias-ripple-replica-clamp.md).
   * - DR-18
     - serious
     - At ss and -40 °C the bias was not awake 15 cycles after the supply
       ramp (code-0 delay moving 138% during the line bench), and at ff,
       125 °C and 0.665 V the code-0 delay still drifted 2.07%.
     - The bias wakes and settles within 10 reference cycles at every corner
       and crossing, and the sequencer waits a register-set wake count.
     - Bias bench (``bias_wake_block``) and model bench (``bias_wake``)
       at every corner. The bias bench judged only ten cycles, so a longer
       wake read 10 (DR-33). o1 is now precharged and the output filter
       bypassed for 7 to 9 ns after enable, and the bias bench gives 6, 7
       and 5 cycles at tt, ss and ff, 8 at ss and -40 °C and 5 at ff,
       125 °C and 0.665 V (runs of 2026-12-21,
       doc/failures/bias-wake-window.md). The line bench at ss and -40 °C
       now completes (DR-29).
   * - DR-19
     - minor
     - At tt code 16 was 0.8% faster than code 15 at vlo (3.420 against
       3.447 ns), so the band order broke at the MSB.
     - Codes monotonic at every corner. The search takes the middle code of
       [c_lo, c_hi] and confirms it, so one code off costs margin, not lock.
     - Line bench (``mono_violations`` 0 at every corner, CI run of
       ddc0698) and
       the logic bench case with a non-monotonic code step. The upper bank
       bits are trimmed heavier, because a capacitor that floated behind
       its off switch is short of charge at the first edge after its bit
       closes (doc/failures/dstage-band-plan.md).
   * - DR-20
     - serious
     - The line bench stopped at ff with "timestep too small", the closed
       loop at ff needed a 1 ps step, and a lock run with the logic and a
       period step would need about 28 minutes at tt and 56 at ff.
     - The stall is traced to its cause. The lock run starts with the bias
       settled, and the period step is a second, short transistor run of the
       same bench started in lock and run beside the settling run.
     - The ff stall came from tap buffers that drove only their wire load,
       with the gate-current model on (doc/failures/line-tap-load-stall.md);
       the dummy taps of the input buffers and the taps of the line bench
       now carry their combiner-input load. The loop bench runs the settling
       and the period step side by side and prints the CPU time of each,
       1224 s and 1013 s at tt for 80 and 66 cycles with gear on the resized
       stage in the CI run of ddc0698, inside 25 minutes on this machine
       (doc/failures/loop-tt-trap-stall.md). The
       lock runs at ss and ff still stop at a 2 ps step, so those corners
       take the two-run form (DR-32). The line runs of the model bench,
       among them the stair whose lock point the loop bench starts from,
       take trap at ff (DR-30).
   * - DR-21
     - serious
     - The starve current is C_s·f_ref·vctl, so a period step moves the line
       by about β of it before the pump acts (11 ps of a 20 ps step at tt).
       A model holding delay against vctl at 500 MHz misses this by about
       half the step.
     - The model holds delay against starve current, and both responses are
       compared after removing each run's own mean over the cycles before
       the step.
     - Model (delay against starve current, C_s fitted at 300 and
       500 MHz). Loop bench (``step_error_pct``) at tt, ss and ff, and
       tests/test_loop_model.py, in which a doubled model pump gives 35%.
   * - DR-22
     - serious
     - At ss the bands spanned 1.20 with a 9.5% step, so at 500 MHz only
       codes 1 and 2 held T, and code 1 lost T 50 °C cooler.
     - Each band tunes by at least ±10% with a step of at most 7% at every
       corner, so the middle band holds T for 50 °C either way. A larger move
       is caught by the lock detector, and with auto relock set the logic
       searches again.
     - Logic bench cases for loss of lock with and without auto relock and
       for a wake into a band that fails its confirmation. The stage was
       resized (3-fin inverter pmos, bank at 0.57 of the former unit), and
       the line bench gives a largest step of 5.8%, 5.9% and 5.9% and a
       least span of 1.38, 1.235 and 1.57 at tt, ss and ff (CI run of
       ddc0698, doc/failures/dstage-band-plan.md). Model bench (``drift_margin``):
       9.8%, 9.5% and 18.1% at tt, ss and ff (runs of 2026-12-21).
   * - DR-23
     - serious
     - A wake count set by the slowest wake (over 15 cycles) and a = 0.10 at
       ss gave a relock of 54 cycles.
     - The bias wakes within 10 cycles everywhere, so the wake count is 12,
       and a stays at 0.12 or more, so that relock from a vmid preset of the
       middle band fits 12 + 5 + 25 cycles.
     - Wake count register (reset value 12). Model bench
       (``relock_cycles``, ``bias_wake_cycles``) at every corner. At ss the
       search once took band 1 of c_lo = 1 and c_hi = 2, which locks at
       0.296 V just above vlo, so a relock from the vmid preset began 164 ps
       off and took 59 cycles. With a delay of about 1/vctl the code that
       locks nearest vmid lies at or above the middle of c_lo and c_hi, so
       the search rounds the middle up. On the resized stage the middle bands
       are 11, 3 and 16, and the relock takes 46, 48 and 47 cycles at tt, ss
       and ff, with a bias wake of 6, 7 and 5 cycles (model bench runs of
       2026-12-21, doc/failures/search-middle-rounding.md).
   * - DR-24
     - serious
     - The band table depends on the reference. Band 18, put near 3.33 ns by
       the 500 MHz table, measured D(vlo) = 5.89 ns in a lock run at 300 MHz
       and settled with vctl above vhi.
     - The line bench runs every band at both extremes with the bias clocked
       at 300 and at 500 MHz. fout_min_ghz comes from the 300 MHz run,
       fout_max_ghz from the 500 MHz run, and overlap and span are the worst
       of both. The model is fitted on both.
     - Line bench at every corner (both reference rates in one run), the
       model fitted on both, and the logic bench search at 300 and 500 MHz
       with each corner's fit.
   * - DR-25
     - serious
     - The first edge through a line that has been idle is 76 to 115 ps
       slower at tt than the next one, and the line bench's single stage
       times nine misses the bias ripple along the edge, so one-shot
       readings near a crossing read late where the line bench says early
       (oneshot bench at tt: 4 of 16 readings, at ss 1 of 16).
     - Open. The readings follow the detector within 3 ps, so the fault is
       in the delay the search compares, not in the arbiter. A bank whose
       capacitors sit at a rail before an edge and a bias with less ripple
       are the fixes tried (doc/failures/oneshot-line-delay.md).
     - oneshot bench at tt and ss (``oneshot`` in signoff/pending)
   * - DR-26
     - serious
     - Every wake confirms the kept band at vlo and at vhi, which costs about
       20 cycles that the relock budget of 12 + 5 + 25 cycles does not hold.
       The model's relock comes to 42 to 45 cycles at 500 MHz and 51 at ss
       and 300 MHz.
     - The confirmation is kept, because a kept band that no longer holds T
       must be searched again. The budget is carried by the model bench's
       relock row at 500 MHz. DR-43 later cut the wake into a band that held
       lock to one reading at vhi.
     - Model bench (``relock``) at every corner; logic bench wake cases
   * - DR-27
     - minor
     - At equal C_s·f_ref·vctl the line runs 13 to 15% slower with the bias
       clocked at 500 MHz than at 300 MHz, so one C_s does not map both
       rates onto one delay curve.
     - The model fits an effective C_s at each rate and takes it on a
       straight line in the period between them.
     - Model bench fit residual (2.2% at tt, 2.7% at ss)
   * - DR-28
     - minor
     - With bands wider than the plan's 1.16:1, the preset at the control
       extreme farther from T gives a first error of 350 to 530 ps, over
       the 150 to 260 ps the plan expects, though still over the 100 ps that
       lock_start needs.
     - None needed for the rows. The settling then starts from a larger
       error and takes longer, which the run lengths carry.
     - Loop bench (``start_error_ps``) at tt

Review of the corner runs
-------------------------

The line, model and loop benches were run at ss and ff on the present blocks
and their failures traced. DR-33 came from the bias studies of DR-17. Each
finding carries the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-29
     - serious
     - The line bench judged the bias by repeating code 0 at the end of each
       run and failed at ss and ff. At ss the move is not the bias. Code 0
       takes 208.4 ps per stage after power-up, 210.3 ps after a slot of
       code 31 and 214.7 ps after code 31 held through the wake, because a
       bank capacitor floats behind its off switch at the level it was left
       at and the off switches leak at 125 °C. The bias itself was still
       rising by 7% in current between 27 and 100 ns after the supply ramp.
     - The line runs give the bias 120 ns (100 ns in the model and loop
       benches) and judge it by the current of a replica starve pair over
       the period before the first and the last slot, within 1%. The code-0
       move is printed and not judged. The history of the nmos bank stays
       open under ``band_plan``.
     - Line bench (``drift_pct``, ``code0_move_pct``) and the model and
       loop benches' line runs (``line_scan_drift_pct``) at every corner;
       tests/test_mdllbench.py for the replica check
       (doc/failures/line-bias-creep.md)
   * - DR-30
     - serious
     - The model bench's 300 MHz line scan stopped at ff with "timestep too
       small" 352 ns in, with gear at a 4 ps limit. A wire load on the node
       that the message names, the gate-current or GIDL model off in any one
       group of devices, and a tighter trtol did not clear it.
     - The line runs of the model and loop benches take trap at ff, which
       ran the whole scan, and keep gear at tt and ss.
     - Model bench at ff (doc/failures/line-ff-gear-stall.md)

   * - DR-31
     - serious
     - The loop gain at the lock point of the middle band is a = 0.45 at ff
       (band 11, 45.7 MHz) against 0.22 at tt and 0.12 at ss. At ff the
       stage is almost wholly current-limited, so a band spans 1.56 to 1.78
       over vlo to vhi against 1.31 to 1.55 at tt and 1.19 to 1.34 at ss,
       and the line's slope at the lock point is 4.3 ps/mV against 2.7.
     - The pump ratio falls with the band. The copy of the pump's input
       mirror has three legs of 2 fins, and bands 0 to 3, 4 to 7 and 8 to 31
       use three, two and one of them, decoded from b2 to b4 in the pump,
       so the presets and the replica loop see no change. Each leg and the
       diode have series switches at one current density. The model takes
       one pump table per group. Measured at tt the groups give 1.34, 1 and
       0.55 times the middle group's current. A loop capacitor switched
       with the band was tried first and slowed the presets past the pump
       bench's own bound (doc/failures/cp-capacitor-groups.md). On the
       resized stage the model bench (runs of 2026-12-21) gives a = 0.129,
       0.157 and 0.212 at the middle bands 11, 3 and 16 of tt, ss and ff,
       in pump groups 2, 0 and 2, with bandwidths of 11.0, 13.6 and
       19.0 MHz, all inside the 0.12 to 0.22 budget. The 16-times stage
       moved the middle bands to 9, 2 and 13, and band 9 in the one-leg
       group gave a = 0.109 at tt. The two-leg group now reaches up to band
       11 (bands 0 to 3, 4 to 11 and 12 to 31), which gives a = 0.209,
       0.143 and 0.163 and 18.7, 12.3 and 14.2 MHz at tt, ss and ff (model
       bench runs of 2026-12-23, doc/failures/cp-group-middle-band.md).
     - Model bench at every corner (``pump_group``, ``loop_gain_a``,
       ``loop_bw_mhz``); tests/test_model.py for the group tables; the pump
       fault (a diode of 1 fin) moves the bandwidth out of the row
   * - DR-32
     - serious
     - A lock run at ss or ff needs a 1 ps step (DR-20) and would take about
       an hour of one thread.
     - The specification's two-run form at ss and ff, and at tt as well
       since the 16-times stage, where the whole settling on transistors
       took 4497 s of one thread (run of 2026-12-23; it stays as ``make
       lock``, outside CI). Every corner now runs at a 2 ps step, ff with
       gear, on the lock runs' 1e-16 C charge tolerance
       (doc/failures/loop-timestep.md). The settling run is
       the model with the controller RTL and the committed table of the
       corner, from the vlo preset of the middle band. The transistor run
       starts at the band's lock vctl from its line delay over the control
       range, with the bias settled there and vctl held by the bench in the
       pre-run, and runs 30 (ss) or 32 (ff) compared cycles with the pins set
       as in acquire and no logic. After 18 and 22 of them the reference
       period steps from 500 to 495 MHz, and the model's step from lock is
       compared with it as at tt. It must hold nine output edges in the ten
       cycles before the step and in every cycle after it, and every
       correction outside 2 ps must move vctl against the error. Runs of
       2026-12-21 give 15.7% and 16.7% against the model; at ss most of it
       is the start transient still drifting by 0.17 ps a cycle
       (doc/failures/loop-check-start-drift.md).
     - Loop bench at ss and ff (``lock_error_ps`` and ``start_error_ps``
       from the model run, ``step_error_pct`` from the period step, the edge
       counts, power, duty and intervals from the transistor run,
       ``check_corrections_wrong``, ``check_drift_ps_per_cycle``);
       tests/test_loop_bench.py for the correction, step and drift code
   * - DR-33
     - serious
     - The bias bench judged the wake over ten reference cycles and took the
       settled current in the two cycles after them, so a wake of eleven or
       more cycles read 10 and met its row. With sixteen windows the bias
       gave 11 cycles at ss and 13 at ss and -40 °C.
     - The bench judges sixteen wake windows and six control-step windows,
       takes each settled value after its last window, and leaves the
       figure out when the last window misses. The bias was mended at its
       cause (DR-18).
     - Bias bench (``wake_cycles``, ``settle_cycles``) at every corner and
       at the crossings (doc/failures/bias-wake-window.md)

Review of the self-calibrating loop
-----------------------------------

The loop was read as netlists, failure notes and the figures of the
clean-clone CI run, and the blocks were read against the coming mismatch,
noise and wire-load work.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-34
     - serious
     - The switched capacitor of the V-to-I sampled the control node itself.
       Each 50 fF packet left a 130 to 200 mV sawtooth on a 100 fF node,
       which reached the starve gates through the amplifier, and with no
       mismatch the nine output intervals in lock spread 4.96, 3.66 and
       26.7 ps at tt, ss and ff (CI run of ddc0698). Three filters after the
       sampling failed on wake or settling.
     - The bias is rebuilt so that no switched capacitor touches a node
       that reaches the stage gates. A 4-fin copy of the starve device ramps
       one of two 100 fF capacitors over a full period, and in the next high
       phase the capacitor meets the integrator's summing node at vctl and
       leaves I_s·T − C_s·vctl there. Two flying capacitors in antiphase
       set the held gate of a 256-fin output device that far above a replica
       gate, and a 128-fin diode makes vbp. The replica (vctl across 25 kΩ)
       presets the held gate until the second edge after enable. The bench
       now loads the bias with the starve gates of fifteen stages at 16 times
       the former fins and judges the stage-current spread over the nine
       T/9 windows at 300 and 500 MHz. The spread is 0.65 and 0.69% at tt
       and 0.33 and 0.46% at ss, the wake 7 cycles at both
       (doc/cases/bias.md). At ss and vhi the integrator output runs out of
       range and the stage current stands 10% low, and the replica's
       passive spread leaves the trim its largest start at ff and 300 MHz
       (doc/failures/bias-held-gate.md).
     - Bias bench (``spread_500_pct``, ``spread_300_pct``, ``wake_cycles``,
       ``g_err_pct``) at every corner and at the crossings, rows
       ``bias_spread_500``, ``bias_spread_300`` and ``bias_wake_block``
       (ff missed both spread rows at 1.09 and 1.01% before the switch
       phases were matched and the stage gates took their own output copy;
       on those cells the spread is 0.49 and 0.70% at ff, bias bench runs
       of 2026-12-24, doc/cases/bias.md); the loop bench's ``intervals``
       row gives 0.76, 0.47 and 1.90 ps at tt, ss and ff on those cells in
       the two-run form (runs of 2026-12-24), against 2.32, 1.17 and
       4.48 ps before them and 4.96, 3.66 and 26.7 ps on the former bias. The model takes the bias as a
       replica through one pole and a trim stepped once a reference
       period, with the output copy's pole between the trim's diode and
       the stage gates, fitted by the model bench from its bias block run
       (tests in tests/test_mdllbench.py and tests/test_model.py,
       doc/failures/model-output-copy-pole.md), and its period step agrees
       with the transistors' within 8.2, 8.0 and 8.6% at tt, ss and ff (loop bench
       model runs on the tables of ``make model-params`` of 2026-12-24);
       the intervals' remaining spread at ff is not traced
       (doc/failures/intervals-gate-kicks.md)
   * - DR-35
     - serious
     - The stage's delay sigma was estimated at about 5% of a stage. The
       spacing bench (20 seeds, band 11 at 500 MHz, the line delay set to
       one period on vctl with the real bias, run of 2026-12-22) gives
       31.5 ps peak to peak at its worst seed against 15 ps, 13.7 to
       31.5 ps over the seeds, and 5.5 ps with no mismatch. The
       stage delay sigma is 6.1 ps (2.75% of 222 ps),
       99% of it from the first inverter's nmos and nmos starve and the
       second inverter's pmos and pmos starve, which make the stage's rising
       edge. The spur of the worst seed is -20.5 dBc against the -35 dBc
       stretch row, and -25.2 dBc with no mismatch.
     - Every device that sets the stage delay took 16 times its fins, with
       the bank scaled alike. The spacing bench on that stage (run of
       2026-12-22, ``MDLL_SPACING_RUNS=3 signoff sim benches/spacing.toml
       spacing --corner tt``) gives 8.5 ps at its worst seed (seed 6),
       3.2 to 8.5 ps over the seeds and 2.5 ps with no mismatch, and a
       stage delay sigma of 1.54 ps (0.69% of 222 ps) against the 1.6 ps
       budget. The row is met, but the bench runs outside CI, so the row
       stays in ``signoff/pending``. The worst seed's spur is -31.4 dBc
       against the -35 dBc stretch row (doc/cases/spacing.md). On the
       bias's stage-gate copy and the stage with local band bits, at the
       table's middle band 9 (run of 2026-12-24), the worst seed gives
       9.98 ps, no mismatch 0.92 ps and the stage delay sigma 1.67 ps.
     - Spacing bench (``spacing_pp_ps``, ``ref_spur_dbc``, the worst seed's
       nine intervals, ``stage_sigma_ps`` and the device shares) at tt;
       tests/test_spacing.py and tests/test_flatten.py
   * - DR-36
     - serious
     - The tap buffer's 1-fin input pair has a threshold sigma of about
       10.6 mV, and a stage edge moves at about 4.5 mV/ps, so each tap adds
       about 2.4 ps. The spacing bench gives a sigma of 3.2 ps for
       the path from a line node to its output edge (tap, pulse gate,
       merge gates and output buffer), against the 1.0 ps budget.
     - The tap input devices took 16 fins. The spacing bench on the
       16-times stage (run of 2026-12-22) gives 0.91 ps a sigma for the
       path from a line node to its output edge, against 1.0 ps.
     - Spacing bench (``latency_sigma_ps``, ``stage_share_taps_pct``) at tt
   * - DR-37
     - serious
     - The first edge into a line that idled is 21 to 84 ps slower than five
       cycles later at tt, because a bank capacitor behind an on nmos switch
       creeps towards vdd while mid idles high. A first bank on pmos switches
       fixed tt and left 15.2 ps at ss. On the 16-times stage the pmos bank
       narrowed the high pulse by 6 to 100 ps a stage at ss, because its
       capacitor lags mid on the falling edge and the nmos bank lags out on
       the rising one, so the rising stage delay took both lags. At code 31
       P9 lost every edge, and P7's first edge came 28 ps after the fourth.
     - Both banks use transmission gates on the band bits and local
       complements, and each off capacitor is tied to its node's idle level
       (vdd on mid, vss on out), so no capacitor creeps or floats while the
       line idles. At ss and 500 MHz the first edge is within 0.90, 0.83 and
       0.02 ps of the sixth at codes 0, 10 and 21. Code 31 at 2.5 periods
       gives 23.3 ps, not traced. The line bench's delays at ss, 500 MHz
       and vlo agree with the first edge within 1 ps at codes 0, 10 and 16.
       The ties also take the history out of code 0 (code0_move_pct 0.027%
       at tt and 0.017% at ss, against 0.41% and 1.01%).
     - First-edge deck (``first_edge``) at ss, tt and ff, 500 MHz halves
       (runs of 2026-12-22 and 2026-12-23,
       doc/failures/dstage-first-edge-ss.md). At tt and ff the first edge is
       early by 6 to 15 ps at codes 10, 16, 21 and 31 and by 1.2 and 1.3 ps
       at code 0, past the 5 ps at every code but 0 (``first_edge`` in
       signoff/pending). On the stage with local band bits and the bias
       with its stage-gate copy (runs of 2026-12-24) the 500 MHz halves
       read 0.18 to 4.78 ps early at tt, within 5 ps at every code, and
       0.26 to 8.38 ps at ff, past it at codes 31, 10 and 16. The 300 MHz halves were stopped for run time. The oneshot bench (outside CI, ``make
       oneshot``) reads 0 of 16 signs wrong at tt and ss and 2 of 16 at
       ff, where code 8 at 300 MHz and vlo, 0.6 ps early in the band
       scan, reads 4.06 and 5.63 ps late (runs of 2026-12-24 on the
       present blocks, doc/cases/oneshot.md)
   * - DR-38
     - minor
     - The bank's bit trims absorbed exactly 0.15 fF of wire on each bit's
       node, so at 0.3 fF code 16 came out faster than code 15 and the
       smallest step grew to about 8.4%.
     - The bank is 16 times larger (3.22, 7.60, 15.82, 32.13 and 64.5 fF
       against a 70.4 fF fixed load), so the extra 0.15 fF is under 5% of
       the smallest bit and about 0.3% of the node between codes 15 and 16,
       whose step is 3.8% at tt. Each bit is not built from unit cells.
     - Line bench at tt with ``--at cwire=0.3e-15`` (run of 2026-12-23,
       schematic): no code out of order and a largest step of 5.82%, with
       range_low 1.402 GHz, range_high 7.676 GHz, band_overlap 83.3% and
       band_span 1.484 (doc/datasheet.md). The line bench with 0.15 fF on
       the rebuilt bias gives no order violation and a largest step of
       5.84%, 5.72% and 6.04% at tt, ss and ff (runs of 2026-12-23,
       doc/cases/rebuilt-blocks.md).
   * - DR-39
     - serious
     - The whole CI took 72 to 77 minutes against a 2-hour limit, a third
       of it the faults rerunning the model and line benches at three
       corners (the fault check took 1328 s of the 4624 s run), and the
       spacing and noise benches still have to fit. signoff runs no bench
       that no row uses, so the gate_phase, cp, pfd, retime and combiner
       benches never ran in CI ("not run, as no row uses them" in the
       clean-clone run of 6de835a), and a regression of the pump match,
       reset pulse, sign bias or pulse paths would have passed.
     - Each block bench carries project rows for its plan budget, at the
       corners where the plan binds it: ``gate_match`` (tt),
       ``pump_match`` (tt), ``pump_ratio`` (tt, ss, ff), ``reset_pulse``
       (tt, ss, ff), ``sign_bias`` (tt), ``lock_window`` (tt, ss, ff),
       ``pulse_paths`` (tt) and ``pulse_survival`` (ss). The pump bench
       prints the pump current over the bias reference current, whose band
       of 2.9 to 8.8 is the loop-gain budget carried to the pump, and the
       pump mirror fault is aimed at it. A one-stage bench
       (benches/stage.sp) steps the band code at vmid with the stage
       between its neighbours and counts codes that are not slower than the
       code below (``band_order``), and the band-bit fault is aimed at it.
       The bandwidth and band_overlap rows stay as they were. Every row is
       met at its corners. The stage bench takes 317 to 397 s of one thread
       a corner against 1582 s for the line bench at tt, and the pump bench
       100 to 113 s. The band-bit fault fails ``band_order`` with 15 codes
       at tt, ss and ff. The mirror fault gives a ratio of 9.15 at tt and
       14.7 at ff and fails the row there, but only 5.52 at ss, inside the
       band: its 1-fin diode needs 0.55 V on ibias at ss, which leaves the
       bias block's pump copy 0.12 V and puts it in triode, so the pump
       current rises by 1.33 times instead of four. The bandwidth row
       would not catch it at ss either.
     - Block benches and the stage bench at tt, ss and ff (runs of
       2026-12-22, doc/datasheet.md, Block figures); the two faults on
       patched copies at tt, ss and ff (doc/datasheet.md, Bench times);
       tests/test_order.py for the band-order count
       (doc/failures/ci-block-benches-unused.md). On the rebuilt blocks the
       whole clean-clone .ci/run of 1361c11 took 5330 s, and that of 4cb076e
       3830 s, with the spec
       check running ten benches at a time (doc/failures/ci-spacing-time.md)
   * - DR-40
     - serious
     - The search had never run on transistors. The lock run overrides the
       band, and the logic bench closes the search around the model, whose
       band table comes from the line runs that DR-37 shows differ from the
       first edge through an idle line.
     - The search runs on transistors at tt, 300 and 500 MHz, once per
       change of the line or bias, outside CI (benches/search.toml, the
       loop bench's deck with the band override off). The runs of
       2026-12-22, on the former bias and the first-cut stage, chose band 10 at 500 MHz against the
       table's 11 and band
       17 at 300 MHz against 18, both reading c_lo low, and locked within
       0.08 and 0.53 ps with nine edges a cycle after 157 and 152 cycles of
       search. At 300 MHz the nine intervals spread by 46.9 ps with no
       mismatch (DR-34). On the rebuilt bias and the 16-times stage the 500 MHz
       run of 2026-12-23 chose the table band 9 and locked within 0.19 ps
       after 147 cycles of search; the 300 MHz run of 2026-12-24 on the
       present blocks chose the table band 14 and locked within 1.22 ps
       with intervals spreading by 2.28 ps.
     - Search runs at 300 and 500 MHz (doc/datasheet.md, Search on
       transistors); tests/test_search.py for the table band, the codes
       read and the state counts
   * - DR-41
     - serious
     - The static phase error row is untrimmed, so it binds under mismatch,
       yet the pfdcp bench ran with every device nominal (1.06 ps at ss).
       The pump's servo compared a 4-fin replica source with a 24-fin
       source and a 2-fin replica sink with a 12-fin sink, about 13% sigma
       between up and down, and eight seeds with per-device offsets gave
       -12.0 ps at one of them.
     - The pump's replica is the size of the source and sink it copies
       (84 and 48 fins, the sink itself 46 fins to cancel the longer down
       pulse of the steering crossover), the mirrors take four times their
       fins and the amplifier pair 16. pfdcp is a command bench at ss with
       20 fixed seeds and offsets on every device of both reference gates
       and input buffers, the R0 dummy, the taps, the detector and the
       pump. The worst seed gave 8.18 ps against the 10 ps row, 0.18 ps
       over the plan's 8 ps budget, set by the input path (5.07 ps of
       it), which the pump does not contain. On the present blocks the
       deck holds 494 mismatched devices, each seed draws anew, and the
       worst seed gives 13.30 ps with a sigma of 4.99 ps over the seeds
       (run of 2026-12-24), so the row is open (``static_phase_error`` in
       signoff/pending). The pump ratio still
       spreads by 19% sigma at tt, because the bias's 4-fin pump copy was
       not resized, so the bandwidth reaches 25.9 MHz at the highest of
       20 seeds at tt (run of 2026-12-24 on the present tables) and
       11.3 MHz at the lowest at ss (scaled to the present ss table).
     - pfdcp bench at ss (``static_phase_error``), pump bench at tt, ss and
       ff (``pump_match``, ``pump_ratio``), ``make pump-seeds`` at tt and
       ss (doc/cases/pfdcp-mismatch.md); tests/test_pfdcp.py and
       tests/test_pump_seeds.py
   * - DR-42
     - serious
     - The two-run form's settling run is the SystemVerilog model, so
       lock_start and lock_error are model figures, and no transistor
       detector, pump or bias settles a large error anywhere in CI.
     - The loop bench's settling run is an ngspice run of 80 cycles from
       the vlo preset with the controller RTL in d_cosim. The stages and
       the bias are behavioural (benches/behav/dstage_fit.sp and
       bias_fit.sp), fitted by the bench's script from the corner's
       committed table, and the reference gates, taps, detector, retime
       and pump are transistors. It starts 428, 163 and 476 ps from lock
       and ends within 2.39, 0.44 and 7.16 ps at tt, ss and ff, in 1236
       to 1360 s of one thread, and the model agrees with it within
       14.0%, 3.9% and 13.8% (runs of 2026-12-24). ``make lock`` on
       bb65278 started 426 ps from lock and held within 0.79 ps over its
       last 20 cycles at tt, with the model within 13.6% and 7.9%.
     - Loop bench at tt, ss and ff (``lock``, ``lock_typical``,
       ``lock_start``, ``model_agreement``); tests/test_settle.py;
       ``make lock`` at tt (doc/datasheet.md)
   * - DR-43
     - serious
     - Relock at ss took 55 cycles against 50. On a wake the controller
       confirmed the kept band at vlo and at vhi, each reading holding its
       preset for 6 cycles with a sign wait of up to 10, so the pump
       started 39 cycles after the wake.
     - A band that held lock when standby was entered is read once, at
       vhi, at the first look, so the pump connects 26 cycles after the
       wake. A line that has slowed past the band reads late and starts a
       full search, which the logic bench's wake with the line 1.10 slower
       shows. A line that has become faster is not read and locks below
       vlo (doc/failures/relock-confirmation.md). Relock is 34, 40 and 33 cycles at tt, ss and
       ff (model bench runs of make model-params of 2026-12-24).
     - Model bench (``relock``) at tt, ss and ff; logic bench cases
       standby_locked, drift_wake, drift_edge and standby_acquire
   * - DR-44
     - serious
     - The window and the detector reset were a large resistor into a node
       made mostly of wire. With the wire doubled the reset pulse reached
       75.5 ps at ss, the window 40.5 ps at tt, and at ss the window flop
       no longer fired.
     - Each delay node carries the gate of a 24-fin nmos as its capacitor
       (1.15 to 1.75 fF over the corners), with 9.5 and 12 kohm, so the
       wire is 6 to 12% of the node on the edge that sets the delay. A
       capacitor written with cscale was tried first and spread by rscale
       times cscale, 1.83 times from ff to ss, past the reset row at 0.3 fF
       (doc/failures/pfd-wire-delay.md). Every bench deck names {cwire} on
       its own nets. At 0.15 and 0.3 fF the reset pulse is 34.6 to 56.6 ps,
       the window 25.5 to 29.5 ps and the sign bias at most 2.1 ps at every
       corner.
     - pfd and retime benches at tt, ss and ff at 0.15 and 0.3 fF
       (doc/cases/delays-wire.md; ``reset_pulse``, ``lock_window``,
       ``sign_bias`` in CI at 0.15 fF)
   * - DR-45
     - serious
     - .noise at a frozen switch state can't show the sampled bias's noise,
       and the sources inside the bias loop are low-passed by it before the
       DLL loop high-passes them.
     - Pending: the noise bench and budget are not built yet. The method
       of the plan carries the sampled sources in discrete time.
     - ``noise`` and ``random_jitter`` in signoff/pending
   * - DR-46
     - serious
     - The line's band scan ran twice a corner, in the line bench and in the
       model bench's fit, and the spacing and one-shot benches ran outside
       CI.
     - The model bench prints the range rows from its own scan of every band
       at vlo and vhi at 300 and 500 MHz (``fit.band_figures``, the line
       deck's arithmetic), and the locked range rows read them. The line
       deck stays as ``make line`` for design and the crossings.
       On the same tree the model bench's four figures and the line
       bench's agree within 0.12% at tt, ss and ff (runs of 2026-12-24).
       They are not equal, because the two scans hold each code for two
       periods against three at 500 MHz, wake the bias over two slots
       against 120 ns, and load ibias with the pump cell against its
       input diode. The spacing bench is back in the spec check at tt
       (9.98 ps at the worst of 20 seeds), and the one-shot readings run
       in it at tt, ss and ff on a short reading deck without the
       combiner and output buffer, at 2331 to 3295 s of one thread a
       corner against the plan's 15 minutes. With both, the clean-clone
       CI run of 91a64a9 took 5944 s, past the plan's 90 minutes.
     - Model bench (``range_low``, ``range_high``, ``band_overlap``,
       ``band_span``) at tt, ss and ff; tests/test_mdllbench.py for the
       range figures; spacing bench (``edge_spacing``) at tt and oneshot
       bench (``oneshot``) at tt, ss and ff; ``oneshot_time`` and
       ``ci_time`` in signoff/pending
   * - DR-47
     - minor
     - Statements that the files contradicted: the spacing case's middle
       band, the C_s/C of the pump-ratio row, the README's tuning range at
       ss, the detector and retime comments on what sets their delays, and
       the pump cell's old bands and currents.
     - The spacing bench starts at the committed table's middle band and
       lock vctl, and its run at band 9 gives 9.89 ps at the worst of 20
       seeds (doc/cases/spacing.md). The pump-ratio row gives the tables'
       C_s/C of 0.059 to 0.065, the README gives the tuning range as
       measured, the delay comments give the gate capacitor, and the pump
       cell's comment is removed.
     - The documents against the runs they name
   * - DR-48
     - minor
     - The benches drove the reference at 40% duty only, and the model's
       period-step agreement at tt fell from 11.7% to 19.7% at 60% duty.
     - Open: the loop bench takes the duty as an argument
       (``loop_duty60`` in benches/search.toml, outside CI). At 60% the
       settling run and the transistor run (pieced from a settling rerun
       and a stopped bench's transistor run, 2026-12-24) hold the
       intervals (0.75 ps), duty (52.75%) and power (3.53 mW), and the
       model agrees within 13.96% on the settling and 13.45% on the period
       step, against 14.0% and 8.2% at 40%. The model does not take the
       reference's falling edge yet.
     - ``reference_duty`` in signoff/pending; benches/behav/README.md
   * - DR-49
     - serious
     - A first-order formula gave 12.1 MHz at ss, 23.6 measured; at ff,
       125 °C, 0.665 V the loop rings, 80.4 MHz.
     - Kick-measured. Input filter plus 10-fin pump group: 16.6 MHz, but
       ss starts 79.7 ps from lock.
     - ``closed_loop_bandwidth``, ``bandwidth_crossing``
