Design notes
============

These notes keep each design failure met while the first loop was built, with its cause and its
fix, and the figures that the block benches gave on the way. Every figure here comes from the
schematic (transistors and kit devices, no layout) unless it says otherwise. Figures from the
behavioural stand-ins say so.

Loop and benches
----------------

Behavioural loop first
   The loop was first closed on the stand-ins in ``benches/behavioural`` (a phase-integrating
   oscillator of 100 MHz/V, a pump of 1.0 mA, XSPICE flip-flops and divider, the planned filter).
   From a 0.199 ns step at 2.40 GHz it settled within 2% of the step in 795 ns, with a largest
   VCTRL excursion of 0.175 V and 0.46 ppm over the last 40 reference cycles. The excursion agrees
   with the planned 0.9 V per nanosecond of phase error. These figures are from the stand-ins, not
   from the model or the transistors.

Phase integrator with no DC path
   The stand-in oscillator integrates its frequency on a 1 F capacitor, and its operating point
   failed with a singular matrix. Its current now starts at time zero and a 1 TΩ resistor gives
   the node a DC path.

Phase run disturbed after the release
   The first version of the loop bench took the divider's phase from edges after the pump was
   enabled. The arbitrary reference phase of that run then pulled the loop, so the predicted edges
   were wrong by nanoseconds. The phase run now keeps the pump disabled throughout, and the edge
   after the release is extrapolated from the free-running divider.

Frequency error from the end edges alone
   Over 40 reference cycles, 3 ps of edge jitter at either end reads as 6 ppm. The frequency of the
   divided clock is now the least-squares slope of edge time against edge count.

Operating point of the whole loop
   The loop deck's operating point ended in NaN at typ and in a singular matrix at fast, because
   the self-biased buffers hold the divider clock at mid-rail and leave every TSPC stage half on,
   and because the transistors' internal noise nodes have no DC path of their own. The deck holds
   both buffer outputs low with ``.ic`` for the operating point only, and ``rshunt`` puts 1 TΩ from
   every node to ground. A supply ramp from zero also gives an operating point, but the bias block
   then needs 130 to 170 ns to settle VVAR, which would add that time to every loop run.

Preset frequency off by up to 0.18%
   The loop deck's oscillator ran 1,840 ppm slow at typ and 1,755 ppm slow at fast against the
   oscillator bench at the same code and VCTRL. The oscillator bench biases the varactor from a
   10 µA replica in the deck with VHOLD at exactly vdd/2, while the bias block's VVAR sits about
   50 mV higher (VHOLD 23 mV above vdd/2 from the replica current, and a larger replica drop), so
   the varactor holds more capacitance in the loop. The loop bench now corrects the preset with the
   measured Kvco in a second phase run, and starts the settling run from whichever preset gave an
   operating point.

Operating point depends on the preset
   At fast, the loop deck found an operating point at VCTRL 0.621 V and none at 0.662 V (a singular
   matrix in the varactor's bias resistor, then failed gmin and source stepping). Op-by-transient
   with a 10 ps step found one, but let VCTRL drift from 0.66 to 0.55 V during its pseudo-transient,
   so it cannot hold a preset. The settling run therefore uses exactly the preset of a phase run
   whose operating point converged, and a phase run that finds no operating point is tried again
   with VCTRL moved by 5 mV, up to three presets in all.

Undershoot of the transistor loop
   A first 242 ns run of the transistor loop at typ took a 0.21 ns step to zero in 100 ns and on to
   an undershoot of -66 ps at 180 ns (32% of the step, against 13% for the behavioural stand-ins),
   followed by a tail with the time constant of R and C1 (about 240 ns). With 700 ns of settling the
   tail would still move the last 40 cycles by about 14 ppm. The bench now applies 0.15 ns and
   settles for 1,000 ns before the measured cycles. The larger undershoot points to less phase
   margin than planned (1.24 pF on VCTRL against 1.1 pF, and about 1 ns of divider delay); the loop
   model will quantify it.

Cost of the transistor loop
   A first 20 ns run of the whole transistor loop at typ cost about 19 ms of CPU per time point
   (2,855 points, 55 s of transient), with 3.6 Newton iterations a point, and device evaluation took
   over 90% of it. The loop deck therefore drives its static controls through resistors rather than
   through kit buffers, uses KLU and a reltol of 2e-3, and releases the detector at 30 ns. Looser
   abstol and vntol broke the operating point. The run times of the sign-off run are in the table
   below. The whole loop takes 61 to 77 minutes a corner on one thread, which is over the 30 minutes
   a corner, so the two-run split of the specification comes with the loop model.

Slow VCTRL deck stuck in its operating point
   In the sign-off run on commit 23bc479, the VCTRL capacitance deck at slow found no operating
   point by gmin or source stepping, and ngspice's default op-by-transient (100 ns steps over
   10 µs) ran past the bench's 30 minutes. The deck now starts its own op-by-transient with 10 ps
   steps over 10 ns. VCTRL is held by the probe source there, so no preset drifts, and the deck
   takes about two minutes at each corner.

Run times
   The sign-off run on commit 23bc479 (``.ci/run`` on a clean clone, three corners in parallel on
   eight cores, schematic) gave these times.

   ======== =============================== =============================== ===============================
   corner   oscillator bench (160 runs)     loop bench, whole               loop settling run
   ======== =============================== =============================== ===============================
   typ      520 s, 4.9 s a run              3,806 s                         3,356 s, 194,765 points, 17.2 ms
   slow     timed out in the VCTRL deck     3,658 s                         3,197 s, 194,269 points, 16.4 ms
   fast     560 s, 5.4 s a run              4,592 s                         4,034 s, 223,200 points, 18.1 ms
   ======== =============================== =============================== ===============================

   The ``.ci/run`` of commit 4ba84d2 on a clean clone (extracted bank, eight cores, with helpers'
   runs beside it) gave these CPU times of each bench's ngspice runs and testbench. The whole run
   took 50 minutes and 236 CPU-minutes, and the oscillator bench, at a lower priority, ended last.

   ======== ============ ============ ============ ============ ==============================
   corner   loop         oscillator   model        spur         pump, ten samples
   ======== ============ ============ ============ ============ ==============================
   typ      2,250 s      1,116 s      352 s        371 s        143 to 160 s a sample
   slow     2,032 s      1,058 s      337 s        349 s
   fast     2,614 s      1,216 s      372 s        354 s
   ======== ============ ============ ============ ============ ==============================

   From that run on, each bench's printed CPU time also counts its own Python process.

Loop in lock
   In that run the loop locked at every corner, to 0.41 ppm (typ), 1.23 ppm (slow) and 0.14 ppm
   (fast) over the last 40 reference cycles, and settled to 2% of a 0.15 ns step in 541, 675 and
   528 ns. Two findings stay open for the pump and detector work. The static phase error in lock is
   -38 ps at typ and -46 ps at slow (FB early), close to the 50 ps of the static phase row before
   any mismatch. VCTRL also dips by up to about 90 mV at every reference edge in lock at typ, which
   the spur bench will have to show against its row.

Shared bench conventions
   Every deck includes ``header.spice``, ``cells.spice`` and ``stdcells.spice`` from its run folder,
   whose ``.spiceinit`` loads ``psp103.osdi``, ``psp103_nqs.osdi`` (RF varactor devices) and
   ``r3_cmc.osdi`` (rppd). The first decks failed with "Unable to find definition of model
   res_rppd" before the last two were added. ngspice prints every ``meas`` result as
   ``name = value``, which a bench script reads as a figure, so intermediate results carry a dot in
   their names (``edge.t0``) or are computed with vector expressions. A ``.param`` value is not a
   vector in ``.control``, so decks export what they need with ``.csparam``.

Runs ended by a stray kill
   Two runs of the buffer and divider benches ended with SIGTERM while the first behavioural loop
   was being stopped with a kill that matched every ngspice process on the machine. Both passed when
   rerun. Processes are now stopped by their own job.

Two runs in place of the whole loop
   CI's loop bench makes the specification's two runs for each channel. The settling run has the
   bias block, detector, pump and filter on transistors, and an oscillator and divider fitted at
   the corner: an XSPICE ``d_osc`` at the FB rate whose frequency follows the tuning spline of the
   lock code, behind the tuning port's pole-zero, with the divider's delay and the VCTRL load that
   the tuning deck measures less the pump side. The ten cycles run the whole transistor deck from
   the settled code, VCTRL and C1. Its first typ run (commit before the pump fix, outside signoff)
   settled a 0.161 ns step in 562 ns at 2.40 GHz and 550 ns at 2.48 GHz, with 0.11 ppm over the
   last 40 cycles. The ten cycles at 2.40 GHz counted every cycle, moved C1 by +8.0 mV against a
   late FB and drew 8.86 mW.

FB edge skipped by the time step
   A behavioural ramp for FB was stepped over at a 250 ps step, and its edges wandered by up to
   100 ps. FB now comes from a ``d_osc`` phase integrator through a ``dac_bridge``, whose events are
   breakpoints. ``d_osc`` ignores its output delays, so FB first came 0.89 ns early. The divider's
   delay now sits in a ``d_and`` gate, named as an ideal element of the stand-in.

Kit buffer edges between time points
   With the default chgtol the kit buffers' output edges scatter by ±2 ps between coarse time
   points, which a 2% band of the step reads as unsettled. A chgtol of 1e-16 removed it at five
   times the time points. The edges are now timed at their sources, which sit on breakpoints, and
   the buffers' median delay is added.

Detector state left by the operating point
   A DN left set by the operating point locked the detector one cycle off in the settling run, so
   one reference edge with no FB edge after it now precedes the release. In the ten-cycle run a
   clearing pulse with no DN pending set UP instead and sent VCTRL to the rail, so that run reads
   the state of UP and DN at its pause and clears only what is set.

False miscount
   FB edges 4 ps from a divider clock edge gave a count of 32 against 30. Cycles are now counted
   between points half a clock period clear of the clock edges.

Whole deck with no operating point
   At typ and the 2.48 GHz preset (code 8, 0.581 V) gmin and source stepping failed, and ngspice's
   default operating point by transient (100 ns steps over 10 µs) ran for half an hour. Limiting
   that fallback to 2 ns of 10 ps steps found an operating point there. In the sign-off run of
   commit e705dd3 the slow corner's fallback failed outright (a singular matrix in the varactor's
   bias resistor), and where a 2 ns fallback did succeed at slow it lost the preset: VCTRL started
   at 0.078 V instead of 0.569 V, the pump railed it, and FB gave no edge for 100 ns. With 10 GΩ
   node shunts and a gmin of 1e-10 the operating point converges in dynamic gmin stepping at typ,
   slow and fast on both channels. The bench now takes an operating point found only by transient
   as a failure and retries the preset 5 mV away. The first version also took the warning of a
   failed source stepping for an error.

Whole loop at typ for the model comparison
   The whole transistor loop at typ (``make loop`` on commit 3f1a98a) took 7,974 s of CPU for
   212,384 time points, 37.5 ms each on a machine that ran two sign-off runs beside it. It started
   from code 18 at 0.6329 V, the VCTRL of its corrected phase run, whose FB still ran 214 ppm fast,
   took a 0.150 ns step, settled to 2% in 516 ns, and gave 0.46 ppm over its last 40 cycles, -4.3 ps of
   final phase and 8.87 mW. Its phase record is ``tests/cases/whole_loop_typ.csv``, copied from the
   run folder and written by ``benches/kelso/whole.py``. ``model/compare.py`` with the typ fit of
   commit fc2738b gives an overshoot of 17.9% for the record against 13.7% for the model, 23.8%
   apart, and settling in 512.5 against 550 ns, 7.3% apart. Phase errors in ps a cycle: record
   150, 120, 91, 64, 39, 18, 1, -13, -23, -28, -31, -31; model 150, 117, 83, 53, 30, 12, 0, -9,
   -14, -18, -20, -21. Started from the record's own VCTRL, 4.8 mV below its lock point on the
   model's curve, the model gave 9.5%, so the comparison now starts the model in its own lock.

Whole loops on the redrawn pump
   ``make loop`` at typ and at slow (``signoff sim benches/whole_loop.toml whole --corner C`` with
   KELSO_CHANNEL=2.40, one thread each, started on commit 977cb15 beside the other benches of this
   work) replaced both records in ``tests/cases/``. The runs ended after commit 1238c60, whose
   circuits and whole-loop bench equal those of 977cb15, and each record's header names the commit
   at its end. The typ run took 3,776 s of CPU and the slow run 3,288 s.

   ====== ========== ================ ============ ============= ========== ========
   corner code, VCTRL preset error   settling (2%) final phase   lock       power
   ====== ========== ================ ============ ============= ========== ========
   typ    18, 0.5931 144 ppm          441 ns       -3.0 ps       0.14 ppm   11.26 mW
   slow   11, 0.5392 4 ppm            704 ns       -13.6 ps      1.45 ppm   8.95 mW
   ====== ========== ================ ============ ============= ========== ========

   The model and both records compare as ``make model`` writes below. At slow, where the preset lay
   4 ppm from lock, the model overshoots 12.4% against 15.1% and settles in 675 against 700 ns. At
   typ the whole loop started 144 ppm off its lock, as the kicked oscillator runs near VHOLD read
   high (``signoff/pending``, oscillator-start-vhold), so its record holds the correction of that
   frequency error as well as the step, and it overshoots 7.9% against the model's 14.5%. The
   frequency error alone moves FB by 1.8 ps a cycle until the loop corrects it, which is about the
   size of that gap, but no run separated the two.

Settled phase against the pump balance (RV-20)
   The balance deck at each record's VCTRL (``benches/deck.py pump_lock.sp --corner C --param
   vlock=V`` on commit 977cb15, no mismatch) gives -0.95 ps at typ (0.5931 V) and -2.32 ps at slow
   (0.5392 V). The typ record settles to -3.0 ps, within 2.1 ps of it. The slow record falls to
   -34.7 ps at 170 ns and creeps back to -25.1 ps at 400 ns, -18.1 ps at 600 ns, -14.1 ps at 1 µs
   and -13.4 ps at 1.4 µs, 11 ps from the balance. The trim loop no longer follows VCTRL, yet the
   creep has the shape that RV-20 found on the former pump, so it is the loop's own tail through
   the filter's zero (R C1 is 290 ns at slow), not the trim loop. The offset that remains at slow
   is not explained. A kicked oscillator run that averaged the current from VCTRL's source over its
   cycles read 195 nA at slow and 565 nA at typ, which does not follow the gap and most likely
   holds the varactor's charging after the kick. Finding the offset needs whole-loop runs at slow
   with parts of the loop replaced, which were not run. The offset was later traced to unequal
   loads on the detector's inputs (Detector inputs and the settled phase at slow).

.. model comparison, written by model/compare.py

Model against the recorded whole loop
   The model ran the recorded whole transistor loop's phase step (benches/kelso_bench.py whole at
   typ on commit 1238c60 with local changes) with the fit whose origin reads: Copied by
   model/write_fit.py from the fit of benches/kelso_bench.py model at typ on commit 977cb15, from
   the schematic with the extracted bank. It overshot by 14.5% against the record's 7.9%, 83.6%
   apart, and settled to 2% in 600.0 ns against 437.5 ns, 37.1% apart.

   The model ran the recorded whole transistor loop's phase step (benches/kelso_bench.py whole at
   slow on commit 1238c60 with local changes) with the fit whose origin reads: Copied by
   model/write_fit.py from the fit of benches/kelso_bench.py model at slow on commit 977cb15, from
   the schematic with the extracted bank. It overshot by 12.4% against the record's 15.1%, 17.7%
   apart, and settled to 2% in 675.0 ns against 700.0 ns, 3.6% apart.

   ``make model`` rewrites these paragraphs.

.. end of the model comparison

Cost of the loop bench
   The loop bench is over its 15 CPU-minutes a corner. These are the recorded attempts, each with
   the CPU time that the ``time`` command gave for every ngspice run of one ``signoff sim`` at typ,
   schematic.

   1. Commit 675d524: the divider deck went from nine FB periods to three. On a machine loaded to
      5 to 10 the settling runs then took 520 to 620 s a channel, the ten cycles 650 to 780 s, and
      the fits about 1,000 s, about 60 CPU-minutes a corner.
   2. Commit fc2738b, against commit f6012fd on a machine loaded to 3 to 6. Before: 3,884 s at typ,
      of which the settling runs took 620 and 633 s, the ten cycles 676 s at 2.40 GHz, the pump
      deck 3 × 65 s, the detector deck 2 × 120 s, the divider deck 2 × 112 s, the tuning deck 2 ×
      36 s, and 24 oscillator runs 20 to 22 s each, one of them run by both channels into the same
      folder. The pump deck now takes steps of up to 200 ps between its pulses (65 to 10 s; the
      currents move by under 0.1%), the detector deck measures its third cycle with a 30 ps step
      limit (120 to 34 s; the overlap moves from 0.395 to 0.402 ns), the divider deck runs one FB
      period after power-up (112 to 63 s; the delay is the same to 0.01 ps), the oscillator deck
      stops at 9.5 ns instead of 12 ns (about 20% less; the frequency reads 0.3 MHz lower), and both
      channels share one table of oscillator runs.
   3. A looser charge tolerance in the settling run (``chgtol`` 1e-13 and 5e-14 against the default
      1e-14) halved its CPU time at typ (302 and 343 s against 620 s), but moved its figures:
      settling 525 ns became 800 and 500 ns, overshoot 16.0% became 19.2% and 13.2%, and lock
      0.23 ppm became 0.71 and 1.04 ppm. It was not taken. ``trtol`` 20 and ``itl4`` 30 left the
      step count unchanged, and Gear integration took a third more steps.
   4. Commits 920a55e, 010f2d1 and 181e7c4 (the same bench as 010f2d1), against the bench of
      commit d50b8b6. The ten transistor
      cycles used to start the oscillator from rest with the class-B pair and wait 32 ns for two
      regular FB rises, so the first compared edge came at 41.7 to 43.9 ns of about 173 ns. The
      deck now enables the class-C core from time zero, keeps the class-B pair off, kicks the tank
      with 34 mV a side (about 20 mA in the coil, about 1% above the steady swing in the first
      2 ns), holds VCTRL at its preset for the first 6 ns, pauses at the first FB rise after 4 ns,
      and takes the FB period from the divider clock. The first compared edge now comes at 29.2
      to 31.0 ns, and the run ends 1.5 ns after the last compared edge instead of half a period
      after it, about 157 ns in all. The settling runs and the fits did not change and took
      exactly the same iterations. Each run below is ``signoff sim signoff/kelso.toml loop
      --corner C`` (schematic with the extracted bank) on a machine that ran three other
      helpers' benches beside it, at a load of 9 to 12 on 8 cores.

      ====== ======================== ============== ==========================================
      corner run                      ``loop_cpu_s`` ten cycles, Newton iterations (2.40, 2.48)
      ====== ======================== ============== ==========================================
      typ    d50b8b6, two workers     1,427 s        96,200 and 98,347
      typ    920a55e, one worker      1,504 s        89,494 and 91,607
      typ    010f2d1, one worker      1,434 s        86,885 and 88,969
      slow   d50b8b6, one worker      1,308 s        81,635 and 82,347
      slow   920a55e, one worker      1,357 s        75,685 and 76,391
      slow   181e7c4, one worker      1,244 s        73,467 and 74,176
      fast   d50b8b6, one worker      1,652 s        121,149 and 125,317
      fast   920a55e, one worker      1,690 s        112,621 and 116,473
      fast   181e7c4, one worker      1,600 s        109,307 and 113,146
      ====== ======================== ============== ==========================================

      The iterations of the ten cycles fell by 7% with the start and by 10% with the earlier stop.
      The CPU time follows only loosely, because the time an iteration took moved by up to 20% with
      the load (3.9 ms at typ in the first run, 4.3 ms in the last, for the same deck). At the first
      run's 3.9 ms the 19,000 fewer iterations at typ are about 70 s a corner, so the bench stays
      near or above the 1,300 s a corner that the CI budget needs at typ and fast. Only the figures of the ten cycles
      moved, by up to 2.2 ps, 2.8 mV and 0.001 mW, because VCTRL no longer drifts while they are
      compared (VCTRL lifted as the tank starts).

      ======== ======================= ======================= =======================
      corner   ``static_phase_ps``     ``vctrl_ripple_mv``     ``power_mw``
      ======== ======================= ======================= =======================
      typ      -28.67, -27.83 before   60.72, 52.62 before     8.8754, 8.9816 before
      typ      -27.80, -27.55 after    59.72, 52.63 after      8.8754, 8.9809 after
      slow     -36.44, -29.14 before   54.84, 51.67 before     7.0981, 7.2133 before
      slow     -34.24, -27.94 after    52.01, 52.42 after      7.0978, 7.2133 after
      fast     -16.28, -12.27 before   70.92, 64.87 before     10.9568, 11.0830 before
      fast     -15.52, -11.95 after    69.98, 65.02 after      10.9568, 11.0831 after
      ======== ======================= ======================= =======================

      Both channels are given, 2.40 GHz first. ``miscounted_cycles`` stayed 0 and
      ``correction_sign`` +1 everywhere. The typ figures of commit 010f2d1 equal those of
      920a55e to the last printed digit, because the cycles figures take exactly the eleven
      compared edges, and so do the slow and fast figures of commit 181e7c4.

   What is left is the two runs that the specification sets. The settling run spends about 1,100
   Newton iterations a reference cycle at 3.8 ms each: about two thirds around the rising edges
   and the pump pulses, one third around the falling edges of REF and FB, which switch the
   detector's clock inverters and its PHASE_OK delay chain. The ten transistor cycles, with their
   lead-in, take 24,374 time points of 7 ps, held by the 8 ps step limit that the oscillator deck
   shares so that the trapezoidal rule shifts both frequencies alike, and 98,000 iterations at
   6.9 ms. Both runs for both channels need about 2,600 s at typ, over the 900 s of the budget
   before any fit, so the budget stays open in ``signoff/pending``. A 10 ps step limit in the
   oscillator deck and the whole deck would save about 14% of their time, but at code 0 and
   0.3 V at typ the oscillator deck reads 2.58056, 2.57849 and 2.57599 GHz at 8, 10 and 12 ps:
   the trapezoidal rule puts the frequency about 3.7 MHz low at 8 ps, by the square of the step,
   and 5.8 MHz low at 10 ps. It was not taken. In the sign-off run of commit 3f1a98a the loop
   bench took 3,557, 3,126 and 3,886 s of CPU at typ, slow and fast, the oscillator bench 1,392,
   1,300 and 1,513 s, and the model bench 458 s at typ and 478 s at fast.

Model against the settling run's overshoot
   ``agree_overshoot`` is missed at slow. These are the recorded attempts, on the schematic.

   1. Sign-off run of commit e705dd3: 32 to 34% at slow (model 11.1% against 16.4% at 2.40 GHz),
      14 to 15% at typ and 15 to 16% at fast.
   2. Tolerance of the settling run, at typ and 2.40 GHz (``loop_settle.sp`` from the settled
      state of commit f6012fd's loop bench): its overshoot is 16.0% at the bench's tolerances,
      16.8% with ``chgtol`` 2e-15 (834 s of CPU) and 16.4% with ``reltol`` 5e-4 (740 s), against
      the model's 13.7%. The gap is not numerical.
   3. The pump's small-signal gain. ``benches/pump_gain.sp`` (detector, pump, bias and filter, FB
      100 ps early and late at 0.6 V, net charge of the fifth cycle) gives 0.860, 0.723 and
      1.007 mA at typ, slow and fast, 0.87, 0.88 and 0.84 of the settled current that
      ``benches/pump.sp`` gives and the model uses. With the model's pump currents scaled by 0.891
      its overshoot at typ rises from 13.7% to 14.4%, and at slow, with the settling run of the
      sign-off run of commit 3f1a98a, scaling by 0.85 moves it from 11.1% to 12.1% against the
      run's 16.5%. Phase errors at slow, in ps a cycle from the step: settling run 166, 133, 99, 68,
      41, 19, 1, -14, -25, -33, -38, -40, -40; model 166, 129, 89, 55, 30, 12, 0, -8, -13, -16, -18,
      -18, -19. The run corrects 10 to 15% less in its first cycles, which the pump gain explains,
      and undershoots twice as deep, which it does not. The cause of the undershoot is not found,
      and the gain is not in the model yet, because it would add two detector runs to every fit.
      The whole transistor loop at typ overshoots more again, 17.9% against the settling run's
      16.0% and the model's 13.7% (Whole loop at typ for the model comparison).
   4. Up and down gains apart. ``benches/pump_gain.sp`` now adds a run with FB on time and gives
      the gain of each half: 0.863 mA up and 0.862 mA down at typ (VCTRL 0.605 V), 0.748 and
      0.713 mA at slow (0.547 V), with the deck of commit f940a4e. The halves agree within 5%, so
      a weak down half does not explain the undershoot. In the model, the same gain on the part of
      a pulse where only one half conducts (0.85 of the settled current) gives 14.5% at typ against
      the run's 15.9% and the model's 13.4%.
   5. The pump gain in the model. With each half's gain of a step's first cycle fitted at every
      corner (Pump gain in the model), the loop bench at slow on commit 582f277 gives 24.7 and
      25.0% against 33.3 and 33.1% before, the model overshooting by 13.0 and 13.1% against the
      settling runs' 17.2 and 17.4%, and ``agree_settling`` falls to 17.5 and 0.0%.

   With the extracted bank (``signoff run`` of commit 16e55f1 in a clean worktree) the lock points
   at slow moved to 0.547 and 0.527 V, and the slow settling runs took 775 and 812 ns to settle
   against the model's 600 ns, so ``agree_settling`` is missed at slow too (22.6 and 26.2%).
   The cause is the same deep undershoot, whose slow tail sets the time to enter the 2% band.
   Phase errors at typ, in ps a cycle from the step: settling run 162, 132, 99, 70, 44, 21, 1,
   -14, -24, -30, -33, -33; model 162, 126, 87, 55, 30, 12, -1, -10, -16, -19, -21, -22.

Loop model
   The model (``model/``) advances the filter and the tuning port's pole-zero in closed form
   between edges and integrates the oscillator phase over the exact VCTRL curve. Its first typ run
   gave 3.80 and 3.84 MHz and 59.6° before the tuning deck existed, and 3.54 and 3.69 MHz and 56.5
   and 56.0° with it. Each detector run costs 70 to 90 s, so the PHASE_OK window is probed at
   ±0.5, ±0.35 and ±0.2 ns only and the widest probe that reads ok is kept. It was ±0.5 ns at every
   corner, while the window's ends lie between 0.5 and 0.8 ns, so the model's window is narrower
   than the detector's. The fit now sweeps the window to both ends (PHASE_OK window and lock
   count, below). The model takes the oscillator's frequency from VCTRL before VCTRL is
   clipped at the rails, so a loop railed at 0 V on code 0 gives 1.063 FB edges a cycle where 1.075
   are due. The model mode took 21 to 24 CPU-minutes a corner on a loaded machine, against 10.

Pump gain in the model
   The transistor pump delivers less than its DC current times the pulse width in a step's first
   cycles, so the model takes the small-signal gain of each half from ``benches/pump_gain.sp`` at
   every corner. The deck holds three copies of the bias, detector, pump and filter, each preset
   at VHOLD, that meet one reference edge with FB 100 ps late, on time and 100 ps early, and it
   integrates each copy's pump current for a reference period. The up gain is the late copy's
   charge less the on-time copy's, over the difference of their errors at the pins, and the down
   gain the same with the early copy. The fit (``benches/kelso/fit.py``) divides each by its half's
   DC current at VHOLD from ``benches/pump.sp`` and stores ``pump_gain_up`` and
   ``pump_gain_down``, which a fit must hold and which must lie between 0.2 and 1.5. The model
   bench prints both.

   In the edge-by-edge model a half that conducts alone delivers its gain times its current, and
   while both halves conduct the overlap delivers the difference of their DC currents, because
   the gain deck's on-time copy cancels that part. The linear loop gain takes the mean of the two
   halves' gain currents, so ``bandwidth``, ``phase_margin``, ``hop`` and ``cold_lock`` are judged
   with it, as are the loop bench's agreement rows and the noise bench's loop shaping.

   The gain rises over a train of equal cycles on the present pump, because its floating dummy
   node rings after each pulse (RV-12). The deck therefore takes the first cycle from rest, which
   stands for the cycles that set a step's overshoot, and the model leaves out the rise. The table
   gives the decks tried at typ with ``benches/deck.py`` at VCTRL 0.593 V on the tree of commit
   a040745, on a machine loaded to 5 to 10 of its 8 cores, with the CPU time of each run. The
   trial decks were variants of ``benches/pump_gain.sp`` and are not kept.

   ========================================= ========== ========== =======
   deck                                      up (mA)    down (mA)  CPU (s)
   ========================================= ========== ========== =======
   three runs, fifth of five equal cycles    0.859      0.852      68
   one run, trains of 2 on, late, early      0.746      0.658      21
   one run, trains of 3                      0.778      0.633      39
   one run, trains of 5                      0.859      0.746      64
   two copies, first cycle after one on time 0.776      0.758      35
   two copies, second cycle                  0.734      0.757      35
   three copies, first cycle from rest       0.777      0.757      20
   ========================================= ========== ========== =======

   The first row is the deck of commit a040745 (design notes, Model against the settling run's
   overshoot, attempt 4). With trains of 5 in one run, the fifth early cycle gives 0.746 mA against
   0.852 mA for the fifth of five early cycles from rest, because the ring left by the late cycles
   carries into the early ones, so each copy of the deck starts from rest instead. A step limit over
   20 ps was not taken: in the run with trains of 5 at 50, 100 and 200 ps the on-time cycle's charge
   moved from -2.2 fC to -11.6, +8.3 and +11.8 fC, the up gain to 0.902, 0.822 and 0.718 mA, and the
   CPU time fell only to 32 or 33 s. The deck's on-time copy reads 0.4 fC at typ, and the charge
   that arrives between 6 and 11 ns after the edge is about 1.7% of a late copy's, so each copy is
   integrated for 12 ns after its edge.

   ======= ============================= ============================= ===============
   corner  gain, up and down (fraction)  gain, up and down (mA)        deck CPU (s)
   ======= ============================= ============================= ===============
   typ     0.785, 0.765                  0.777, 0.757                  16.3
   slow    0.847, 0.807                  0.698, 0.665                  16.8
   fast    0.740, 0.704                  0.883, 0.840                  17.7
   ======= ============================= ============================= ===============

   These are the model bench's figures at VHOLD (``signoff sim signoff/kelso.toml model`` at typ
   and slow on commit 582f277 and at fast on commit 95e1aef, whose local changes touched only the
   datasheet and these notes, schematic with the extracted bank). The deck's CPU time is that of
   its ngspice run in the bench, on a machine loaded as above. In the loop bench at slow it took
   19.9 s.

   The rows moved as below, model figures with both channels, 2.40 GHz first, before on commit
   a040745 and after on the commits above, each from ``signoff sim`` at its corner on this
   machine. The fast figures before come from the 2-core ``.ci/run`` of commit ff56a14 in the
   README, since the model bench was not rerun at fast before the change. The closed-loop
   figures before are the same model on the fits of commit a040745 with a gain of 1, computed
   from their ``fit.json`` with ``model.linear.closed_loop``.

   ======================== ========================= =========================
   figure                   typ, before / after       slow, before / after
   ======================== ========================= =========================
   ``bandwidth_mhz``        3.66, 3.64 / 2.90, 2.88   3.70, 3.72 / 3.10, 3.12
   ``phase_margin_deg``     58.3, 58.4 / 60.0, 60.0   59.1, 59.1 / 61.0, 61.0
   closed-loop bandwidth    6.38, 6.33 / 4.78, 4.74   6.52, 6.56 / 5.21, 5.25
   ``peaking_db``           1.34, 1.35 / 1.55, 1.55   1.12, 1.12 / 1.24, 1.23
   ``hop_us``               0.94, 0.95 / 0.96, 0.97   1.18, 1.16 / 1.20, 1.19
   ``cold_lock_us``         73.0 / 73.0               73.3 / 73.3
   ``model_cpu_s``          174.5 / 157.3             165.8 / 162.3
   ======================== ========================= =========================

   At fast the rows went from 3.65 and 3.84 MHz, 56.6 and 56.2°, 0.54 and 0.63 µs and 72.6 µs
   to 2.73 and 2.87 MHz, 57.5 and 57.5°, 0.66 and 0.71 µs and 72.7 µs, with a closed-loop
   bandwidth of 4.47 and 4.74 MHz and 1.95 and 1.89 dB of peaking. The 2.40 GHz crossover at
   fast lies 0.23 MHz above the row's 2.5 MHz, the least margin of any row that the gain moved.
   The bench's CPU time moves by more with the machine's load than by the deck's 16 to 18 s.

   The loop bench at slow (``signoff sim signoff/kelso.toml loop --corner slow``, before on
   commit a040745, after on commit 582f277, schematic with the extracted bank) ran the same
   settling runs and ten transistor cycles, whose figures did not move. The model's overshoot
   rose from 11.5 and 11.7% to 13.0 and 13.1% against the settling runs' 17.2 and 17.4%, and its
   settling time from 588 and 600 ns to 650 and 662 ns against 787.5 and 662.5 ns. The bench
   printed 1,459 s of CPU before and 1,289 s after. What is left of the overshoot gap at slow is
   the undershoot that the dummy node's ring adds (RV-12), which a constant gain cannot give. The
   loop bench at typ and fast ran after the change only, on commit 87f476e, and its transistor
   figures equal those of the README's 2-core ``.ci/run`` of commit ff56a14, from which the
   figures before are taken.

   ==================== ============================ ============================
   corner               ``agree_overshoot`` (%)      ``agree_settling`` (%)
   ==================== ============================ ============================
   typ, before / after  15.3, 13.7 / 2.5, 1.3        2.3, 2.3 / 9.1, 14.0
   slow, before / after 33.3, 33.1 / 24.7, 25.0      25.4, 9.4 / 17.5, 0.0
   fast, before / after 13.3, 13.3 / 3.4, 3.4        4.9, 9.5 / 4.9, 0.0
   ==================== ============================ ============================

   At typ the model overshoots by 15.4 and 15.9% against the settling runs' 15.8 and 16.1%, and
   at fast by 19.3 and 18.8% against 18.7 and 18.2%. The model now settles later than the
   settling run at typ (600 and 612 ns against 550 and 538 ns). The loop bench printed 1,483 s of
   CPU at typ and 1,609 s at fast, and the gain deck took 16.1, 19.9 and 17.1 s of them at typ,
   slow and fast.

   The noise bench at slow (``signoff sim signoff/kelso.toml noise --corner slow`` on commit
   fb24bb9, schematic with the extracted bank) runs the gain deck too (18.4 s) and gives 0.507 ps
   of jitter with a 3.03 MHz crossover, against 0.54 ps in the README's run, and printed 405 s of
   CPU. That run still referred the pump's noise to the reference phase through the DC current.
   The bench now refers it through the gain current, as its loop gain does.

   With the typ fit that ``make model`` writes, ``model/compare.py`` against the whole transistor
   loop's record at typ gives 15.4% of overshoot against the record's 17.9% (13.9% apart, 25.4%
   before) and 600 against 512.5 ns of settling (17.1% apart, 4.9% before). The slow record is
   not there yet, so ``make model`` stops at the comparison until it is.

   The whole-loop records that ``make sweeps`` keeps in ``doc/sweeps/`` (commit 42ac7c3, one run a
   corner and channel) compare as below with the same fits, the fast one from the model bench's
   run folder. They are not the records that ``make model`` reads. Both records at typ overshoot
   less than the record in ``tests/cases/whole_loop_typ.csv`` (17.9%), which came from commit
   3f1a98a.

   ======= ============================================ ============================================
   corner  overshoot (%), record / model, 2.40, 2.48     settling (ns), record / model, 2.40, 2.48
   ======= ============================================ ============================================
   typ     12.5 / 15.4, 11.6 / 15.3                     450 / 600, 412.5 / 587.5
   slow    20.2 / 12.7, 17.4 / 12.7                     675 / 650, 575 / 650
   fast    14.3 / 19.4, 11.7 / 18.8                     450 / 537.5, 412.5 / 525
   ======= ============================================ ============================================

Rows on the redrawn pump
   On the pump with a dummy follower and a replica at VHOLD (commit 977cb15, schematic with the
   extracted bank, ``signoff sim signoff/kelso.toml model --corner C`` run beside other benches),
   the fitted gain is 0.725 and 0.782 at typ, 0.749 and 0.809 at slow and 0.697 and 0.753 at fast,
   up and down. The model rows, both channels with 2.40 GHz first, are as below.

   ======================== ================== ================== ==================
   figure                   typ                slow               fast
   ======================== ================== ================== ==================
   ``bandwidth_mhz``        2.94, 2.94         3.08, 3.13         2.83, 2.97
   ``phase_margin_deg``     59.8, 59.8         60.8, 61.0         57.4, 57.4
   closed-loop bandwidth    4.87, 4.87         5.16, 5.27         4.67, 4.93
   ``peaking_db``           1.53, 1.53         1.25, 1.24         1.86, 1.91
   ``hop_us``               0.96, 0.97         1.20, 1.21         0.66, 0.71
   ``cold_lock_us``         73.0               73.3               72.7
   ======================== ================== ================== ==================

   The pump's DC current rose by 3 to 6% with the cascoded reference, which makes up for part of
   the lower gain, and the 2.40 GHz crossover at fast now lies 0.33 MHz above the row's 2.5 MHz.
   The loop bench at slow (``signoff sim signoff/kelso.toml loop --corner slow`` on commit
   977cb15) puts ``agree_overshoot`` at 12.3 and 14.4% and ``agree_settling`` at 1.9 and 18.2%,
   where it read 24.7 and 25.0% and 17.5 and 0.0% on the former pump with the gain in the model.
   The undershoot that the dummy node's ring added is gone, and the model now meets both rows at
   slow. The settling run's lock figure rose from under 1.3 ppm to 0.82 and 5.52 ppm, and its final
   phase is -11.5 and -8.6 ps.

Model bench within its budget
   The model bench ran every code at VHOLD, 68 oscillator runs a corner, and took 1,921 s of CPU at
   typ (commit f6012fd). It now runs code 0 and the five codes with one bit on at VHOLD, and builds
   every other code from the tank's 1/f² = 4π²LC, to which each bit adds its own capacitance; then
   it runs the two stored codes over the window and, at VHOLD, the neighbour that brackets each
   target with its stored code, 22 runs in all. A measured frequency replaces the built one, and
   the gap between the two at the measured codes is printed as ``bank_built_gap_mhz`` and refused
   beyond half the least step. With the cheaper fit decks of the loop bench's second attempt the
   model bench took 416 s at typ (commit fc2738b, code 31 measured as the check code), with a gap
   of -1.18 MHz against a least step of 8.3 MHz, and its rows moved by under 0.03 MHz and 0.06°.
   With both neighbours of each stored code measured (commit a9350b7, sign-off run) it took 582,
   517 and 593 s of ngspice CPU at typ, slow and fast, and the cold-lock testbench took 27 s
   more in one run on the typ fit, so only the bracketing neighbour is run now, and
   ``model_cpu_s`` counts the testbench.

Bank built from its bits misses at code 31 at slow
   In the sign-off run of commit 3f1a98a the model bench stopped at slow: code 31 lay 6.55 MHz
   below its frequency built from the bits, over half the least step of 8.1 MHz. The bits add up
   where the amplitude is high, but at code 31 at slow the amplitude falls to 0.33 V and the
   tank's nonlinear capacitance no longer adds. The stored codes 5 and 11 lay 0.17 and 0.90 MHz
   off. The check now measures the codes where the search makes its last choice, the stored codes
   and the neighbours that bracket the targets, in place of code 31, which no search of these
   channels reaches. The gap was then -0.11, -1.23 and +0.37 MHz at typ, slow and fast (commit
   a9350b7, sign-off run, with both neighbours measured).

VCTRL lifted as the tank starts
   In the ten-cycle deck the tank's swing lifts VCTRL as soon as it starts, through the
   varactor's charge. At typ and 2.40 GHz, with the pump off and a preset of 0.6049 V, VCTRL
   averaged 0.628 V over the first 3 ns with the class-B start and 0.623 V with the class-C
   start, and came down through R to 0.607 V by 45 ns, while the tank's frequency fell from
   2.4025 to 2.4011 GHz (two runs of the deck to 45 ns outside the bench, on the typ folder of
   the baseline). The old 32 ns lead-in hid this drift. A switch of 100 Ω now holds VCTRL at its preset for the
   first 6 ns, so the node takes its charge from the source, and the remaining offset of about
   5 mV decays for 24 ns before the first compared edge. The FB period measured on the divider
   clock from 10 ns to the pause reads 12.492 to 12.496 ns at every corner.

DN read before the detector had switched
   The first run of the shortened lead-in at typ and 2.48 GHz railed VCTRL to 0 V within 4 ns of
   the pump's release, and the bench refused it because FB came 0.178 ns late at the first
   compared edge. The deck paused on the FB rise itself and read DN before the detector's
   flip-flop had switched, so no clearing pulse was sent and the pump was released with DN set.
   The deck now reads UP and DN 1 ns after that FB rise.

Shorter settling run, not taken
   Each 100 ns of settling costs about 6.5% of a settling run, so the 1 µs before the 40 measured
   cycles was checked against the waveforms of the runs of commit 920a55e, cut where a shorter run
   would have stopped. The overshoot stays the same, but the slow tail of the undershoot still
   moves ``lock_ppm`` over the last 40 cycles, and at slow and 2.48 GHz the settling time too:

   ================ ================ ================ ================ ================
   corner, channel  1,000 ns         950 ns           900 ns           850 ns
   ================ ================ ================ ================ ================
   typ, 2.40 GHz    0.08 ppm         0.20 ppm         0.40 ppm         0.60 ppm
   typ, 2.48 GHz    0.25 ppm         0.20 ppm         0.23 ppm         0.37 ppm
   slow, 2.40 GHz   0.96 ppm         1.20 ppm         1.69 ppm         2.76 ppm
   slow, 2.48 GHz   1.35 ppm         1.73 ppm         2.59 ppm         3.94 ppm
   fast, 2.40 GHz   0.02 ppm         0.02 ppm         0.06 ppm         0.08 ppm
   fast, 2.48 GHz   0.004 ppm        0.004 ppm        0.002 ppm        0.08 ppm
   ================ ================ ================ ================ ================

   The settling time at slow and 2.48 GHz reads 800 ns instead of 812.5 ns from 950 ns down, and
   the final phase moves by under 0.25 ps. The rows stay met at 850 ns, but the figures are not
   kept, so the settling run still settles for 1 µs.

Where the loop bench's time goes
   Every deck of the loop bench now prints ngspice's usage at the end of its run log, except the
   oscillator deck, which another part of the work owns. In the typ run of commit 010f2d1 (one
   worker, ``loop_cpu_s`` 1,434 s) the runs took these analysis times, which ngspice counts in
   wall time. The oscillator runs are timed from the bench's own progress lines, less the block
   decks that shared the worker with them.

   ======================================= ====== ===========
   deck                                     runs   time
   ======================================= ====== ===========
   settling run                             2      448 s
   ten transistor cycles                    2      734 s
   oscillator, lock points and curves       21     about 124 s
   divider                                  2      53 s
   detector                                 2      27 s
   pump, tuning, pump side, FB buffer       7      20 s
   ======================================= ====== ===========

   The two runs that the specification sets take 82% of the bench. The oscillator runs are the
   binary search of the bank at VHOLD (9 runs on both channels together) and six more points on
   each lock code's curve. A search that starts from interpolated codes would save two or three
   runs, under 2% of the bench, and was not made.

Time in CI on two cores
   CI may run on a machine with two cores, where signoff runs two benches at once and a bench's
   wall time is about its own CPU time. Five changes brought the benches' CPU down: the
   oscillator runs start near steady oscillation (Oscillator runs from near steady state), the
   pump bench balances at two fixed control voltages with no oscillator run (Pump and spur
   benches), the spur bench finds its lock points from six to eight oscillator runs, the ten
   transistor cycles start with the class-C core running (Cost of the loop bench, fourth
   attempt), and ``.ci/run`` gives each bench one ngspice run at a time. Every bench runs at full
   priority, where the oscillator bench ran at nice 5 before.

   The table gives the CPU time that each bench printed, in seconds, in four clean-clone runs of
   ``.ci/run`` with an empty ``HOME``. The first is the run of commit bfeecc7 on another 8-core
   machine, as the review recorded it, and the second the run of commit b9a8f49 on the machine
   that made the earlier figures of these notes. The third is commit 05c4ad1 on 8 cores with two
   ngspice runs a bench, where the noise bench stopped on a missing function (it took 407 s in a
   ``signoff sim`` at slow beside it, on commit b6e9862). The fourth is commit ff56a14 pinned to
   two cores (``taskset -c 0,1``) with nothing else running, one ngspice run a bench. The last
   two ran on one machine, and a time holds only for the machine that made it.

   ==================== =============== =============== =============== ===============
   bench                bfeecc7, other  b9a8f49         05c4ad1, 8      ff56a14, 2
   ==================== =============== =============== =============== ===============
   loop, typ            3,943           2,165           1,561           1,477
   loop, slow           3,541           1,997           1,371           1,396
   loop, fast           4,511           2,458           1,668           1,583
   oscillator, typ      2,035           1,088           432             295
   oscillator, slow     1,935           1,045           444             294
   oscillator, fast     time-out        1,194           467             327
   model, typ           686             294             214             138
   model, slow          646             274             203             135
   model, fast          723             304             225             142
   spur, typ            705             297             311             206
   spur, slow           605             271             296             208
   spur, fast           705             317             318             225
   pump, ten samples    3,047           117 to 165 each 668             484
   noise, slow          1,242           544             (stopped)       343
   flow                 608             257             235             256
   logic                198             not printed     52              42
   ==================== =============== =============== =============== ===============

   The sum is 127 CPU-minutes in the 2-core run with the rerun of the logic fault, which took 75 minutes of wall time
   against 110, and 141 CPU-minutes without the noise bench in the 8-core run of commit 05c4ad1.
   A single ngspice run costs more CPU when eight benches run at once on 8 cores: the oscillator
   runs of the same deck took 4.4 to 4.7 s in both 8-core runs, with two ngspice runs a bench and
   with one, and 3.0 to 3.3 s in the 2-core run. ``.ci/run`` gives each bench one ngspice run, so
   that two benches on two cores do not share a core. In the 2-core run each bench's wall
   time was under two thirds of its time-out: the loop bench took 23 to 27 minutes
   against 90, the oscillator bench 4.9 to 5.5 against 40, the noise bench 5.7 against 40, the
   spur bench 3.5 to 3.8 against 25, the model bench 2.3 to 2.4 against 30 and a pump sample
   0.8 to 0.9 against 15.

   The final 8-core ``.ci/run`` of commit 8bc4307, one ngspice run a bench, gave the same figures
   for every row in 41 minutes, but its benches printed 156 CPU-minutes with the logic fault's
   rerun: loop 1,649, 1,507 and 1,888 s, oscillator 439, 432 and 463 s, model 189, 186 and 206 s,
   spur 309, 295 and 334 s, the pump 622 s over ten samples, noise 492 s, flow 271 s and logic
   52 s. Eight benches at once on 8 cores cost 23% more CPU in all than two on two cores
   (13% for the loop bench, 40 to 47% for the others), so the 150 CPU-minutes are met on two cores and missed on eight.

Noise bench lost its lock-point helper in a merge
   In the 8-core ``.ci/run`` of commit 05c4ad1 the noise bench stopped at slow, because the spur
   bench's new lock search had dropped ``lock.nearest_codes``, which the noise bench still called.
   No unit test imported that path. The function is back with a test of its own (commit b6e9862),
   and the 2-core run of commit ff56a14 gave ``jitter_ps`` 0.5362.

Oscillator and tank
-------------------

Tank capacitance short by 1.2 pF
   The first oscillation ran at 3.86 GHz because the bank, varactor and core added up to only
   0.85 pF. The bank now holds a fixed cap_cmim of about 1.4 pF across the tank, and its unit
   capacitors were scaled to a 0.64 pF switched range.

Tail bias too slow for a short start
   The first core switched the PMOS tail bias with the enables, so the 50 µA diode slewed 0.6 pF of
   tail gates and the tails took 7 ns to turn on. The tails now sit on a static bias, and each mode is
   enabled by a series NMOS switch in its own pull-down path.

Two current sources in one stack
   An NMOS tail under the class-C pair fought the PMOS tails, so the tank common mode had no defined
   value and the pairs drifted into triode. The NMOS class-C pair now has no tail. Its gates sit at
   0.9 of the sensed common mode, which closes a common-mode loop against the PMOS tails, and the
   PMOS gates sit at 0.55 of it.

Cleared class-C gates stopped the class-B start
   Disabling the class-C pair by clearing its gates also pulled down the common-mode divider, so the
   PMOS pair went into triode and loaded the tank until the class-B pair could not sustain it. A
   series switch in the class-C pair's source replaces the gate clear.

Stack too tall at the slow corner
   At ss, 1.14 V and 105 °C the PMOS gate bias at 0.72 of the common mode pushed the tails into
   triode, and the class-C amplitude decayed after the class-B pair was released. The divider tap
   went to 0.55 and both pairs were widened (PMOS 120 µm, NMOS 64 µm), which keeps about 0.38 V of
   differential amplitude at slow.

RF varactor model loses Q with instance width
   One varactor instance of 64 fingers showed a Q near 4 at 2.44 GHz, against about 50 for one
   2 µm finger. Separate unit instances restore the Q but cost about 0.2 s of transient each, so the
   varactor uses four instances of 13 fingers per half (Q about 14). The varactor holds a twentieth of
   the tank capacitance, so the tank Q drops by under 2%.

Steepest tuning below VHOLD
   With the replica at 1 µA, the steepest tuning of the running oscillator sat about 0.1 V below
   VHOLD at every corner, because the gate swing smears the C-V step unevenly. With 10 µA it sits at
   0.60 V (typ), 0.60 V (slow) and 0.59 V (fast). The bias block's replica was raised to 10 µA, and
   its start-up boost threshold with it.

Replica node rectifies the tank's second harmonic
   The varactor gates carry the tank's second harmonic in common mode, their bias resistors couple
   it into the high-impedance replica node, and the replica diode rectified it, which put the gates
   45 mV below VVAR. A 0.9 pF cap_cmim on VVAR inside the varactor block filters it.

Tank kick too strong
   An initial 0.2 V across the coil is 65 mA in its 3 Ω, and one fast-corner run stopped with
   "timestep too small". A 20 mV kick starts as reliably.

Oscillator runs from near steady state
   Every oscillator run of the benches (``benches/vco.sp``) starts near its steady oscillation.
   The operating point is solved with both pairs on, the class-B pair is released at once, and a
   40 ps pulse of differential charge kicks the tank to the amplitude that the bench expects for
   the corner, code and VCTRL (``STEADY_AMPLITUDE`` in ``benches/kelso/common.py``, the from-rest
   amplitudes at code 0 and code 31 at VHOLD). Frequency and amplitude are taken from 1.0 to
   3.4 ns, which holds four whole cycles or more. The start from rest, with the class-B start and
   the handover, is kept as ``benches/vco_start.sp``. The oscillator bench runs it once a corner at
   code 31 and VCTRL 0.3 V, the bench's lowest amplitude at every corner, and fails when the kicked
   deck differs from it there by 0.5 MHz or more. Each run's own CPU time is taken from ``wait4``
   on its ngspice process and printed with the run.

   The figures below come from ``signoff sim signoff/kelso.toml oscillator --corner C`` (schematic
   with the extracted bank), with the other benches of the team running beside it. Before is
   commit d50b8b6 (typ from the lead's run, slow and fast from an export of that commit), after is
   commit 99348db. The CPU of a run before and after is the start deck's and the mean of the
   kicked deck's in the same bench run, so both saw the same load.

   ====================== ===================== ===================== =====================
   figure                 typ, before / after   slow, before / after  fast, before / after
   ====================== ===================== ===================== =====================
   ``bottom_ghz``         2.26194 / 2.26207     2.18685 / 2.18684     2.33232 / 2.33200
   ``top_ghz``            2.63047 / 2.63140     2.56199 / 2.56308     2.69948 / 2.70108
   ``overlap_pct``        263.3 / 261.1         197.7 / 208.4         314.6 / 321.8
   ``largest_step_mhz``   14.52 / 14.61         15.09 / 15.18         14.55 / 14.26
   ``start_shift_mhz``    none / +0.13          none / -0.01          none / -0.32
   CPU of a run (s)       6.10 / 3.19           6.19 / 3.52           7.09 / 3.70
   CPU of the bench (s)   710 / 313             628 / 345             726 / 363
   ====================== ===================== ===================== =====================

   A kicked run took 0.52 to 0.57 of the CPU of a start from rest in these runs. At typ, code 16
   and VHOLD it needs 1,966 iterations against 4,649 and 2.5 s of analysis against 5.9 s. The
   rest of each run's CPU, about a second, goes to reading the netlist and the kit's models,
   which the kicked deck cannot shorten.

   At typ every one of the 96 points was also run from rest with the corrected crossing count
   below (``vco_start.sp`` of commit 99348db, run by a script outside the repository on the typ
   bench's netlist). The kicked deck reads from -0.06 to +1.96 MHz against it, +0.63 MHz
   on average, and within 0.5 MHz at 50 points. The largest differences sit at codes 0 to 6 at
   VHOLD, the highest amplitudes at the steepest tuning, where the varactor gates start furthest
   from VVAR (below). The notes that follow come from hand runs of variants of the deck on the
   bench's typ and slow netlists (schematic with the extracted bank) at commit d50b8b6.

Class-C operating point left the frequency drifting
   The first kicked deck solved the operating point with the class-C pair alone. The tank's common
   mode then sat at about 0.55 V against 0.521 V in oscillation (typ, code 0, VCTRL 0.9 V), and
   the core gates, varactor gates and bank nodes, which follow it through their coupling
   capacitors, started offset. The frequency began about 5 MHz low and rose by 6.5 MHz over 40 ns.
   With the class-B pair on for the operating point, the common mode at code 31 (typ, VCTRL 0.3 V)
   starts 13 mV under its value in oscillation and reaches it within 5 ns.

Kick held through the coil offset each side's gates
   A kick set by ``.ic``, or by a current held in the coil through the operating point, puts the
   coil current times its 3 Ω across the tank at the operating point (80 mV for 26 mA). The gates
   coupled to each output start offset by half of it and settle through their bias resistors. A
   40 ps pulse of charge after the operating point leaves them level.

Kick amplitude moves the frequency
   The amplitude relaxes over several nanoseconds, and the frequency moves with it. At typ, code 31
   and VCTRL 0.3 V, a kick 30 mV under the steady amplitude read 0.7 MHz high against the start
   from rest. The kick therefore follows each corner's steady amplitude, and the charge is 0.97 of
   the kick on the tank's capacitance, a factor set at code 31 and VCTRL 0.3 V. A corner that the
   table does not list takes typ's amplitudes, and the bench's start check shows whether that holds.

Crossing read past the end of the run
   The from-rest deck stopped at 9.5 ns, which is not a whole number of its 8 ps steps, and
   ``linearize`` then adds one point at 9.504 ns with an extrapolated value. Where the difference
   was negative at the end, that point read as a rising crossing. At typ, code 9 and VCTRL 0.3 V
   the deck printed 2.46837 GHz, against 2.47046 GHz with the point dropped and 2.47052 GHz when the
   run stops at 9.504 ns. Both oscillator decks now count no crossing past tstop. The before
   figures above were made with the old deck.

Kicked deck reads high near VHOLD
   Near VHOLD the kicked deck reads up to 1.3 MHz high at typ and 3.9 MHz high at fast against an
   80 ns run from rest, and no bench-side start tried so far brings it within 0.3 MHz. It stays
   open. The causes below were found from the mean of every node over whole cycles at typ, code 16
   and VCTRL 0.6 V, against the last 20 ns of an 80 ns run from rest. Two disturbances start at the
   operating point and the class-B release, and both take longer to settle than the 3.4 ns run.

   * Tank common mode. With both pairs on, the operating point puts the tank's common mode at
     0.569 V, and in oscillation it is 0.538 V, which it reaches within 0.8 ns of the kick. The
     varactor gates and the bank's off nodes follow it through their coupling capacitors and start
     22 mV and 12 to 23 mV under their steady levels. They settle through their 6 kΩ and 41 kΩ over
     tens of nanoseconds. Low gates read high and low bank nodes read low, so the two partly cancel.
     VVAR is not the cause: it sits within 1 mV of its steady level during the run, and its drift
     over 80 ns (4 mV down, then back up) is slower than anything the deck resolves.
   * Core reference. The class-B tail (200 µm by 0.5 µm, about 0.8 pF of gate) hangs on
     ``nreference``, the core's 50 µA NMOS reference diode. Turning its switch off pulls that node
     about 15 mV low, and it recovers over about 3 ns, with the core's tail current behind it. In
     steady oscillation the node sits exactly at its operating point. The class-C and tail gates
     also start 1 to 3 mV off and settle over about 10 ns.

   Each attempt below was a hand run at typ, code 16 and VCTRL 0.6 V, where the 80 ns run gives
   2.41881 GHz and the kicked deck 2.42015 GHz (+1.34 MHz).

   ==================================================================== ================
   start tried in a copy of ``vco.sp``                                  against 80 ns
   ==================================================================== ================
   tank common mode switched to 0.5382 V (the 80 ns run's) for the op   +0.87 MHz
   the same, and ``nreference`` held on 10 nF until 0.3 ns              +0.38 MHz
   ``nreference`` held alone, no added CPU                              +0.93 MHz
   class-C pair alone for the op, common mode switched to 0.5382 V      +0.67 MHz
   0.8 ns probe run for the common mode (``alterparam``, ``reset``)     +0.70 MHz
   1.2 ns probe run, gates, bank and buffer nodes preset by its offsets -0.99 MHz
   filtered servos on each node pair's mean, released at 0.6 to 0.8 ns  -2.1 to +1.2 MHz
   ==================================================================== ================

   The common-mode preset needs the level in oscillation, which only a probe run gives, and a probe
   long enough to see the settled common mode adds 1.2 ns to the 3.4 ns run, about 35% more. The
   servos act while the tank's common mode is still moving and leave the nodes off by that much
   at release. Holding ``nreference`` helps at typ but moves fast code 31 at 0.3 V to 0.88 MHz under
   the start from rest, past the start check's 0.5 MHz, so it was not kept either.

   The table holds the kicked deck, the hold of ``nreference`` alone, and the start from rest at the
   three points, each against an 80 ns run from rest, with each run's own CPU. The runs were made
   at commit ec7ced0 by a script outside the repository that calls ``kelso.spice.run``, on the
   extracted bank of that commit
   (``build/layout/bank.gds`` as signoff extracts it) and the corner headers of
   ``benches/deck.py``, with two to three other runs beside them. The 80 ns run is
   ``vco_start.sp`` with ``tsettle=60n tstop=80n``, and its time is wall time. Frequencies are in
   MHz from the 80 ns run, CPU in seconds.

   ====== =========== =========== ====== ===== ===== ========== ======== ======== ==========
   corner code, VCTRL 80 ns (GHz) kicked hold  rest  kicked CPU hold CPU rest CPU 80 ns wall
   ====== =========== =========== ====== ===== ===== ========== ======== ======== ==========
   typ    16, 0.60    2.41881     +1.34  +0.93 +0.11 3.11       3.42     7.01     55
   typ    0, 0.90     2.63042     +0.98  +0.39 +0.05 3.37       3.55     8.93     53
   typ    31, 0.30    2.26201     +0.06  -0.01 -0.07 2.94       3.05     8.34     50
   slow   16, 0.57    2.34489     -0.02  -0.02 -0.82 3.11       3.08     6.41     47
   slow   0, 0.84     2.56258     +0.50  +0.31 -0.59 3.35       3.20     6.57     51
   slow   31, 0.30    2.18705     -0.21  -0.15 -0.20 3.14       3.25     6.06     50
   fast   16, 0.63    2.48866     +2.78  +1.90 +1.40 3.31       3.57     7.31     64
   fast   0, 0.96     2.69720     +3.88  +2.42 +2.28 3.40       3.46     7.36     66
   fast   31, 0.30    2.33221     -0.21  -0.77 +0.11 2.99       3.08     6.64     50
   ====== =========== =========== ====== ===== ===== ========== ======== ======== ==========

   At code 16 and VHOLD the kicked deck runs 1.23, 0.80 and 1.38 MHz above the start from rest at
   typ, slow and fast, so a second start check there with the 0.5 MHz bar would fail at every
   corner today, and it has not been added. Note that at fast the 80 ns run has not settled
   either. It still falls by 0.08 MHz every 10 ns over its last 20 ns, and VVAR there moves from
   1.039 V at the operating point to 1.031 V at 25 ns and back to 1.034 V at 70 ns. A reference
   for a 0.3 MHz bar at fast therefore needs a longer run than 80 ns.

Noise bench's kicked transient
   The noise bench's impulse sensitivity transient (``benches/noise_isf.sp``) starts as the
   oscillator deck does, and its kicks begin at 6 ns instead of 20 ns, about 9% of the transient.
   Its lock point comes from the kicked oscillator deck. The figures come from
   ``KELSO_WORKERS=1 signoff sim signoff/kelso.toml noise --corner slow`` (schematic with the
   extracted bank), before at commit d50b8b6 and after at commit 51f4950, with other benches
   running beside both.

   ================================ ================ ================
   figure                           before           after
   ================================ ================ ================
   ``jitter_ps``                    0.5356           0.5362
   ``share_divider_detector_pct``   38.95            38.91
   ``share_pump_pct``               26.30            26.10
   ``share_reference_pct``          22.26            22.24
   ``share_varactor_bias_pct``      7.78             7.94
   ``share_resistor_pct``           1.53             1.53
   ``share_core_pmos_pct``          1.00             0.96
   ``share_tank_pct``               0.66             0.73
   ``share_core_nmos_pct``          0.58             0.56
   ``share_core_bias_pct``          0.44             0.53
   ``share_tail_pct``               0.39             0.40
   ``osc_pn_1mhz_dbc``              -107.86          -107.66
   ``osc_amplitude_v``              0.522            0.506
   ``isf_kick_asymmetry_pct``       2.3              4.6
   ``noise_cpu_s``                  465              353
   ================================ ================ ================

   The bank, varactor, buffer and other shares stay under 0.1%. The jitter moves by 0.1%, but the
   kicks now land on an oscillation that still settles: the amplitude is 3% lower and positive
   and negative kicks differ twice as much. A run of the same commit with the kicks moved to 10 ns gave 0.5362 ps and
   6.2%, so a longer wait within the first 10 ns does not restore them. The slowly settling
   varactor gates (above) are the likely cause, which no run has tested.

Buffer and divider
------------------

Wide single-finger PMOS gives half its current
   A 34 µm PMOS with one finger gave 3.4 mA against 7.2 mA with 34 fingers, so the first buffer's
   output rose slowly and the CLKOUT duty cycle was 35%. Every device wider than about 4 µm now uses
   ``ng`` with fingers of 2 to 3 µm.

Cross-coupled inverter paths break the operating point
   A weak latch between two inverter paths of the buffer left both self-biased paths on a bistable
   node, and the operating point failed. It moved the duty cycle by only 1%, so it was removed with
   the second path.

Buffer output stuck at the slow corner
   At slow the CML tail sat at 0.14 V, the tail current fell to about 0.2 mA and CLKOUT never
   crossed vdd/2. The gate bias went from 0.62 to 0.74 of vdd, the pair to 6 µm, the tail to 10 µm,
   and the inverter chain to a four-stage taper ending at 14/34 µm.

Divider miscounts N = 31 at the slow corner
   With each cell clocked on the rising edge of the previous cell's output, the modulus had to return
   within one input period (160 ps plus 166 ps at slow, against 312 ps at 3.2 GHz), and the divider
   gave 32 instead of 31. Each cell now clocks the next on the falling edge, so the modulus returns
   two input periods before it is sampled.

Divider operating point at the fast corner
   At DC the self-biased buffer holds the divider clock at mid-rail, every TSPC stage is half on, and
   the operating point failed at fast. The buffer and divider benches ramp their supplies from zero
   in 1 ns. After the ramp the first one or two FB periods are long, so the divider bench measures
   from the fourth rising edge.

Bias, detector, pump and filter
-------------------------------

Detector outputs inverted
   The first driver chains took ``up`` from Q_N, so ``up`` was high between pulses. ``up`` and ``dn``
   now come from Q and ``upb`` and ``dnb`` from Q_N, each through an inverter pair. Q_N leads Q by
   about 35 ps, so the Q_N chains start with a smaller inverter, which leaves about 30 ps of skew.

PHASE_OK window too narrow
   Two delay cells delayed the sampling clock by 0.69 ns at typ, while the UP flip-flop clears about
   0.6 ns after REF, so a 0.2 ns error already read as not ok. Four delay cells (about 1.4 ns) give
   ok at 0.05 and 0.2 ns and not ok at 3 ns of either sign. DN is sampled on the delayed FB, so an
   early FB is seen as well as a late one.

Beta multiplier at twice its current
   With 10 kΩ the beta multiplier ran at 9.7 µA, because its 4:1 pair sits in weak inversion where
   the current goes as 1/R and not 1/R². The resistor is now about 18 kΩ.

VVAR boost comparator stuck on
   The first start-up boost read its sense fingers with an NMOS referred to vss, but that drain can
   only fall to VHOLD, so the pull-up stayed on and drove VVAR to the rail. The sense current is now
   folded by a PMOS mirror onto a vss-referred node and compared with a threshold current.

Pump trim range at the slow corner
   With one trimmed unit in ten, the slow corner left 9.4% and -7.4% of mismatch at the window ends,
   because the steering switches dropped about 0.14 V at 1 mA. The switches are now 20 µm and 40 µm,
   and two of ten units are trimmed, which brings every corner under 1.5%.

Down current of a lone pulse
   A lone 3 ns down pulse read 0.76 to 0.95 mA against 0.97 mA up. With only the up source on the
   dummy node, that node rails and the drain-gate capacitance of the up-source units kicks the shared
   reference gate. The pump bench takes the down current with both halves on the output and prints
   the lone-pulse figure as ``idn_alone_ma``. In lock the one-sided part of a pulse lasts a few
   hundred picoseconds.

Pump bench stalled at the top of the window
   The first pump bench settled the trim loop for 3 µs at 10 ps steps. The operating point already
   settles the loop, so the pulses now start at 100 ns.

C1 precharge in the bias bench
   ``.ic`` with ``uic`` did not place C1 at 0.3 V, so the hold test timed nothing. The bench now
   holds C1 through a bench switch until 100 ns before HOLD and runs from the operating point.

Pump with a dummy follower and a replica at VHOLD
   The pump was redrawn for the dummy node's ring (design review, RV-12). A two-stage follower now
   holds the dummy node at VCTRL and takes either half's whole current. A replica branch, a tenth
   of each half with its switches held on, is matched at VHOLD by the trim amplifier, which sees no
   pulse and no move of VCTRL. Both halves are cascoded, so that the match made at VHOLD holds at
   every lock point. The failures below were met on the way, each in ``benches/deck.py`` runs of
   ``pump.sp``, ``pump_lock.sp`` or ``pump_memory.sp`` on the schematic, with local copies of the
   pump that were never committed. The figures of the pump as committed (commit 7e14160) follow
   them.

Follower starved at the top of the window
   The first follower's output PMOS was 80 µm wide. At slow and 0.75 V its gate had to sit 0.43 V
   above vss, below the input pair's tail, so the input device on that side left saturation and
   the dummy node sat 25 mV off VCTRL. The output device is now 240 µm wide, and the load mirror is
   sized so that its gate sits near the output gate, which leaves the dummy node within 3 mV of
   VCTRL from 0.45 to 0.75 V.

Follower sink on the down mirror
   The follower's class-A sink first hung on the down diode's gate. Its drain-gate capacitance
   carried the dummy node's steps onto the down sinks, and a lone down pulse read 1% more than the
   down current of a pulse pair. The follower now has a bias diode of its own.

Replica in other fingers than the halves
   A replica whose sinks had 4 µm fingers against the halves' 5 µm left the halves 3.6% apart at
   typ. Every down unit now has 4 µm fingers.

Trim out of range after the up sources were cascoded
   The down diode's copy ran at 0.7 V across it while the cascoded up sources ran at 0.14 V, so the
   fixed down units alone carried more than the up current and the trim gate fell to zero. The
   reference and the down copy now run through cascodes on the same gate as the up sources.

Cascode gates from plain diodes
   Diodes at the units' current density set the cascode gates about a cascode's extra gate voltage
   too low, and the down sinks sat at 10 mV in the linear region. Each gate is now 20 µA times about
   10 kΩ beyond a diode at its cascode's density, which leaves 0.18 to 0.22 V across the sinks and
   0.18 to 0.22 V across the sources at typ, slow and fast.

Up current falling with VCTRL
   With the trim held, the up current fell by 156 µA/V from 0.6 to 0.71 V at typ, because the
   40 µm up switch dropped 0.19 V and left the up cascode and sources too little headroom. The up
   switches are now 80 µm (80 mV at slow), the source units 240 µm and the up cascode 0.5 µm long.
   The drift then fell to about 60 µA/V at slow, where the supply is 1.14 V.

Memory from a replica that followed VCTRL
   Matched at VCTRL, the replica moved the trim gate's operating point with every move of VCTRL,
   and the slow trim loop then lagged each step of VCTRL. The memory bench read 3.13 fC at slow and
   1.24 fC at typ with the first cascodes, 2.4 to 2.6 fC at slow with wider sources or 0.22 V across
   them, and 1.88 fC at slow with 0.5 µm up cascodes. A 20 kΩ replica load, which divides the trim
   amplifier's offset by four, read 2.65 fC at slow, so the offset was not the cause. With the trim
   gate held fixed in both runs the figure fell to 0.49 fC at slow. The replica also left the halves
   13 fC a cycle apart at 0.7 V at slow. The replica now sits at VHOLD, where the bank search leaves
   VCTRL, through a 5 kΩ load, and the memory bench reads 0.14 to 0.31 fC (below).

Static phase after the up switches doubled
   Doubling the up switches and driving them with an inv_16 moved the static phase error at 0.6 V
   to -13.3 to -15.4 ps at typ, slow and fast, and at fast and hot the up edges came about 15 ps
   after the down edges, each putting 20 to 25 fC on VCTRL. The up chains now start from a NAND2_2
   (NOR2_2 for the dummy) and an inv_8, and the edges line up within about 15 ps at typ, slow_cold
   and fast_hot_low, with under 8 fC at any edge.

Pump figures
   The table gives the pump as committed at each corner and crossing, schematic, from
   ``benches/deck.py pump_lock.sp --corner C --param vlock=V`` (static phase error at the detector
   pins, no mismatch) at 0.53 and 0.67 V, which bracket the lock points of both channels at every
   corner and crossing (Pump and spur benches), and ``benches/deck.py pump.sp`` at 0.6 V.

   ============ ============================ ===================== ===================
   corner       static phase, 0.53 / 0.67 V up, down at 0.6 V      mismatch at 0.6 V
   ============ ============================ ===================== ===================
   typ          -3.12 / +0.26 ps             1.0335, 1.0348 mA     -0.12%
   slow         -2.36 / +5.00 ps             0.8698, 0.8712 mA     -0.16%
   fast         -3.75 / +7.62 ps             1.2333, 1.2351 mA     -0.15%
   slow_cold    +2.13 / +6.43 ps             0.8770, 0.8785 mA     -0.18%
   fast_hot_low -6.02 / -4.75 ps             1.0940, 1.0975 mA     -0.32%
   slow_bcs     -2.20 / +7.05 ps             not run               not run
   fast_wcs     -3.27 / +4.17 ps             not run               not run
   ============ ============================ ===================== ===================

   At typ and 0.67 V the deck stopped on its slope check: the net charge read -0.23 fC at 0 ps and
   -1.36 fC at 0.26 ps, within the 1 fC of numerical noise of one cycle (Static phase error under
   mismatch). The figure given is the zero of the line through the runs at -40 and 0 ps (0.88
   fC/ps). Every figure lies within the 10 ps that the pump's own balance must meet. The dummy node
   sits within 4 mV of VCTRL from 0.45 to 0.75 V at typ, slow, fast, slow_cold and fast_hot_low, and
   the replica within 3 mV of VHOLD. A 10 mV step of VCTRL is 90% through on the dummy node within 5
   ns at slow, and a 0.5 µA step injected into the replica settles on the trim gate in about 10 µs,
   so the trim loop crosses over near 100 kHz. The follower, replica and cascode biases add about 2
   mW at typ, and the ten transistor cycles read 11.26 to 11.38 mW against 8.88 to 8.96 mW before.
   The oscillator decks still load the bias block's pump port with the former reference diode, whose
   gate sits about 70 mV from the new cascoded reference's; the port's voltage does not reach the
   oscillator's bias.

Pump gain
   The cascodes did not mend the gain loss of RV-13. The up switch node still rides each VCTRL
   spike, and its capacitance is now mostly the 80 µm switches' own. The model bench fits a step's
   first cycle at 0.725 (up) and 0.782 (down) of the DC current at typ, 0.749 and 0.809 at slow and
   0.697 and 0.753 at fast (``signoff sim signoff/kelso.toml model`` on commit 977cb15). The former
   three-run deck, which takes the fifth cycle of a train, gives 0.694 and 0.770 at typ and 0.737
   and 0.837 at slow on the same pump, so the gain no longer moves over a train of equal cycles,
   as it did while the dummy node rang. The model uses the fitted gain (Pump gain in the model).

VVAR filter
   The replica's VVAR reaches the varactor through a 330 kΩ rhigh resistor (``xvar_filter``) into
   the 12.8 pF on VVAR, which is the varactor's 7.4 pF and the gates' coupling capacitors behind
   their bias resistors. By hand calculation the corner lies near 38 kHz at typ. In the noise bench
   at slow, the noise of the bias block's devices on the gates falls to half its power at about 30
   kHz. A 10 µm PMOS (``xvar_bypass``) shorts the resistor from the bias enable until a one-shot of
   1 MΩ and 1 pF lets its gate rise, about 1 µs later. The start-up boost still pulls the replica
   node, and through the bypass it charges the 7.4 pF.

   ``benches/bias.sp`` starts from the operating point with the block disabled, enables it at 100
   ns, and compares VVAR with the operating point of the enabled block. HOLD closes at 2.5 µs, after
   the sequencer's 2 µs bias state. The table gives ``benches/deck.py bias.sp --corner C`` on commit
   b47a5f2 (schematic), and commit 0dbbf48 gave the same figures. A settling time is the time from
   the enable's edge after which VVAR stays within 10 mV of its settled level up to the end of the
   bias state. The offset is VVAR less the replica node with the block enabled.

   ============ ======== ======== ============= ================= ========
   corner       VVAR     headroom settled within left after 2 µs   offset
   ============ ======== ======== ============= ================= ========
   typ          1.029 V  171 mV   222 ns        0.29 mV           -0.61 mV
   slow         1.014 V  126 mV   76 ns         3.67 mV           -0.19 mV
   fast         1.038 V  222 mV   227 ns        0.58 mV           -1.46 mV
   slow_cold    1.062 V  78 mV    252 ns        0.05 mV           -0.17 mV
   fast_hot_low 0.934 V  206 mV   325 ns        5.92 mV           -1.20 mV
   slow_bcs     1.029 V  111 mV   327 ns        0.03 mV           -0.13 mV
   fast_wcs     1.025 V  234 mV   334 ns        0.88 mV           -2.23 mV
   ============ ======== ======== ============= ================= ========

   What is left at slow and fast_hot_low comes from the bias block itself. VHOLD comes within 10 mV
   of its operating point only 1.05 µs after the enable at slow and slow_bcs. A copy of the deck
   without the bypass and replica probes, with the bias block of commit 54b554d swapped in through
   ``--cells``, left 4.4 mV on VVAR at slow and 4.2 mV at fast_hot_low after 2 µs.

Filter bypass too weak for the boost
   With a 2 µm bypass switch (about 1 kΩ), the boost's milliamp went into the replica, whose node
   rose to 1.07 V within 20 ns while VVAR reached only 0.54 V. VVAR then followed on the replica's
   10 µA and took 441 ns to settle at typ. The switch is now 10 µm (about 200 Ω), and VVAR settles
   in 222 ns there.

Varactor gate leakage through the filter
   The first filter resistor was 1 MΩ. The varactor gates leak into their channel on VCTRL, and
   through 1 MΩ that put VVAR 6.5 mV below the replica at fast_wcs with VCTRL at 0.3 V, 0.44 mV
   below at 0.6 V and on it at 0.9 V. With a time constant of about 13 µs the offset was still
   building at the end of the bias state, where fast_hot_low had 8.4 mV left against the 10 mV
   bar. 330 kΩ takes the offset to 2.2 mV at fast_wcs and leaves 5.9 mV at fast_hot_low, while
   the noise bench still reads 0.40 dB above the core and tank at 1 MHz.

Bias bench read the settled level too early
   The bench took VVAR's settled level as its mean from 0.8 to 0.95 µs and closed HOLD at 1 µs,
   inside the bias state, so a tail that lasted past 0.8 µs (VHOLD's at slow, or the filter's)
   read as settled. The settled levels now come from an operating point of the enabled block,
   which the enable's dc value gives, and the transient starts from the disabled block, which its
   pwl gives. With HOLD at 2.5 µs the C1 hold figure (``hold_settle_ns``) reads 532 ns at typ
   against 59 ns and 222 ns at slow_cold. VHOLD moves by about 20 mV near 3 µs at typ. That
   matches in time the pump's recovery from its dead bias state (RV-22), but it was not traced.

VVAR after a VCTRL step
   The gates carry about 5% of a VCTRL step into VVAR, which the filter now lets go with about
   5 µs instead of the replica's 25 ns. When HOLD takes VCTRL from 0.3 V to 0.61 V at typ, VVAR
   rises by 17.5 mV, is 13 mV high 1.5 µs later and 3.7 mV high after 7.5 µs (``benches/bias.sp``
   at typ on commit b47a5f2, its stop time raised to 22.5 µs). A VCTRL step of 0.6 V, as from a discharged
   C1 when the search closes HOLD, would therefore start about 3.7 MHz off and average about
   1.9 MHz over the first bit's 6.4 µs window, 0.4 of a count. That is arithmetic on these figures,
   not a run of the search.

Tuning port with the filtered VVAR
   Seen through the tuning, the step above lowers the oscillator's gain from VCTRL by 4 to 6%
   from about 40 kHz up, and the former lag pair near the crossover shrinks. The tuning deck
   normalizes its AC at 10 kHz, where the filter has barely acted (0.996 of the 10 Hz value), and
   fits its pole and zero from 1 to 30 MHz, so the loop model keeps the static gain in the loop's
   band. The table gives ``benches/deck.py tuning.sp --corner C --param code=N`` at VCTRL 0.6 V on
   the lock codes, with the bias block of commit 54b554d swapped in for the former figures and
   commit b47a5f2 for the new. The last two columns compare the fitted pole and zero with the
   deck's AC swept from 10 Hz in a copy of the deck and normalized there.

   ========= ================= ================= ======================= =======================
   corner,   pole / zero (MHz) phase 3 to 4.5    fit over AC at 1 MHz    fit over AC at 3 MHz
   code      former, new       MHz, former, new  former, new             former, new
   ========= ================= ================= ======================= =======================
   slow, 11  6.84 / 7.51,      -1.67°, -0.06°    +1.4%, +4.3%            +2.9%, +3.3%
             6.57 / 7.11
   typ, 18   7.23 / 8.07,      -2.06°, -0.01°    +1.3%, +5.3%            +3.4%, +4.3%
             7.20 / 7.90
   fast, 26  7.54 / 8.58,      -2.66°, -0.03°    +1.1%, +6.6%            +3.6%, +5.5%
             7.72 / 8.61
   ========= ================= ================= ======================= =======================

   The model therefore overstates the tuning gain at the crossover by 0.4 to 1.9 points more than
   before. The noise bench's own loop model at slow reads 3.00 MHz and 61.4° against 3.00 MHz and
   61.2°. ``signoff sim signoff/kelso.toml model --corner fast`` on commit 846669a (schematic with
   the extracted bank) reads 2.83 and 2.98 MHz, 57.76° and 57.79°, hops of 0.66 and 0.71 µs and
   84.8 µs of cold lock, all met. The model bench at typ and slow and the loop bench were not run
   on this change, so the agreement rows were not rechecked.

Drawn bank
----------

The bank is the one block that is drawn (``layout/bank.py``, ``make layout``). The script places
the kit's cap_cmim, sg13_lv_nmos and rppd PCells and its buffer and inverter cells, and writes
``build/layout/bank.gds``. Each bit's units form one array beside its switch, the outp half of a
bit is mirrored to make the outn half, and the switches, drivers, the fixed capacitor and the
gate tracks sit on the axis. The rppd resistors are drawn straight at 80 µm, which sets the block
at 153.6 by 171 µm. The tank wires are TopMetal1 under TopMetal2, 20 µm wide and about 128 µm long,
which by estimate costs about 6% of the bank's Q against about 15% on TopMetal1 alone. Extraction
is capacitance only, so ``qbank31`` holds no wire resistance.

The figures come from ``signoff run signoff/bank.toml`` on the extracted bank, on a clean clone of
commit 6f2e420, against ``benches/bank_check.py`` on the schematic.

====== ========================= ======================= ======================= ===========
corner DNL, schematic / drawn     code 0, drawn (fF)      code 31, drawn (fF)     Q, code 31
====== ========================= ======================= ======================= ===========
typ    0.356 / 0.349 LSB         1403.9 (+75.1)          2001.1 (+44.5)          75.3
slow   0.330 / 0.334 LSB         1533.3 (+76.5)          2194.3 (+44.4)          52.9
fast   0.388 / 0.370 LSB         1274.7 (+73.7)          1807.2 (+44.6)          97.5
====== ========================= ======================= ======================= ===========

DRC has no error in the kit's deck, LVS matches 128 devices and 9 ports, and the wiring adds
685.2 fF. The planted fault exchanges the drivers of bits 3 and 4, which LVS catches.

Wiring that does not grow with a bit
   The first drawn bank gave 0.443, 0.422 and 0.472 LSB at typ, slow and fast. Each bit's node
   carries about 2 fF of wiring that does not scale with its units, so at the step from 15 to 16
   four such shares switch off while one switches on. Three grounded Metal4 plates under bit 4's
   bottom plates give it the wiring share of the four small bits, which brings the DNL back to the
   schematic's within 0.02 LSB. They are wiring, not in the schematic, and LVS does not see them.
   A plate under every unit but one, or plates on bits 2 to 4, lost more range for less DNL.

Range lost to the drawn bank
   The extracted bank spans 4.6 to 5.2% less capacitance than the schematic's: about 1 fF to
   ground per unit on each node, mostly bottom plate, 0.6 fF per unit pair across the switch, and
   0.8 fF per unit from node to outp. By hand estimate with the coil's 2.014 nH, code 0 falls by
   50 to 57 MHz and code 31 by 18 to 23 MHz. At the fast_wcs crossing code 0 cleared half a step
   above 2.48 GHz by only 18 MHz, so the fixed capacitor needed about 60 fF less once the
   extracted bank went into the loop (see Band centred on the drawn bank).

Extracted bank in the loop
   The bank's layout key is in ``signoff/kelso.toml``, so every oscillator, model and loop run
   simulates the extracted bank. The 8 fF on each tank node stays, because it stands for the
   wiring between the core, coil, varactor, buffers and bank, which is not drawn. With the fixed
   capacitor at 28.25 µm square on both sides of the comparison, the drawn bank moves the figures
   as follows. The extracted figures come from ``signoff run`` of commit 16e55f1 in a clean
   worktree, the schematic ones from ``signoff sim`` of the oscillator and model benches on a copy
   of its configuration without the layout key. Frequencies are in GHz, Kvco in MHz/V, and the
   lock points are the model's, 2.40 GHz first.

   ======================= ============================= ============================= =============================
   figure                  typ                           slow                          fast
   ======================= ============================= ============================= =============================
   code 31 at 0.3 V        2.2619 (-20.8 MHz)            2.1869 (-19.3 MHz)            2.3323 (-22.4 MHz)
   code 0 at vdd - 0.3 V   2.6305 (-53.3 MHz)            2.5620 (-49.7 MHz)            2.6995 (-56.5 MHz)
   code 31 at VHOLD        2.2794 (-21.3 MHz)            2.1974 (-19.9 MHz)            2.3546 (-23.2 MHz)
   code 0 at VHOLD         2.6022 (-52.0 MHz)            2.5351 (-48.8 MHz)            2.6678 (-55.1 MHz)
   largest step            14.52 MHz (-1.06)             15.09 MHz (-0.99)             14.55 MHz (-0.73)
   least overlap           263% (+33)                    198% (+19)                    315% (+31)
   half-window slopes      58.3 to 96.8 (60.2 to 103.4)  39.1 to 99.5 (41.2 to 102.7)  67.6 to 101.5 (70.1 to 108.1)
   lock codes              18, 10 (21, 14)               11, 4 (14, 8)                 26, 17 (28, 20)
   lock VCTRL              0.605, 0.560 V (0.611, 0.626) 0.547, 0.527 V (0.553, 0.613) 0.667, 0.619 V (0.589, 0.599)
   Kvco at the lock point  100.9, 108.2 (102.1, 107.7)   108.9, 113.0 (109.2, 119.3)   94.7, 100.4 (99.6, 103.0)
   ======================= ============================= ============================= =============================

   Every bank row holds with margin. The lock codes move down by two to four, and the lock
   points move by up to 86 mV, as the nearest code at VHOLD changes. The oscillator bench took
   1,802, 1,720 and 1,976 s of CPU in that run with every core busy, against 1,436, 1,357 and
   1,551 s on the schematic bank with six of eight cores busy, because the extracted bank carries
   its wiring capacitors and its kit cells flattened.

Band centred on the drawn bank
   With the extracted bank and the fixed capacitor at 29 µm square, code 0 at VHOLD ran at
   2.4606 GHz at fast_wcs, below 2.48 GHz itself, and code 31 at VHOLD at 2.3503 GHz at slow_bcs
   (``benches/deck.py vco.sp --cells`` with the extracted bank of commit 8e8e998). The oscillator
   bench on that bank also left 2.48 GHz only one step below code 0 at VHOLD at slow. The drawn
   bank lowers code 0 about two and a half times as far as code 31, so the band narrows and must
   move up. Making the two crossing margins equal by 1/f² gave 64 fF less, and the fixed
   capacitor is now 28.25 µm square (about 1.20 pF at typ). On the extracted bank of commit
   16e55f1, code 0 at VHOLD runs at 2.5015 GHz at fast_wcs, 15.8 MHz beyond half its 11.5 MHz
   step above 2.48 GHz, and code 31 at 2.3808 GHz at slow_bcs, 15.2 MHz beyond half its 8.1 MHz
   step below 2.40 GHz.

Fixed capacitor's strap off its plate
   The first layout with the 28.25 µm capacitor failed LVS (outp lacked one top plate) and DRC
   (TopMetal1 notch), and the bank bench's transient operating point failed at fast. The kit's
   cmim PCell covers its top plate with TopMetal1 only as far as its via array reaches, which
   left 0.01 µm of margin at 29 µm and 0.265 µm at 28.25 µm, so the strap drawn 0.18 µm inside
   the plate's edge no longer met it. The strap now takes its edges from the PCell's own
   TopMetal1.

Drawn varactor
--------------

``layout/varactor.py`` draws the varactor alone into ``build/layout/varactor.gds`` from the kit's
nmos, isolbox, cmim, rppd and ptap1 PCells. The eight units of w=30u l=0.25u ng=15 sit in two rows
of two units on each side of the axis, inside one isolbox of w=30u l=20u with its contact ring,
and one poly bar with a contact on every finger joins the gates of both rows of a half. The well
has its own p-taps along the axis and above each half's upper row, each 0.61 µm from a row of
diffusions, and Metal2 straps join them and the ring to ``vctrl``. Each half's 40 µm coupling
capacitor sits beyond the well, its bottom plate on a 3 µm Metal2 riser from the gates, its top
plate running on into an 8 µm TopMetal1 bar under TopMetal2 where the tank connects (``outp``,
``outn``). The 10 µm rppd of each half sits beside its capacitor, and the 70 µm filter capacitor
sits on the axis beside them, its top plate on ``vvar`` and its bottom plate on a p-tap to
``vss``. The outn half is the outp half's mirror image about the axis. The block is 118.2 by
124 µm, mostly the filter capacitor. ``gatep`` and ``gaten`` are labelled as well, because the
tuning and noise decks probe ``xvaractor.gatep``.

signoff hands a cell with an isolbox to the kit's KLayout deck for LVS, and simulates the
project's own netlist of it (``extracted``), because Magic has no isolbox device.
``layout/varactor_extract.py`` (a KLayout script) flattens the GDS as signoff does, runs Magic's
capacitance extraction with signoff's commands, finds each nBuLay tub that the kit's deck takes
for an isolbox (under Recog/diode with an ``isolbox`` text), and asks Magic for the net of the
p-well in its hole, the net of its n-well ring and the substrate. It writes
``build/layout/varactor.spice`` with Magic's 120 fingers (``rfmode=1``, as signoff sets on the
schematic's RF gates), its 25 capacitors and the isolbox. The pex check matches that netlist
against the schematic with netgen ("Circuits match uniquely", 13 devices after merging, 7 nets)
and finds 120.1 fF of wiring. Its two resistors are the 1 PΩ DC paths that signoff also gives
the floating pieces of the rppd bodies.

``signoff run signoff/varactor.toml`` on commit 6b480ce in the varactor worktree (whose only local
change was one line in ``README.md`` that no check reads) ended in
``SIGNOFF FAIL``, with lvs the only failing check (below). DRC has no error in the kit's deck,
pex passes, ``varactor_span`` is met at every corner, and the planted fault is caught. The
extracted figures come from that run, and the schematic ones from ``signoff sim
signoff/varactor.toml varactor --corner C --schematic`` on the same commit. C is the differential
capacitance at 2.44 GHz for 1 V between the tank nodes, at VCTRL 0.3 V, VHOLD and vdd - 0.3 V.

====== ========= ========= ============== ============== ==============
corner netlist   span (fF) C (fF) / Q,    C (fF) / Q,    C (fF) / Q,
                           0.3 V          VHOLD          vdd - 0.3 V
====== ========= ========= ============== ============== ==============
typ    drawn     109.0     191.4 / 30.6   155.7 / 20.4   82.4 / 13.6
typ    schematic 100.3     174.8 / 11.6   142.1 / 10.4   74.5 / 6.5
slow   drawn     102.3     184.4 / 30.0   151.0 / 20.5   82.2 / 14.6
slow   schematic 94.1      167.6 / 11.8   137.0 / 10.6   73.5 / 6.8
fast   drawn     113.9     197.6 / 30.7   163.6 / 20.3   83.8 / 12.7
fast   schematic 104.9     181.5 / 11.4   150.2 / 10.2   76.6 / 6.3
====== ========= ========= ============== ============== ==============

VHOLD and VVAR from the bias block are 0.612 and 1.030 V at typ, 0.585 and 1.014 V at slow, and
0.638 and 1.039 V at fast.

The bench (``benches/varactor_bench.py`` with ``benches/varactor_ac.sp``) runs one ngspice deck a
corner: the extracted varactor, the bias block's schematic for VVAR and VHOLD as the loop decks
wire it, and one AC point at each control voltage. It printed 2.66, 2.83 and 2.70 s of CPU
(``varactor_cpu_s``) at typ, slow and fast in that run (2.30, 2.55 and 2.32 s in the same run on
commit 15611ee, with equal figures), and the whole run took 14 s of wall time.
Extraction is capacitance only, so every Q holds no wire resistance.

Drawn Q and span against the schematic
   The drawn varactor reads a Q 1.9 to 2.7 times the schematic's and a span 8.5 to 8.7% larger.
   Magic writes each 2 µm finger as its own RF transistor, and the kit's RF model gives one
   finger far more Q than an instance of 15 (RF varactor model loses Q with instance width,
   above). The schematic rewritten with 120 single-finger instances (a scratch copy, at typ) gives
   the drawn Q within 2% (30.6, 20.0 and 13.8) and a span of 118.5 fF, so the fingers add about 18% of span, and
   the wiring on the gate nodes, mostly 18.4 fF of bottom plate to ground and 15.6 fF from the
   gate bars to the diffusion straps on ``vctrl``, takes about 8% back. The 120 RF instances also
   cost 2.3 s of CPU for the three AC points against 0.7 s for the schematic's eight, which the
   transient benches will feel once the loop takes the drawn varactor.

signoff's LVS reads no isolbox
   The lvs check fails before it compares anything: "in the schematic, xwell uses isolbox, which
   is neither a defined subcircuit nor a device of the kit". signoff 1.6c sends a cell with an
   isolbox to the kit's deck, but the reader that flattens the schematic for that comparison has
   no isolbox among its device kinds, though its own netlist comparison (used by pex) has. The
   schematic's device and its body connection stay as they are.

The kit's deck cannot name the isolbox's ring
   Run by hand on the GDS (``klayout -b -r sg13g2.lvs`` with signoff's options), the installed
   deck extracts all 120 fingers with gate, diffusions and body as drawn, the four capacitors and
   resistors, and ``D$121 vctrl $6 $1 isolbox a=600p p=100u``: the size and the p-well (on
   ``vctrl``) and substrate terminals are right, but the nBuLay terminal sits on the unnamed net
   ``$6``, against ``vctrl`` in the schematic. The deck connects nBuLay to nothing but the isolbox
   (``diode_connections.lvs``), and forms no n-tap under Recog/diode (``ntap`` in
   ``general_derivations.lvs``), which the isolbox PCell draws over its whole ring, so no wire can
   reach the tub. IHP-Open-PDK issues #788 and #875 report it, and pull request #1059, still open,
   ties the contacted ring to the tub. Magic joins the nBuLay to the n-well ring, so the project's
   extraction carries the tub on ``vctrl``. The pex check's match of that extraction against the
   schematic stands in for LVS until either tool is mended, and ``signoff/pending`` needs a
   ``tool:`` row for ``varactor:lvs:varactor``.

Magic put every tap on the substrate
   The first extraction had every node on ``vss``. The kit's ptap1 PCell carries a ``sub!`` text,
   which Magic takes for the substrate, so the well's taps joined ``vctrl`` to ``vss``. The well's
   taps are now drawn from Activ, pSD, contacts and Metal1, and only the substrate tie is a ptap1.
   The script also drops the labels of the cells below the top, as signoff does.

Poly bar too short for its end contacts
   The first layout failed Cnt.d (0.07 µm of poly around a contact) at the outer fingers, because
   the gate bar stopped at their edges. It now runs 0.1 µm beyond them.

Bias block as a cell of its own
   With the bias block listed as a ``[[cell]]`` without layout, the spec check failed the row with
   "bias has no layout yet". The bench now copies ``circuits/bias.sp`` into its run folder, as the
   loop decks take ``pll.sp``, and lists only the varactor.

Fault caught by the extraction's match
   The planted fault (``tests/faults/varactor_well_taps.patch``) draws the well's taps without
   pSD, so the units' bodies float; DRC finds nothing. lvs fails without it, and signoff counts a
   pex mismatch as an error rather than a failure, so the fault names ``signoff extract
   signoff/varactor.toml varactor`` as its command, which prints "is not an extraction of this
   cell" on the faulty copy and passes on a clean one.

Drawn oscillator core
---------------------

The core is drawn by ``layout/vco.py`` from the kit's sg13_lv_nmos, sg13_lv_pmos, cmim, rppd,
ptap1 and ntap1 PCells into ``build/layout/vco.gds``. The axis between outp and outn is y = 0.
One half cell holds the outp side and one half of every device that both sides share (the
references, the class-B tail and both switches, each as two devices in parallel that LVS merges
into the schematic's one), and the outn side is its mirror image. The two divider resistors lie
on the axis itself. A shared net crosses the axis where a wire meets its own mirror image, so
only the two TopMetal2 straps that take each output to the other side's coupling capacitors
differ from the mirror image of the layout, and every other layer equals it. Each column rises
from the vdd and vss rails on the axis through the tails and switches to the pairs, whose drains
stack into the tank wire, 5 µm of TopMetal1 under TopMetal2 and 44 µm long. The coupling
capacitors stand beside the columns with their top plates joined into one plate on the other
output. The coil stays a pi model outside the block, and outp and outn are labelled on the tank
wires' TopMetal2, where it connects. The block is 140 by 67 µm.

``signoff run signoff/vco.toml`` on commit 0f68f4d ended in ``SIGNOFF PASS``. DRC has no error in
the kit's deck, LVS matches 34 devices and 7 ports, extraction (capacitance only) gives 476.5 fF
of wiring, and the planted fault, which leaves the NMOS pair's drains off the tank wire, is
caught by LVS. The core bench (``benches/core.sp``, run by ``benches/core_bench.py``) starts the
extracted core from rest, enables the class-C pair at 2 ns, releases the class-B pair at 3.5 ns
and measures from 7.5 to 10 ns. The bank is at code 16, the varactor's VCTRL is on the bias
block's VHOLD, and the bias block, bank, varactor, coil and buffers come from their schematics.
The schematic figures come from ``signoff sim --schematic`` of the same bench on commit 3c573f3,
whose bench files are unchanged since. CPU is the bench's own figure ``core_cpu_s`` in the
sign-off run, one transient a corner.

====== ========================= ========================= ======================= ===========
corner amplitude, drawn (schem.) frequency, drawn (schem.) supply, drawn (schem.) CPU, drawn
====== ========================= ========================= ======================= ===========
typ    0.6505 V (0.6723 V)       2.4156 GHz (2.4542 GHz)   2.319 mA (2.371 mA)     13.2 s
slow   0.4578 V (0.4893 V)       2.3363 GHz (2.3772 GHz)   1.809 mA (1.855 mA)     11.7 s
fast   0.8021 V (0.8096 V)       2.4910 GHz (2.5273 GHz)   2.916 mA (2.968 mA)     17.2 s
====== ========================= ========================= ======================= ===========

``core_amplitude`` (at least 0.4 V) is met at every corner, with 0.058 V to spare at slow. The
bench's CPU ranged from 9.6 to 17.2 s a corner over the five sign-off runs of commits 7a03651
to 0f68f4d on this machine under varying load, against 5.0 to 6.2 s for the schematic core on
commit 3c573f3, because Magic extracts every finger as its own device (222 MOSFETs against 16).

Wiring on the tank nodes
   Each tank node carries 98 fF of extracted wiring, 38 fF of it to vss, 14 fF to the other
   output and 13 and 12 fF to the PMOS pair's and the start pair's sources, mostly between the
   finger strips of each pair. The schematic decks give each tank node 8 fF for the wiring
   between blocks, which the core bench keeps. At code 16 the drawn core runs 36 to 41 MHz
   below the schematic core, more than the 15.2 and 15.8 MHz by which the band's ends cleared
   half a step at the slow_bcs and fast_wcs crossings (Band centred on the drawn bank). The
   band must be centred again once the drawn core goes into the loop.

First DRC
   The first layout matched in LVS but failed four DRC rules. Two Metal2 lines ended at the
   centre of their Via1 (M2.c1), the 0.3 by 0.4 µm gate pads under a via stack held 0.12 µm² of
   Metal2 and Metal3 against 0.144 (M2.d, M3.d), and the PMOS pair's gate line ran 0.57 µm from
   the pair's drain stack, whose Metal3 is over 5 µm wide for more than 10 µm (M3.f, 0.6 µm). The
   lines now run past their vias, the pads are 0.3 by 0.5 µm, and the gate line moved 0.15 µm
   away.

NMOS pair's drain stack
   The NMOS pair first sat on its switch, so its drains reached the tank wire through a 17 µm
   stack of Metal1 to Metal5, and each tank node carried 103.8 fF of wiring. The pair now sits
   level with the start pair, the tall joint to its switch is on commonc, which is a common-mode
   node, and each tank node carries 98.3 fF. The amplitudes moved by under 1 mV.

vss pin on the class-C switches
   The class-C switches return up to 2.8 mA at fast, and the 1.4 µm of Metal1 rail on the axis
   holds 1.4 mA (1 mA/µm). The vss pin now sits on the switches' own bars, with a via stack to
   the 1 µm Metal4 spine that joins every vss part of the block along the axis.

Bench window
   In 20 ns runs of the schematic core with VCTRL on VHOLD, the amplitude over 2 ns windows read
   0.702, 0.682 and 0.672 V from 4, 6 and 8 ns at typ, and stayed within 0.669 to 0.675 V up to
   20 ns. Slow held 0.488 to 0.492 V throughout, and fast read 0.835 V from 4 ns and 0.810 to
   0.818 V from 8 ns. A window from 5.5 ns, as in the start bench, would read high, so the core
   bench measures from 7.5 to 10 ns, which holds five cycles or more.

Block figures
-------------

The figures below come from the block decks in ``benches/``, each run once at a corner on the
schematic while the block was designed. They are not part of the sign-off run.

Oscillator (``benches/vco.sp``, frequencies in GHz at VCTRL 0.3 V / VHOLD / vdd - 0.3 V)

====== ============================ ============================ ====================== ==============
corner code 0                       code 31                      Kvco 0/15/31 (MHz/V)   core power mW
====== ============================ ============================ ====================== ==============
typ    2.5824 / 2.6090 / 2.6337     2.2521 / 2.2680 / 2.2884     111 / 102 / 97         2.6
slow   2.5097 / 2.5308 / 2.5537     2.1703 / 2.1805 / 2.2022     106 / 102 / 88         2.3
fast   2.6591 / 2.6905 / 2.7184     2.3361 / 2.3561 / 2.3773     120 / 107 / 100        3.0
====== ============================ ============================ ====================== ==============

The differential peak amplitude after the class-B pair is released is 0.51 to 0.76 V at typ,
0.33 to 0.67 V at slow and 0.62 to 0.81 V at fast, lowest at code 31. The same deck was run at two
crossings with hand-made headers: ff at 105 °C and 1.14 V with wcs passives gives code 0 at VHOLD
at 2.5062 GHz and code 31 at 2.1725 GHz, and ss at -40 °C and 1.26 V with bcs passives gives
code 31 at 2.3719 GHz and code 0 at 2.7191 GHz. Both band conditions hold there, by 19 and 23 MHz
beyond the half step. The coil deck gives 2.014 nH and Q 9.92 at 2.44 GHz.

Buffer and divider (``benches/buffer.sp`` at 2.44 GHz and 0.5 V differential peak,
``benches/divider.sp`` with N = 30 and 31)

====== ======= ======== ============= ================= ============== ================
corner duty    delay    CLKOUT buffer divider buffer    FB delay       divides 2.0 and
                        mA            mA                (input to FB)  3.2 GHz by 30, 31
====== ======= ======== ============= ================= ============== ================
typ    51.2%   227 ps   2.02          1.14              988 ps         yes
slow   50.4%   306 ps   1.78          0.94              1,350 ps       yes
fast   50.9%   167 ps   2.19          1.36              724 ps         yes
====== ======= ======== ============= ================= ============== ================

Every ratio from 16 to 31 divides exactly at typ and 2.40 GHz. The divider still works at 4.0 GHz
at typ and 4.6 GHz at fast, but at slow only up to between 3.2 and 3.4 GHz.

Pump (``benches/pump.sp``, bias block as reference, mA at VCTRL 0.3 V / VHOLD / vdd - 0.3 V)

====== ============================ ============================ ==================
corner up                           down                         mismatch %
====== ============================ ============================ ==================
typ    1.000 / 0.995 / 0.944        0.991 / 0.989 / 0.940        0.88 / 0.61 / 0.45
slow   0.834 / 0.829 / 0.779        0.823 / 0.820 / 0.771        1.36 / 1.10 / 0.99
fast   1.203 / 1.196 / 1.139        1.195 / 1.191 / 1.136        0.68 / 0.46 / 0.24
====== ============================ ============================ ==================

The pump current follows vdd over the reference resistor, so Icp·R stays within -3% and +2% of
6·vdd. No run with the kit's mismatch models was made.

Detector (``benches/pfd.sp``): the overlap of both pump halves is 0.39 ns at typ, 0.55 ns at slow
and 0.29 ns at fast. PHASE_OK reads ok at ±0.05 and ±0.2 ns and not ok at ±3 ns at every corner.
Its window ends between 0.6 and 1.0 ns at typ, and at slow -1.0 ns still reads ok while +1.0 ns
does not.

Filter (``benches/filter.sp``): R 7.21, 8.02 and 6.47 kΩ, C1 32.95, 36.24 and 29.66 pF, and drawn
C2 0.505, 0.555 and 0.455 pF at typ, slow and fast, with 22,200 µm² of MIM.

Bias (``benches/bias.sp``, with the 10 µA varactor replica): at typ the pump reference is 100.8 µA,
the oscillator reference 51.0 µA, VHOLD 0.623 V and VVAR 1.130 V, and VVAR settles within 10 mV in
129 ns after enable (169 ns at slow). The block draws 0.27 mW at typ.

Repairs after the first loop
----------------------------

The figures in this section come from the schematic, each from one run of the named deck with
``benches/deck.py`` at the named corner or crossing, unless they name another run. They were run
while other blocks changed, so each names the circuit that it concerns.

Static phase error from the pump's enable gates
   The first loop locked with FB 38 ps early at typ and 46 ps early at slow. The lock deck
   (``benches/pump_lock.sp``: bias, detector, pump and filter with REF and FB through kit buffers,
   the net charge of a reference cycle against the FB offset) gave -33.6 ps at typ and -32.9 ps at
   slow at 0.6 V before the fix. The dummy node was not the cause: a hundred times its capacitor,
   bypassed bias gates and wider NMOS switches all left the net charge at 28 to 32 fC a cycle. The
   up switch was driven by a NAND2 on ``up`` and the down switch by a NOR2 on ``dnb``. Equal 0.4 ns
   detector pulses left them as 369 ps and 339 ps gate pulses, and the down switch moved 35 ps
   ahead of the up switch. Both output switches are now driven from NAND2 gates on the true pulses
   through inverter chains whose edges match within about 9 ps, and the dummy switches from NOR2
   gates on the complements. The deck then gives -3.1 to +1.4 ps at typ, slow and fast at 0.55, 0.6
   and 0.67 V, +0.2 ps at slow_cold and +1.3 ps at fast_hot_low. Halving reltol to 5e-4 moves the
   typ figure by 0.56 ps. The deck and the first loop differed by 5 to 10 ps before the fix, which
   is not explained.

VCTRL dips at every reference edge
   The same skew of the switch gates caused most of the 80 to 90 mV dips. The peak-to-peak VCTRL
   ripple in the lock deck fell from 86 to 90 mV to 7.0 to 12.7 mV after the fix. A lone down
   pulse still carries 0.942 mA against 0.990 mA up at typ (``benches/pump.sp``), because the dummy
   node rails during a long lone pulse. In lock the lone part of a pulse is short, so this no longer
   shows in the static phase error. The dummy node is not held at VCTRL by a buffer.

Bank bits switched with the core running
   An off bit's nodes sat at vdd through 41 kΩ, so a bit that turned on passed through a lossy
   state for tens of nanoseconds, and the off switches saw up to 1.45 V from drain to gate. The
   switching deck (``benches/bank_switch.sp``: core, varactor, bank, coil, both buffers and the
   divider on the bias block, the pump holding VCTRL) stepped 15 to 16, bit 3 and bit 4 with the
   core running. Before the fix the least amplitude was 0.099 V at slow and 0.020 V at slow_cold,
   and FB missed 3 and 15 edges. The off nodes now sit at vdd/2 from a divider on the inverted bit,
   with one 41 kΩ rppd to each node so that the off-state Q is kept, an NMOS pull-down on each node
   gated by its bit, and a kit buffer sized to each bit on its switch gates. A first fix with two
   82 kΩ resistors on every node lost switched capacitance on the small bits (the MSB step grew from
   1.33 to 1.98 LSB) and was replaced. After the fix the least amplitude is 0.330 V at slow and
   0.345 V at slow_cold, a step recovers within 3.2 ns, FB misses no edge, and the largest
   drain-gate and drain-source voltage of any switch is 0.83 V, against the 1.65 V that the kit's
   process specification (section 2.1) allows for its thin-oxide NMOS. FB still slips 1 to 2 tank
   cycles across the 15 to 16 step.

   With the extracted bank (fixed capacitor of 28.25 µm, the bank of the ``.ci/run`` of commit
   4ba84d2) the switching deck ran at all three corners and at slow_cold on the tree of commit
   102b14e (``benches/deck.py bank_switch.sp --cells`` with that bank). Every step stayed clean
   and FB missed no edge.

   ==================== ========== ========== ========== ==========
   figure               typ        slow       fast       slow_cold
   ==================== ========== ========== ========== ==========
   least amplitude      0.531 V    0.347 V    0.660 V    0.364 V
   recovery             2.1 ns     2.9 ns     1.4 ns     2.9 ns
   switch drain-gate    1.00 V     0.83 V     1.05 V     0.90 V
   switch gate-source   1.34 V     1.28 V     1.39 V     1.30 V
   CPU time             654 s      875 s      763 s      911 s
   ==================== ========== ========== ========== ==========

   The largest gate-source voltage exceeds the supply by up to 0.13 V, and its cause was not
   examined. It stays below the 1.65 V rating. Code 0 at fast, where the off switches see the largest
   swing by calculation, was run later (Bank steps from and to code 0).

Bank steps from and to code 0
   Code 0 leaves every switch off, so its nodes see the tank's whole swing, and the fast corner
   gives the largest swing. The switching deck was run with ``sequence=1``, which steps the code
   0, 16, 0, 31, 0, 1 and 0, 40 ns apart, at fast and at fast_hot_low on the tree of commit 4306f35
   with the extracted bank and every other block from the schematic. The bank was
   ``build/layout/bank.gds`` as copied into the worktree (not redrawn from the tree), extracted
   for capacitance by ``signoff sim signoff/bank.toml bank --corner fast``. The same extraction at
   typ gave the same netlist. The runs were made with this command::

      benches/deck.py bank_switch.sp --corner C --param sequence=1 --folder F \
         --cells build/bank_extract/netlists/bank.spice

   Every step stayed clean and FB missed no edge. The first column repeats the fast run of the
   earlier sequence above (tree of commit 102b14e) for comparison.

   ==================== ================ ================ ================
   figure               fast, sequence 0 fast             fast_hot_low
   ==================== ================ ================ ================
   least amplitude      0.660 V          0.671 V          0.502 V
   worst step           not recorded     0 to 31          31 to 0
   recovery             1.4 ns           1.5 ns           3.2 ns
   FB edges missed      0                0                0
   switch drain-gate    1.05 V           1.05 V           0.86 V
   switch drain-source  not recorded     0.98 V           0.87 V
   switch gate-source   1.39 V           1.40 V           1.26 V
   CPU time             763 s            440 s            364 s
   ==================== ================ ================ ================

   The largest recovery in both new runs belongs to the step from 31 back to 0, where the settled
   amplitude rises from 0.74 to 0.89 V at fast and from 0.54 to 0.71 V at fast_hot_low. The steps
   to and from code 1 move the amplitude by less than 1%. FB slips at most 0.30 tank cycles at
   fast and 0.37 at fast_hot_low, both on the step from 0 to 31. The tank runs at 2.667 and
   2.673 GHz at code 0 and 2.355 and 2.359 GHz at code 31 with VCTRL held at VHOLD.

   Code 0 does not raise the switch voltages above those of the earlier sequence at fast. The
   largest drain-gate voltage (1.05 V, bit 0) is that of the earlier fast run, and every figure
   stays below the 1.65 V that the kit's process specification (section 2.1) allows for its
   thin-oxide NMOS. The gate-source voltage again exceeds the supply, by 0.14 V at fast and 0.12 V
   at fast_hot_low, and its cause was not examined. Both run logs carry vmax warnings of the kit's
   resistor model from the bias block, core, varactor, pump and filter, none from the bank, and
   these were not examined either.

VVAR without headroom
   VVAR sat at 1.13 V at typ, and at 1.117 V on a 1.14 V supply at slow_cold, where the replica's
   source ran in triode and the comparator boost regulated VVAR in a second loop. The boost stayed
   on at slow_cold because its fold diode left the sense fingers' drains at VHOLD. The replica now
   sits in an isolated p-well on VHOLD, which removes its body effect and lowers VVAR by about
   60 mV, and its 10 µA source is a wide weak-inversion mirror. The boost is a one-shot kick at
   enable through a 75 ns RC, off in steady state. A first kick of 4 µm over 50 ns took VVAR 342 ns
   to settle at slow_cold, and 20 µm over 75 ns takes 93 ns. ``benches/bias.sp`` now gives 78 to
   232 mV of headroom at every corner and crossing, the least at slow_cold, and VVAR settles in 93
   to 300 ns.

Core reference at the cold corners
   The core's 50 µA came from the beta multiplier, whose PTAT current fell to 34 µA at slow_cold,
   where the class-C amplitude at code 31 was 0.17 V. The core reference now comes from the pump
   reference's gate, ratiometric to vdd, and gives 47 to 68 µA over corners and crossings. The core
   needs about 40 µA at slow_cold.

Varactor bias lag
   The varactor's gates are AC-coupled and float above the bias network's corner, which put a
   lagging pole-zero near 8.7 and 10.5 MHz into the tuning path at typ (``benches/tuning.sp``, AC
   of the loop's blocks at the operating point), 3.6° at the crossover. Tying the varactor's well
   ring to vctrl, 60 units per half, a 7.4 pF filter on VVAR and 2.4 pF coupling capacitors move
   it to 7.2 and 8.0 MHz, 2.1° at the crossover. A transient of the running oscillator with a 20 mV
   VCTRL sine at typ agrees with the AC deck within 2% in magnitude and 0.3° in phase at 10 and
   20 MHz.

Oscillator bench biased from the bias block
   The oscillator deck had fed the core, the varactor replica and VHOLD from ideal sources. It
   now runs on the bias block, solved at its operating point with the block enabled. The block
   moves code 0, 16 and 31 at VHOLD by -2.7 to -13.4 MHz against the ideal sources. One run costs
   about 30% more CPU.

Phase margin at the fast corner
   The model's first runs (model mode at typ, slow and fast) gave 56.0 to 56.8° at typ and slow but
   54.7° at fast. At fast the sampling of the detector costs 8.3°, the tuning port 2.7°, the node
   capacitance of 1.29 pF against C1/29 about 2.0°, and the FB delay about 1°. The drawn C2 is now
   0.25 pF instead of 0.5 pF, which the fitted model puts at 56.4° at fast and 58.1 to 58.5° at typ
   (model arithmetic on those fits, not a run). The ripple grows by about a quarter.

Buffer duty cycle at the slow and cold crossing
   At ss, 1.14 V and -40 °C (``benches/buffer.sp``, 0.5 V differential peak at 2.44 GHz) the CLKOUT
   duty cycle was 41.7%, and only a 1.2 V peak kept it within 45 to 55%. The inverters trip close
   to threshold there, and the 2/4 µm first inverter drove a fanout of 1.5 with a swing of only
   0.24 to 0.90 V, so the second stage rose 33 ps later than it fell. The trip points of every
   stage lay within 7 mV of vdd/2 and were not the cause. The first two stages are now 4/8 µm, the
   third 5/10 µm, the CML loads about 2.7 kΩ and the pair 5 µm. The duty cycle is 50.9 to 52.8% at
   the three corners and four crossings, the least amplitude that keeps it is 0.2 V or less, and
   the buffer draws 2.02 mA at typ as before.

Lock rule of 64 cycles
   The logic testbench found that 64 cycles of PHASE_OK accept a loop whose free-running error is
   below about 1,250 ppm, since its phase drifts by less than the PHASE_OK window in that time. With
   a hand-typed fit whose window was ±0.9 ns, a pump-disabled loop on a code 941 ppm off was
   declared locked for 93 cycles before the count detector raised loss of lock. On the typ fit the
   nearest code is 2,287 ppm off and the case passes. This stays open with the lock rule.

Bank fault rerun cost
   The planted MSB fault was judged by the bank overlap row, which reruns the oscillator bench at
   every corner, about 24 CPU-minutes a corner on a loaded machine. It is now judged by the bank's
   linearity deck (``benches/bank_check.py``, an AC analysis of every code), which gives 0.356 LSB
   of DNL on the bank and 4.0 LSB with the fault at typ in a few seconds.

Band too low at the fast and wcs crossing
   With the fixed capacitor at 29.5 µm square, code 0 at VHOLD at fast_wcs (ff, 1.26 V, -40 °C,
   wcs passives) ran at 2.4776 GHz, below 2.48 GHz itself, so the bank search could not reach
   2.48 GHz from the centre there. The capacitor had been centred between the slow and fast corners
   only. It is now 29 µm square (about 1.27 pF at typ), which leaves code 0 at fast_wcs 18.4 MHz
   beyond half a step above 2.48 GHz and code 31 at slow_bcs 17.6 MHz beyond half a step below
   2.40 GHz.

Pump and spur benches
---------------------

Both benches balance the pump with ``benches/pump_balance.sp``, which integrates the pump's
output current on its own 1 pF node and lets the time step follow the truncation error (trtol 1,
at most 200 ps). Each run settles for two reference cycles and measures one. A balance takes three
runs. The first has FB on time, and its charge with the expected gain of 0.95 fC/ps places the
zero. The other two lie 4 ps either side of that guess. A least-squares line through all three
gives the zero of net charge and its slope, and a slope under 0.3 fC/ps is refused.

The pump bench runs no oscillator. Each mismatch sample is balanced at VCTRL 0.45 and 0.75 V,
either side of every lock point below, and the larger magnitude is judged as ``static_phase_ps``.
Mismatch moves a lock point by a few tens of millivolts at most. With the older bench, samples 1
and 2 at typ locked 2.40 GHz at 0.612 and 0.627 V against 0.605 V with no mismatch. The spur bench finds each channel's lock point on the
oscillator, holds the pump there for 20 cycles, and balances it again at half reltol.

Charge read high by meas integ
   The lock deck (``benches/pump_lock.sp``) measures the net charge with ``meas integ`` on the
   current through the sense source. At 0 ps and 10 ps steps that read +0.87 fC a cycle while an
   integrating node in the same run read -0.63 fC, and 5 ps steps gave -0.63 and -0.69 fC. The
   error of about 1.5 fC a cycle moves the zero by about 1.6 ps. The balance deck therefore
   integrates the current in the circuit, where the simulator integrates it as it does the
   filter's charge. At typ its zero lies 0.8 to 1.5 ps from the lock deck's, at 0.61 to 0.64 V.

Lock points of the spur bench
   The spur bench runs code 0 and code 31 at VHOLD and places each channel's code on the line
   of 1/f² between them. That code is run at VHOLD. If it lies more than 0.3 of the mean step
   from its target, its neighbour toward the target is run too, and the walk goes on while the
   frequency comes closer. The nearest code is then run 50 mV toward its target, and the line
   through its two points gives the lock VCTRL and Kvco. That makes six to eight runs. The older
   search built the bank from code 0 and its five one-bit codes before it ran the same two
   points of each channel, ten runs, or nine where a chosen code had one bit.

   A cheaper search was tried first and dropped. With code 0 run at VHOLD ± 0.1 V, every code's
   1/f² was taken as the bank's share plus the varactor's share of code 0, so that the bits and
   two more runs gave both channels. At typ that put Kvco 14.5% low on code 18 and 7.3% low on
   code 10 (87.6 and 99.4 against 102.4 and 107.2 MHz/V), because a code's tuning slope does not
   scale as f³ from code 0's. The bank built from its bits is also 0.88 MHz off at code 11 at
   slow, so a single run a channel against the built frequency at VHOLD would misplace Kvco by
   about 16% over a 50 mV step.

   The table compares both searches. The ten-run figures come from ``signoff sim
   signoff/kelso.toml spur`` at each corner on an export of commit d50b8b6, the new ones from the
   same command on commit 80b410e, schematic with the extracted bank in both. Each search chose
   the same codes and ran the same two points on them, so VCTRL and Kvco agree exactly, and the
   error against the ten-run search is zero at typ, slow and fast. Either search carries the
   error of a 50 mV secant, which is the same in both.

   ====== =========================== =========================== ===============
   corner 2.40 GHz: code, VCTRL, Kvco 2.48 GHz: code, VCTRL, Kvco runs, old / new
   ====== =========================== =========================== ===============
   typ    18, 0.6048 V, 102.4 MHz/V   10, 0.5604 V, 107.2 MHz/V   10 / 7
   slow   11, 0.5468 V, 107.2 MHz/V   4, 0.5264 V, 112.4 MHz/V    9 / 7
   fast   26, 0.6660 V, 96.0 MHz/V    17, 0.6189 V, 101.2 MHz/V   10 / 7
   ====== =========================== =========================== ===============

Lock points that the pump bench brackets
   ``benches/lock_points.py`` ran the spur bench's search at the corners and at the four
   crossings of ``benches/deck.py``, schematic with the extracted bank (the bank's subcircuit
   taken from the netlist of a spur run), with the lock search of commit 80b410e. The lock points lie
   between 0.526 and 0.672 V, so the pump bench's 0.45 and 0.75 V clear them by 76 and 78 mV.

   ============ ======= ===================== =====================
   corner       VHOLD   2.40 GHz: code, VCTRL 2.48 GHz: code, VCTRL
   ============ ======= ===================== =====================
   typ          0.600 V 18, 0.6048 V          10, 0.5604 V
   slow         0.570 V 11, 0.5468 V          4, 0.5264 V
   fast         0.630 V 26, 0.6660 V          17, 0.6189 V
   slow_cold    0.570 V 11, 0.5617 V          4, 0.5291 V
   fast_hot_low 0.570 V 26, 0.5690 V          18, 0.6086 V
   slow_bcs     0.570 V 29, 0.5875 V          20, 0.5312 V
   fast_wcs     0.630 V 9, 0.6715 V           2, 0.6536 V
   ============ ======= ===================== =====================

Static phase error across the bracket
   With no mismatch the balance was run every 50 mV from 0.45 to 0.75 V at typ and slow
   (``benches/deck.py pump_balance.sp --corner C --param vlock=V --param settle_cycles=2
   --param measure_cycles=1`` on commit 80b410e, schematic). The error at the pins rises
   monotonically with VCTRL, from -1.72 to +2.59 ps at typ and from -2.48 to +3.48 ps at slow,
   so the ends of the bracket hold the largest magnitudes. Under mismatch the ends lie further
   apart. Over the 50 seeds of the sweep below, the error at 0.75 V lies 1.9 to 8.6 ps above the
   one at 0.45 V at typ (4.7 ps on average) and 0.5 to 12.6 ps above it at slow (6.0 ps on
   average). The judged figure is therefore pessimistic by up to a few picoseconds against the
   figure at the lock point. In sample 1 at typ it is 12.41 ps at 0.75 V, where the older bench
   gave 6.04 ps at that sample's own lock point of 0.612 V.

Cost of the pump and spur benches
   The table gives the CPU time that each bench printed (``pump_cpu_s``, ``spur_cpu_s``) before
   and after the change, schematic with the extracted bank. Before is an export of commit
   d50b8b6, after is commit 80b410e's bench code, each run with ``signoff sim
   signoff/kelso.toml pump --corner typ --samples 2 -j 1`` or ``signoff sim signoff/kelso.toml
   spur --corner C -j 1``. The pump runs had KELSO_WORKERS at 2 before and 1 after. The spur runs
   of both trees ran side by side at each corner on one worker each, so that both saw the same
   load from the other work on the machine (a load average of about 10 on 8 cores). The pump
   figures are the static phase error of each channel at its lock point before and the worse end
   of the bracket after, the spur figures are both channels, 2.40 GHz first.

   ================== ======================== ======================= ================ ================
   bench and corner   CPU before (lock search) CPU after (lock search) figures before   figures after
   ================== ======================== ======================= ================ ================
   pump, typ sample 1 112.0 s (75.9 s)         51.7 s (none)           6.04, 5.43 ps    12.41 ps
   pump, typ sample 2 109.0 s (74.2 s)         49.0 s (none)           3.23, 2.52 ps    4.73 ps
   spur, typ          228.5 s (71.3 s)         233.8 s (47.3 s)        -77.5, -76.8 dBc -77.0, -76.8 dBc
   spur, slow         210.2 s (57.4 s)         225.3 s (43.8 s)        -70.5, -70.1 dBc -70.5, -69.8 dBc
   spur, fast         253.1 s (72.4 s)         265.0 s (50.5 s)        -91.7, -92.7 dBc -91.6, -87.0 dBc
   ================== ======================== ======================= ================ ================

   A pump sample now costs less than half as much, and the 100 samples of the seeds run took
   41.5 to 61.7 s each. The spur bench saves 14 to 24 s in its lock search but spends 29 to 34 s
   more on its balances, because each of its four balances takes three runs instead of two, so
   it costs 2 to 7% more than before. Its figures stay about 28 dB inside the -42 dBc row. The
   2.48 GHz spur at fast moved by 5.7 dB, from a first harmonic of about 37 µV to about 71 µV,
   and its hold sits 0.18 ps off its zero against 0.06 ps before. The cause was not looked into.

Static phase error under mismatch
   ``benches/pump_seeds.py`` ran the pump bench on 50 fixed mismatch seeds at typ and at slow on the
   tree of commit f16c624 (schematic with the extracted bank, five samples at once on one worker
   each, 2.19 and 2.27 CPU-hours). At typ every sample balanced: the signed static phase error of
   both channels has a mean of -0.47 ps and a sigma of 8.05 ps, so \|mean\| + 3σ is 24.6 ps against
   the specification's 50 ps, and the largest magnitude is 21.4 ps (sample 46). At slow 49 samples
   balanced, with a mean of -1.09 ps and a sigma of 11.5 ps, so \|mean\| + 3σ is 35.7 ps (36.3 ps on
   the 2.48 GHz channel alone). Sample 32 at slow gave no figure, so the run fails as a whole. Its
   2.48 GHz channel balanced at -0.09 ps, but at 2.40 GHz the net charge moved by only 0.11 fC
   between FB offsets of 0 and 2 ps, a slope of 0.056 fC/ps against about 1 fC/ps elsewhere, and
   the bench refuses a slope under 0.3 fC/ps. Both points lie within 0.1 fC of zero charge, with
   36 mV of ripple. The VCTRL ripple over the typ samples ran from 7.9 to 42.1 mV. That run's
   record in ``doc/sweeps/pump_seeds.json`` was replaced by the one below in commit ac6502d.

   Eight more runs of that sample's balance deck at other FB offsets (the deck of the run, on the
   tree of commit f16c624, started by hand) read -14.3 fC at -20 ps, -4.3 fC at -4.9 ps and
   +4.6 fC at 7.6 ps, a slope of 0.6 to 0.9 fC/ps, but near the zero they scatter: -1.32 fC at
   0.5 ps, +0.10 fC at 1 ps, +0.79 fC at 2.15 ps and +0.81 fC at 3 ps. The net charge of one cycle
   therefore carries about 1 fC of numerical noise at this point, as large as the 2 ps step that
   the bench takes between its two runs, and the bench's slope check refused the pair. Within
   that noise of about 1 ps the zero lies near 1 ps at the source, about 4 ps at the pins, far
   inside the row.

   The balance now fits a line to three runs spread over 8 ps (see the top of this section).
   ``benches/pump_seeds.py`` ran the new bench on the same 50 seeds at typ and slow on commit
   80b410e (three samples at once on one worker each, 1.40 CPU-hours against 4.46 before). Every
   one of the 100 samples balanced, sample 32 at slow included, at +3.52 ps at 0.45 V and
   +14.76 ps at 0.75 V. Its 0.75 V balance shows the noise again: -5.70 fC at 0 ps and -4.87 fC at
   2 ps, a slope of 0.41 fC/ps between those two alone, but -0.53 fC at 10 ps, and the line
   through all three has 0.52 fC/ps. At the bracket's ends \|mean\| + 3σ of the signed error is
   27.7 and 27.8 ps at typ and 37.1 and 41.8 ps at slow, against 50 ps. The largest magnitude is
   24.2 ps at typ and 31.3 ps at slow, both in sample 46. The record, with every sample's figure,
   is ``doc/sweeps/pump_seeds.json``.

VCTRL ripple under mismatch
   In the first of two mismatch samples at typ (tree of commit 0e92dac) the balance read 34 to 42 mV
   of VCTRL ripple over its last cycle, against 14 to 15 mV in the second sample and at the corner's
   own point. Six settling cycles in place of two left the ripple at 34 to 43 mV and moved the zero
   by 0.06 ps, so it is the sample's steady state and not a start-up transient. Its cause is not
   found yet. The spur row is judged at each corner's own point, not under mismatch.

Static phase at slow after the VVAR filter
   The locked row ``static_phase_slow`` runs the pump bench's ten mismatch samples at slow. Before
   the VVAR filter was merged, ``signoff sim signoff/kelso.toml pump --corner slow --samples 10``
   gave 6.5 to 30.9 ps. The filter added devices to the bias block, which moves every sample's
   mismatch draws, and in the 2-core ``.ci/run`` of commit aae3479 the same seeds gave 9.3 to
   52.4 ps, with sample 2 over the specification's 50 ps (schematic with the extracted bank). The
   typ samples moved from 3.2 to 18.6 ps to 6.7 to 32.9 ps in that run. The miss was first put down
   to the up half's cascode headroom at 1.14 V, but most of the spread comes from the detector
   (below), and the row stands in ``signoff/pending`` with this figure.

Headroom of the pump at slow
   The halves do run short of headroom at slow. A DC deck of the bias block and pump with VCTRL
   forced and the trim closed (hand-run on the tree of commit f64b773, schematic, not kept in the
   project) gives these operating points with no mismatch:

   ============================ ================ ================ ================
   half, VCTRL                  current source   cascode          switch
   ============================ ================ ================ ================
   up, 0.75 V                   0.19 V (0.16 V)  0.13 V (0.24 V)  0.07 V
   down, 0.45 V                 0.17 V (0.19 V)  0.16 V (0.26 V)  0.12 V
   ============================ ================ ================ ================

   Each figure is the drain-source voltage, with the model's saturation voltage in parentheses.
   With the trim matched at VHOLD, the down current lies 0.78% below the up current at 0.45 V and
   1.19% above it at 0.75 V, most of it from the down half's slope. The pump bench's balance deck
   with no mismatch (hand-run through the corner header of ``benches/deck.py``) reads -7.9 ps at
   0.45 V and +6.8 ps at 0.75 V at slow for the landed pump.

   Three attempts were made, all on the schematic with the extracted bank. None met the target of
   the sweep, so the landed sizes were kept (commit fea895e returns them).

   1. The up cascode went from 320 to 640 µm, the down cascode from 40 to 80 µm, the up switches
      from 80 to 120 µm and the down switches from 20 to 40 µm, with the replica scaled alike and
      the cascode gates' resistors shortened from 44 and 38 µm to 28 and 26 µm (commit 748720e).
      The DC mismatch fell to -0.52% at 0.45 V and +0.36% at 0.75 V, and every device came within
      70 mV of its saturation voltage. But the balance with no mismatch moved to -11.5 and
      -7.9 ps, because the wider switches carry more charge. ``benches/pump_seeds.py --corners slow
      --samples 50 --cores 3`` with KELSO_WORKERS=1 gave |mean| + 3σ of 55.6 ps at 0.45 V (mean
      -13.4 ps, σ 14.1 ps) and 66.3 ps at 0.75 V (mean -8.5 ps, σ 19.3 ps), 0.68 CPU-hours. The
      row's own ten samples (``signoff sim signoff/kelso.toml pump --corner slow --samples 10``)
      read 5.4 to 35.8 ps on these sizes, within the row only because ten seeds are few.
   2. The cascodes and resistors of attempt 1 with the landed switches. Over seeds 1 to 10 at
      slow, run as ``benches/pump_split.py`` runs them with this pump in place, the bound was
      52.0 ps at 0.45 V and 60.2 ps at 0.75 V, against 43.5 and 43.2 ps for the landed pump on the
      same seeds (below).
   3. With the cascodes of attempt 1, the switches and their last inverters were varied with no
      mismatch at slow: up switches of 80 to 120 µm, down switches of 20 to 120 µm, the last down
      inverters inv_4 to inv_16, and the up drive doubled. The switches trade the slope against
      the centre. No variant put both ends within ±8 ps, and the four that cut the landed slope of
      14.7 ps between the ends by half or more moved the centre by -9 to -15 ps, so none was swept.

   The spread itself does not come from the pump. ``benches/pump_split.py --corner slow --seeds
   10 --held H`` (commit 348ebcf, whose circuits are those of fea895e) balances the landed pump at
   both ends over ngspice seeds 1 to 10 with every transistor's mismatch drawn (H none), or with
   the pump's transistors (H pump), the detector's kit cells (H detector) or every kit cell
   (H cells) held at nominal:

   ============ ============================= =============================
   held         0.45 V: mean, σ, bound (ps)   0.75 V: mean, σ, bound (ps)
   ============ ============================= =============================
   none         -12.0, 10.5, 43.5             +2.1, 13.7, 43.2
   pump         -12.2, 9.2, 39.7              +1.2, 13.4, 41.4
   detector     -10.2, 6.4, 29.6              +5.3, 7.4, 27.5
   cells        -7.7, 3.9, 19.3               +8.3, 5.2, 23.9
   ============ ============================= =============================

   The kit's cells carry about 85% of the variance at both ends and the pump's own transistors
   the rest. The detector's cells alone carry 62% at 0.45 V and 71% at 0.75 V, and the other
   cells of the deck (the pump's drivers and the testbench's clock buffers) the remainder. The
   detector's skews reach the pins with more weight at 0.75 V than at 0.45 V, which is why the
   upper end fails. A repair belongs in the detector first, for example larger or matched
   flip-flops, and the pump's headroom should be revisited only after that. The row stays
   pending. On commit fea895e, ``signoff sim signoff/kelso.toml pump --samples 10`` with
   KELSO_WORKERS=1 reads 9.3 to 52.4 ps at slow (sample 2 over) and 6.7 to 32.9 ps at typ, and
   ``signoff sim signoff/kelso.toml memory`` reads 0.137 fC at slow and 0.303 fC at typ, all on
   the schematic with the extracted bank.

Detector flip-flops in parallel (fourth attempt, not kept)
   With the pump start-up and the three-gate PHASE_OK clocks in place (commit 32e9467), the same
   split over seeds 1 to 10 at slow read σ of 16.0 and 19.6 ps with nothing held and 3.9 and
   4.3 ps with the detector's cells held at nominal, so the detector carried over 90% of the
   variance. Holding only its two flip-flops left 8.8 and 10.9 ps, and holding only its inverters
   and reset gate left 10.2 and 15.3 ps. Both groups matter, and the kit's ``dfrbp_2`` differs
   from ``dfrbp_1`` only in its output stage. Four ``dfrbp_1`` in parallel on each side, their
   outputs joined so that their clock-to-output skews average, with an inv_4 on the eight reset
   pins (commit 7b5bace), met the target. ``benches/pump_seeds.py --corners slow --samples 50
   --cores 7`` with KELSO_WORKERS=1 gave |mean| + 3σ of 40.3 ps at 0.45 V (mean -11.0 ps, σ
   9.8 ps) and 40.3 ps at 0.75 V (mean -0.6 ps, σ 13.3 ps) in 1.09 CPU-hours, and its samples 1
   to 10, those of the row, read 6.8 to 35.5 ps. On the same commit the pump bench at typ read
   3.0 to 23.1 ps, the memory bench 0.196 fC at slow and 0.661 fC at typ, and the spur bench at
   typ -68.4 to -69.1 dBc, all on the schematic with the extracted bank. A variant with eight
   flip-flops a side, the first driver stages doubled, an and2_2 and an inv_8 on the reset read
   bounds of 43.9 and 49.3 ps over seeds 1 to 26, against 34.7 and 31.8 ps for four a side over
   seeds 1 to 35.

   The extra flip-flops were too dear for the CI budget. In a 2-core ``.ci/run`` of commit
   0deb954, stopped after 32 minutes, each pump sample printed 77 to 88 s of CPU against 46 to
   57 s, the spur bench 368 to 404 s against 257 to 262 s, and the model bench 303 to 315 s
   against 166 to 172 s, because every detector deck now switches eight flip-flops a cycle and
   the model bench sweeps the window. The loop bench, which was not reached, holds the same
   detector. Together they would have taken the benches well past 150 CPU-minutes, so the single
   flip-flops were restored and ``static_phase_slow`` stays pending. A detector flip-flop of the
   project's own, with wider devices in one cell, should give the same averaging for far fewer
   nodes.

Operating point of the detector deck
   The operating point of ``benches/pfd.sp`` failed at typ once the pump's start-up was in, with a
   singular matrix in the bias block's VVAR filter (commit 32e9467). The deck now runs on the
   default solver instead of KLU, which converges at typ, slow and fast at ±0.2 ns.

Pump memory
-----------

The memory bench (``memory`` mode, ``benches/pump_memory.sp``) holds the bias block, detector,
pump and filter as the balance deck does, with REF and FB through kit buffers, 0.6 pF for the
varactor's channel on VCTRL and the pump current integrated on its own 1 pF node. Both clocks are
high for a quarter period, so that no source moves at the mid-cycle points where the cycles are
cut. One ngspice run makes two transients at the same tolerance (reltol 1e-3, trtol 1, steps of
at most 200 ps):

1. From VHOLD, with VCTRL and C1 preset there and both detector flip-flops clear, ten cycles with
   FB 0.2 ns late and then five on time.
2. From VCTRL and C1 as the first run left them at the mid-cycle point after its tenth late
   cycle, five cycles on time. Every other node starts from the operating point, so the pump's
   dummy node and trim gate start settled.

``charge_fc`` is the largest difference of the net charge between corresponding on-time cycles
of the two runs, each cycle taken from mid-cycle to mid-cycle. The second run has no lead cycles,
because the zero resistor and VCTRL's capacitance settle in about one reference period, and on-time
cycles ahead of the counted ones would carry the filter away from the state read from the first
run. The progress log prints every cycle's charge of both runs and the carried VCTRL and C1.

Dummy node's memory
   On the present pump the five on-time cycles that follow the late ones carry 6 to 17 fC more
   (or, at fast in the fifth cycle, 3 fC less) than the same cycles started from the carried
   state, against 1.0 fC. The floating 2 pF dummy node and the slow trim loop that servoes it
   against VCTRL are still settling from the late cycles. At slow the difference is still 15.7 fC
   in the fifth cycle. The pump is being redrawn with a buffer that holds the dummy node at VCTRL.
   The table comes from ``signoff sim signoff/kelso.toml memory --corner C`` on commit b7efa32,
   schematic (the bench holds no bank), run one corner at a time beside other helpers' benches.

   ====== =============== ======================================= ======================================= ============= ================
   corner VCTRL, C1 (V)   on-time cycles after the late ones (fC) same cycles from the carried state (fC) ``charge_fc``  ``memory_cpu_s``
   ====== =============== ======================================= ======================================= ============= ================
   typ    0.7309, 0.6436  25.28, 27.16, 22.25, 14.61, 6.22        15.34, 11.67, 5.79, 0.16, -3.43         16.46         55.8
   slow   0.6895, 0.6026  23.19, 28.23, 27.43, 24.11, 19.43       14.60, 13.43, 10.63, 7.05, 3.69         17.06         56.5
   fast   0.7678, 0.6869  24.13, 22.62, 13.14, 1.49, -5.96        15.74, 8.29, -0.49, -4.42, -2.98        14.33         54.9
   ====== =============== ======================================= ======================================= ============= ================

   The late cycles carry 141 to 165 fC each at typ, 121 to 139 fC at slow and 164 to 188 fC at fast.

Resolution of the bench
   With FB on time in all fifteen cycles of the first run (``benches/deck.py pump_memory.sp
   --corner C --param late_ps=0`` on the deck of commit b7efa32, schematic), the two runs differ by
   at most 0.03 fC at typ, 0.20 fC at slow and 0.09 fC at fast. That is the bench's floor of
   time step and start-up. At reltol 1e-4 the experiment below read 0.675 against 0.668 fC at
   typ, so the tolerance does not set the figure.

Trim gate left at its operating point
   A local copy of the pump with the dummy capacitor replaced by an ideal buffer from the output
   (run with ``benches/deck.py --cells`` on the deck of commit b7efa32, never committed) reads
   0.67 fC at typ, 0.81 fC at slow and 0.60 fC at fast. The first run reads 0.5 to 0.8 fC less
   than the second in every on-time cycle. The trim amplifier then sees no error, so its gate keeps
   the operating point of the start. A copy of the deck that also read the gate found it at
   294.7 mV after the late cycles at typ, and at 291.8 mV in the second run's operating point. With
   the trim gate also held at a fixed voltage the figure at typ fell to 0.05 fC. A pump whose
   replica loop follows VCTRL slowly can therefore keep most of a femtocoulomb of memory even
   with the dummy node held.

Memory of the redrawn pump
   With the dummy node held by the follower and the replica at VHOLD (Pump with a dummy follower
   and a replica at VHOLD), the bench reads 0.31 fC at typ, 0.14 fC at slow and 0.28 fC at fast,
   against 16.46, 17.06 and 14.33 fC before. The table comes from ``signoff sim
   signoff/kelso.toml memory --corner C`` on commit 977cb15, schematic, run beside other benches.
   The late cycles carry 128 to 137 fC each at typ, 112 to 118 fC at slow and 146 to 157 fC at
   fast, 0.61 to 0.66 of the DC current times 0.2 ns, since a late FB leaves the up half alone.

   ====== =============== ======================================= ======================================= ============= ================
   corner VCTRL, C1 (V)   on-time cycles after the late ones (fC) same cycles from the carried state (fC) ``charge_fc``  ``memory_cpu_s``
   ====== =============== ======================================= ======================================= ============= ================
   typ    0.7067, 0.6375  5.01, -1.35, -2.36, -2.41, -2.40        5.32, -1.26, -2.23, -2.36, -2.35        0.31          60.2
   slow   0.6697, 0.5992  7.48, 0.80, -0.69, -0.88, -0.99         7.56, 0.73, -0.60, -0.92, -1.13         0.14          50.3
   fast   0.7442, 0.6782  4.25, -1.50, -2.13, -2.04, -2.06        4.53, -1.56, -2.13, -2.24, -2.10        0.28          52.3
   ====== =============== ======================================= ======================================= ============= ================

   The first on-time cycle of both runs still carries 4 to 8 fC. In that cycle VCTRL falls about
   70 mV towards C1 through the zero resistor, and the capacitance on the pump's side of the sense
   source gives up its charge. The last cycles show the pump's static balance at the carried
   VCTRL, -1 to -2.4 fC.


Jitter estimate
---------------

ngspice has no periodic noise analysis, so the noise bench (``noise`` mode, slow corner only)
estimates the jitter. The figures in this section are estimates from the schematic with the
extracted bank, from ``signoff sim signoff/kelso.toml noise --corner slow`` on commit b47a5f2
(VVAR filtered) and on commit 54b554d (the same bench before the filter). The run on b47a5f2 took
373 s of CPU and the one on 54b554d 376 s, and one on 06317fb, before the bench printed the core
and tank alone, took 394 s with the same jitter as 54b554d.

Jitter estimate at slow
   One transient of the oscillator at 200 trap steps a cycle carries 20 charge kicks of 20 fC
   (8 positive and 8 negative at the same phases, 6 cycles apart, and 4 common-mode). A fit of
   every zero crossing gives the phase step that each kick leaves after its 3.0 ns amplitude tail,
   which runs on under the next kicks. The positive and negative kicks agree within 4.8% rms. In
   an earlier run, kicks of 10 and 40 fC gave impulse sensitivities within 1.1% and 0.7% rms of
   the 20 fC one, so the kicks are linear. ``.noise`` at 8 points of the cycle gives each device's
   noise current into the held tank. The figures of this paragraph and the next two come from the
   earlier schedule of 30 kicks 10 cycles apart and 12 points (Cost of the kick transient). The
   two combine in the linear time-variant view of phase noise (Design of Complementary Class-C
   Oscillator with Tail Current Source Feedback and Noise Suppression for Wireless Applications,
   section 2.2). The loop model's open-loop gain then shapes the oscillator, the pump, the zero
   resistor, the divider and detector, and a -150 dBc/Hz reference floor. At slow this gives
   0.500 ps rms from 10 kHz to 40 MHz, and -117.0 dBc/Hz at 1 MHz for the free-running
   oscillator, whose flicker corner lies at 56 kHz.

Free-running oscillator against its core and tank
   The bench prints the free-running phase noise at 1 MHz (``osc_pn_1mhz_dbc``), the same without
   the noise that reaches the varactor gates through VVAR (``osc_core_tank_1mhz_dbc``), and each
   group's share of the free-running density at 1 MHz (``osc_share_*_pct``). Before the filter,
   VVAR carried the bias block's noise into the varactor gates, which tune the tank at about
   107 MHz/V, and it set 89% of the density at 1 MHz. The filter (VVAR filter) takes the bias
   block's share of the gates' noise at 1 MHz below 10%. What is left on the gates is mostly the
   thermal noise of the varactor's own 5.2 kΩ bias resistors (67%) and of the 330 kΩ filter
   resistor (23%).

   ================================ ================ ================
   figure                           54b554d          b47a5f2
   ================================ ================ ================
   ``osc_pn_1mhz_dbc``              -107.66          -116.95
   ``osc_core_tank_1mhz_dbc``       -117.40          -117.35
   ``osc_varactor_bias_excess_db``  9.74             0.40
   ``osc_share_varactor_bias_pct``  89.37            8.73
   ``osc_share_core_pmos_pct``      2.92             24.72
   ``osc_share_tank_pct``           2.20             19.08
   ``osc_share_core_bias_pct``      1.96             17.07
   ``osc_share_core_nmos_pct``      1.88             15.98
   ``osc_share_tail_pct``           1.35             11.72
   ``osc_flicker_corner_khz``       186.6            56.2
   ``jitter_ps``                    0.5301           0.4995
   ``share_divider_detector_pct``   32.62            36.71
   ``share_pump_pct``               31.48            35.45
   ``share_reference_pct``          18.64            20.98
   ``share_varactor_bias_pct``      11.50            0.34
   ``share_resistor_pct``           1.85             2.08
   ``bandwidth_mhz``                3.001            3.003
   ``noise_cpu_s``                  376              373
   ================================ ================ ================

   The bank, varactor, buffer and other shares of the density at 1 MHz stay under 1.4%.

Leeson check of the oscillator part
   The tank without its core (``benches/noise_tank.sp``) has a Q of 8.42 at 2.403 GHz. With the
   kicked run's 0.506 V differential amplitude, that is 0.493 mW in its loss. Leeson's formula with
   F = 1 gives -123.7 dBc/Hz at 1 MHz, and the kicks with ``.noise`` give -123.6 dBc/Hz for the
   same loss, 0.1 dB apart.

Largest shares
   The divider and detector give 37% of the jitter's power, the pump 35% and the reference floor
   21%. The divider and detector are the crudest part of the estimate: 29 gate stages, each taken
   as a kit inverter with 138 fs of noise from its devices at mid-rail
   (``benches/noise_edge.sp``), not a simulation of their edges. The pump's noise is taken from a
   static both-on ``.noise`` and weighted by the 0.56 ns overlap out of each 12.5 ns. The estimate
   leaves out common-mode injection into the tank, which acts at 27 to 32% of a differential kick
   (Cost of the kick transient), and the degeneration capacitors' memory over the cycle, since
   each point of the cycle is frozen.

Cost of the kick transient
   With the drawn core, varactor and bank extracted, the bench printed 1,102 s of CPU, and the
   transient of 30 kicks 10 cycles apart took about three quarters of it. The bench now kicks at
   8 phases, 6 cycles apart (20 kicks), and runs ``.noise`` at 8 points of the cycle. Each of
   harmonics 2 to 5 of the sensitivity stays under 1.5% of its first harmonic, so 8 phases and
   3 harmonics resolve it. With the 12 points of a run of commit e03592c, 3 folded harmonics
   instead of 5 move the phase noise at 1 MHz by 0.01 dB. The fit carries each kick's tail into
   the later crossings, so a kick may land inside the tail of the one before.

   A kick that lands on a zero crossing moves that crossing only in part. At 8 phases 4 cycles
   apart, one such crossing left 28 fs rms of residual and a sensitivity 1.7 times too large, so
   the fit now also leaves out the crossings from 0.05 periods before each kick. On the 30-kick
   transient this moves the asymmetry from 3.36% to 3.34% and no other figure.

   Each schedule in the table ran as the kick deck alone (``ngspice -b run.sp`` in a copy of the
   ``isf`` folder of a run of commit e03592c, with only ``phases`` and ``cycles`` changed). It
   was fitted with the bench's functions against that run's 12 ``.noise`` points, with Kvco held
   at 125.0 MHz/V. The CPU is ngspice's user time beside 7 to 12 other runs on 8 cores, so it
   compares only roughly. The transient's length sets the cost.

   ============================ ====== ========== ======== ============ ========== =========== ========
   schedule                     kicks  transient  CPU      PN at 1 MHz  asymmetry  common mode residual
   ============================ ====== ========== ======== ============ ========== =========== ========
   12 phases, 10 cycles apart   30     133.1 ns   in bench -117.42 dBc  3.3%       31.7%       1.10 fs
   12 phases, 4 cycles apart    30     58.1 ns    378 s    -117.49 dBc  6.7%       27.0%       0.38 fs
   8 phases, 6 cycles apart     20     58.1 ns    357 s    -117.44 dBc  4.8%       27.4%       0.61 fs
   8 phases, 5 cycles apart     20     49.8 ns    358 s    -117.47 dBc  5.4%       27.0%       0.49 fs
   8 phases, 4 cycles apart     20     41.4 ns    264 s    -117.42 dBc  8.7%       26.4%       0.37 fs
   ============================ ====== ========== ======== ============ ========== =========== ========

   Every schedule leaves the phase noise at 1 MHz within 0.07 dB. At 4 and 5 cycles apart each
   kick's step rests on fewer crossings, and the positive and negative kicks differ by 8.7% and
   5.4%. The bench takes 6 cycles, where they differ by 4.8%, close to the 30-kick run. Every
   shorter spacing reads the common-mode kicks 4 to 5 points lower. Their recovery is likely
   slower than the differential tail that the fit shares among all kicks, which no run has tested.
   That figure only sizes a part that the estimate leaves out.

   The bench figures come from ``KELSO_WORKERS=2 signoff sim signoff/kelso.toml noise --corner
   slow`` (schematic with the drawn core, varactor and bank extracted), before at commit e03592c
   and after at commit be9f9cb, beside other simulations on 8 cores. A run of commit f1fd050,
   which differs only in the printed CPU of the kick transient, gave the same figures with 637 s.

   ================================ ================ ================
   figure                           before           after
   ================================ ================ ================
   ``jitter_ps``                    0.5439           0.5438
   ``osc_pn_1mhz_dbc``              -117.40          -117.45
   ``osc_core_tank_1mhz_dbc``       -118.02          -118.07
   ``osc_share_core_bias_pct``      67.25            66.96
   ``osc_share_tank_pct``           17.74            17.87
   ``osc_share_varactor_bias_pct``  13.13            13.27
   ``share_pump_pct``               37.93            37.94
   ``share_divider_detector_pct``   36.14            36.15
   ``share_reference_pct``          20.65            20.66
   ``share_core_bias_pct``          2.17             2.14
   ``share_resistor_pct``           2.09             2.09
   ``share_tank_pct``               0.62             0.62
   ``share_varactor_bias_pct``      0.33             0.33
   ``isf_gamma_rms``                0.6783           0.6814
   ``isf_gamma_dc``                 -0.0126          0.0101
   ``isf_kick_asymmetry_pct``       3.36             4.78
   ``isf_common_mode_pct``          31.7             27.4
   kick fit residual                1.10 fs          0.61 fs
   kick tail                        3.02 ns          3.02 ns
   ``noise_cpu_s``                  1,102            652
   ================================ ================ ================

   The other shares stay under 1% and move by less than 0.02 points. The sensitivity's mean
   (``isf_gamma_dc``) changes sign, but it is under 2% of its rms in both runs, and the flicker
   corner stays at 56.2 kHz. Of the 652 s, the kick transient took 402 s
   and the 9 oscillator runs that find the code and Kvco 94 s. Those runs stay, because the bank
   needs its 6 bit codes and the loop model's tuning curve its 3 points.

Crossings
---------

Each block's shortest deck was run once at the four crossings of the specification's ranges with
``benches/deck.py``: slow_cold (ss, 1.14 V, -40 °C, wcs passives), fast_hot_low (ff, 1.14 V,
105 °C, bcs), slow_bcs (ss, 1.14 V, 105 °C, bcs) and fast_wcs (ff, 1.26 V, -40 °C, wcs). The
figures are from the schematic with the circuits of the named fix. The buffer, bank and oscillator
figures are those after their crossing fixes above.

================== ================== ================== ================== ==================
deck               slow_cold          fast_hot_low       slow_bcs           fast_wcs
================== ================== ================== ================== ==================
filter R, C1       7.85 kΩ, 36.2 pF   6.60 kΩ, 29.7 pF   6.60 kΩ, 29.7 pF   7.85 kΩ, 36.2 pF
coil L, Q          2.014 nH, 9.92     2.014 nH, 9.92     2.014 nH, 9.92     2.014 nH, 9.92
div23 ratios       2 and 3            2 and 3            2 and 3            2 and 3
divider N=30, FB   30, 1,357 ps       30, 905 ps         30, 1,365 ps       30, 733 ps
buffer duty        51.5%              51.5%              52.6%              51.0%
bias VVAR headroom 78 mV              205 mV             111 mV             232 mV
core reference     46.7 µA            60.9 µA            57.7 µA            55.9 µA
PHASE_OK ±0.2/±3ns ok / not ok        ok / not ok        ok / not ok        ok / not ok
overlap            0.541 ns           0.363 ns           0.555 ns           0.287 ns
pump up, down      0.823, 0.823 mA    1.047, 1.047 mA    0.981, 0.980 mA    0.996, 0.996 mA
static phase       +0.2 ps            +1.3 ps            +1.3 ps            -1.5 ps
bank DNL           0.328 LSB          0.389 LSB          0.393 LSB          0.325 LSB
code 0 at vdd/2    2.540 GHz          2.686 GHz          2.723 GHz          2.505 GHz
code 31 at vdd/2   2.183 GHz          2.353 GHz          2.375 GHz          2.176 GHz
least amplitude    0.308 V            0.531 V            0.480 V            0.590 V
================== ================== ================== ================== ==================

The static phase error at slow_cold and fast_hot_low was taken at 0.55 and 0.67 V, at the other two
at 0.6 V. The bank switching deck ran at slow_cold only, before the fixed capacitor shrank, and
kept every step clean (least amplitude 0.345 V, no FB edge missed). The pump's current at
slow_cold lies 4% under a scaling by vdd and the sheet resistance alone, which is not explained.
No block stopped working at a crossing. The crossings bench (``crossings`` mode, below) now judges
the band's ends, the least amplitude and the CLKOUT duty cycle there, under the rows
``crossing_band``, ``crossing_amplitude`` and ``crossing_duty``. Its figures below come from
``KELSO_WORKERS=3 signoff sim signoff/kelso.toml crossings --corner typ`` on the tree of commit
fab0a43, from the schematic with the extracted bank (``build/layout/bank.gds``), with VCTRL at the
bias block's VHOLD. The ends are in GHz from the 30 ns runs, the margins in steps of the bank at
each end, and the duty cycle is CLKOUT's with both buffers driven at 2.48 GHz and 0.388 V, the
least amplitude of the four crossings.

================== ================== ================== ================== ==================
figure             slow_cold          fast_hot_low       slow_bcs           fast_wcs
================== ================== ================== ================== ==================
VHOLD              0.5826 V           0.5813 V           0.5850 V           0.6358 V
code 0, code 31    2.54146, 2.20263   2.67258, 2.35851   2.71195, 2.38370   2.50173, 2.18613
margin, 0 and 31   5.20, 23.64        17.48, 5.39        20.42, 2.02        1.90, 27.70
amplitude, code 31 0.388 V            0.538 V            0.500 V            0.609 V
CLKOUT duty        52.01%             51.70%             52.83%             51.28%
================== ================== ================== ================== ==================

The bench prints ``band_margin_steps = 1.90114`` (fast_wcs, code 0), ``amplitude_v = 0.387696``
(slow_cold) and ``duty_pct = 52.8337`` (slow_bcs), which meet all three rows. It printed 253 s of
CPU in 93 s of wall time on three workers beside other simulations, and 236 s of CPU in 238 s on
one worker pinned to two cores, with the same figures. In the 2-core ``.ci/run`` of commit
aae3479, with the VVAR filter in the bias block, it printed 1.92294 steps (fast_wcs, code 0), 0.387793 V (slow_cold) and
52.8336% (slow_bcs), with 270 s of CPU.

Crossings bench
   The ``crossings`` mode of ``benches/kelso_bench.py`` runs once (``no_corners``) and makes each
   crossing's model header with ``benches/deck.py``, after checking that the same code gives
   signoff's header for signoff's own corner. Every run takes the netlist that signoff hands it.
   At each crossing an operating point of the bias block (``benches/vhold.sp``) gives VHOLD, which
   lies 6 to 15 mV above vdd/2; each oscillator run checks that its own bias block agrees within
   2 mV. Codes 0, 1, 30 and 31 run as the kicked 3.4 ns deck, which gives the steps, and codes 0
   and 31 again for 30 ns from the kick, which give the ends and the amplitude. The buffer deck
   (``benches/buffer.sp`` with ``wave=1``) writes CLKOUT, whose duty cycle over ten periods after
   sixty the bench takes itself and checks against the deck's own within 0.05 points.

Kicked amplitude at the crossings
   A first run kicked the crossings with typ's amplitudes, since ``STEADY_AMPLITUDE`` listed
   none of them. At slow_cold, code 31 and VHOLD the kicked deck then read 0.489 V, and from kicks
   of 0.34, 0.387, 0.42 and 0.45 V it read 0.351, 0.378, 0.400 and 0.419 V: its 3.4 ns follow the
   kick. A run from rest reads 0.309 V at 9.5 ns, 0.386 V at 48 ns and 0.388 V at 100 ns. Even
   kicked at 0.387 V the amplitude dips to 0.365 V at 6 ns and recovers over about 20 ns, as the
   core's reference recovers from the class-B release (Kicked deck reads high near VHOLD). The
   crossings now have their own entries in ``STEADY_AMPLITUDE``, from 30 ns runs, and the bench
   takes the amplitude from 30 ns runs, which end within 0.6 mV of each other for kicks from 0.34
   to 0.58 V and fail the bench when their kick lies more than 50 mV away. The least amplitude of
   0.308 V at slow_cold in the table above comes from the 9.5 ns deck from rest, which had not
   settled.

Band ends read high at fast_wcs
   With the ends from the 3.4 ns runs, as in the oscillator bench, the bench printed 2.04 steps at
   slow_bcs, code 31. At fast_wcs, VHOLD, the 3.4 ns run reads code 0 at 2.50439 GHz against
   2.50173 GHz at 30 ns and 2.50111 GHz over the last 10 ns of an 80 ns kicked run, which still
   falls by about 0.1 MHz every 10 ns; code 1 moves alike (2.49296, 2.49033 and 2.48971 GHz), so
   the step stays at 11.4 MHz. The ends now come from the 30 ns runs and the steps from the 3.4 ns
   runs, and the least margin is 1.90 steps at fast_wcs, code 0; the 80 ns runs would give 1.85.
   At slow_bcs, code 31 moves by 0.2 MHz only (2.38354, 2.38370 and 2.38376 GHz).

Buffer at the least amplitude of the four crossings
   The buffer runs at each crossing with the least amplitude of all four, 0.388 V from slow_cold,
   at 2.48 GHz, the highest CLKOUT frequency. Driven instead at slow_bcs's own 0.500 V it gave
   52.64%, and at 0.388 V and 2.44 GHz 52.79%.

Open items of the first cut
---------------------------

- VVAR takes 129 to 169 ns to settle after enable, and VHOLD sits up to 23 mV above vdd/2.
- ``upb`` leads ``up`` by 21 to 40 ps (``dnb`` and ``dn`` alike), so both steering switches of a
  pump half are briefly off at each edge.
- The FB delay of 1.0 to 1.4 ns uses most of the planned 1.5 ns of loop delay. FB is not retimed.
- The CLKOUT buffer draws about 2.4 mW at typ against its 2 mW budget, most of it into the 300 fF
  load.
- The divider's margin above the highest oscillator frequency at slow is about 6%.

Control logic after the review
------------------------------

The figures below come from the logic testbench (``logic/bench.py``) closed around the loop model
on the committed fits of commit 977cb15 at typ and slow, on a fit written by the model bench at
fast on commit 92372f3, and on older typ fits taken from the history of ``tests/cases``. They are
model figures with the RTL, not transistor runs. The RTL is that of commit 5a18f0b.

Code 0 never counted (design review, RV-15)
   The search ended after the bit-0 window, and code 0 is the only code with no bit set, so it was
   never counted. With the fit moved so that 2.48 GHz lay 0.3 of an 11.5 MHz step above or below
   code 0 at VHOLD, the old search visited 16, 8, 4, 2 and 1 and stored code 1 in both cases. The
   search now counts code 0 in a window of its own when code 1 counted W or less, which costs 531
   cycles only then. Both shifted fits now store code 0 and lock, in 91.6 and 91.4 µs at typ
   (cases ``target_above_code_zero`` and ``target_below_code_zero``).

Stopped oscillator retried forever (design review, RV-16)
   With CTRL.auto_recalibrate clear or CTRL.override set, loss of lock went back to locking on the
   same code, and a lock attempt never looked at FB. An oscillator that stopped in lock was retried
   every 1,024 cycles with the pump on and no failure flagged. A lock attempt now notes whether any
   FB edge came, and at its time-out with none it takes the restart path in every mode. A second
   stop sets ``cal_fail`` and leaves the pump off. At typ the stop in lock with automatic re-search
   off reached the fail state 28.9 µs after FB stopped, and the stop with the override, revived by
   the class-B start, locked again on the BANK code with no search (cases
   ``oscillator_stops_in_lock_auto_off`` and ``oscillator_stops_in_lock_override``).

Lock rule of 64 cycles (design review, RV-18)
   Sixty-four cycles of PHASE_OK accepted a free-running loop within about 1,250 ppm. A
   free-running phase enters the PHASE_OK window at one edge and crosses all of it (1 ns), so a
   count of N cycles rejects only a loop more than 1 ns / (12.5 ns × N) off. That is 156 ppm for
   512 cycles, not 78 ppm, which holds only for a phase that starts at the window's centre. Lock is
   now declared after 1,024 cycles, and a hop keeps 64. The lock time-out grew from 1,024 to 2,048
   cycles, so that a loop has 1,024 cycles to bring its phase into the window. On the old typ fit
   of commit 4ba84d2, code 18 runs 204 ppm off, and
   the old rule declared lock 958 cycles after the release and held it for 331 cycles. With the new
   rule the ``pump_disabled`` case passes on that fit, on the typ fits of commits 582f277, fc2738b
   and 8282c52 (pump gains of 1 added to the three fits that lacked them), on both slow fits and on
   the fast fit. The ``pump_disabled_near_target`` case sets
   the override code 100 ppm above and below 2.40 GHz, and its phase stays in the window for 800
   cycles, so it fails with 64 and with 512 cycles and passes with 1,024. Cold lock grows by 12 µs
   to 84.88 µs at typ, 84.89 µs at slow and 84.73 µs at fast, and is now set by the lock flag, not
   by the 10 ppm settling (72.9 to 73.3 µs).

Register map against the logic (design review, RV-17)
   STATUS read 0x10 at the first transfer, not the 0x00 of the map, because the sequencer leaves
   the off state on the first REF edge after reset. The map now gives 0x10. A transfer in the first
   two REF cycles after reset read zero with no error, because the registers were still held by
   the reset synchroniser. PREADY is now low while they are held, so such a transfer waits one or
   two cycles and reads the register. A BANK write with any of bits 7 to 5 set dropped them with no
   error, and it is now refused with PSLVERR. The APB port is sampled on REF, which the logic README
   now states. The ``registers`` case checks each.

PHASE_OK window and lock count
------------------------------

The detector reads PHASE_OK on two clocks that lag REF and FB by a chain of delay gates, and its
window is as wide as that lag leaves beyond the flip-flops' clock-to-output time and the reset.
The window therefore follows the corner, and the lock count of 1,024 cycles has to reject a
free-running loop at the widest one. The model bench measures both ends at each corner with
``benches/pfd_window.sp``, a deck of the detector alone loaded by the pump's own input gates, in
which FB slips against REF by a fixed step each cycle, so that one transient reads PHASE_OK over
a range of errors, one cycle each. A coarse sweep of 140 ps steps runs outward from 0.1 ns to
1.5 ns on each side, and a fine one of 20 ps steps runs across the coarse step where PHASE_OK
fails. Each end is taken halfway between the last fine step that reads ok and the next, so it lies
within 10 ps. The fit fails when PHASE_OK still reads ok at 1.5 ns or not ok at 0.1 ns. At typ the
sweep reads ok at ±0.70 ns and not at ±0.72 ns, as ``benches/pfd.sp`` with the pump, bias and
filter does at both static errors. A maximum step of 300 ps instead of 30 ps moved the early end
by 30 ps, so the sweep keeps the 30 ps of ``benches/pfd.sp``. The sweeps cost 58 to 76 s of CPU a
corner and replace two of the three ``pfd.sp`` runs of the former probes. The model bench printed
``model_cpu_s`` of 214.6 at typ on commit d136555, on a machine shared with two other sessions.

PHASE_OK window wider than the lock count allows (design review, RV-23)
   The fit probed ±0.5, ±0.35 and ±0.2 ns and kept the widest that read ok, so every fit stored
   ±0.5 ns, while four ``dlygate4sd3`` gates a clock made the window 1.04 to 2.0 ns wide. A loop
   100 ppm off drifts 1.25 ps a cycle and stayed inside for 1,136 cycles at typ and 1,600 at slow,
   longer than the count. With the typ fit of commit d136555 given the old typ window of ±0.71 ns,
   the ``pump_disabled_near_target`` case declares lock at +100 ppm after its phase held the window
   for 1,137 cycles. The third gate of each clock now drives the sampling flip-flop and the fourth
   is gone. The first gate on REF and FB is unchanged, so the detector's main path and the load on
   REF and FB stay as they were (overlap 0.403 ns at typ, 0.393 to 0.404 ns before). The widest
   window is now 1.04 ns (slow and slow_bcs), which 1,024 cycles cross at 81 ppm, and the
   narrowest is ±0.23 ns at slow_cold, over four times the static phase error allowed by the
   specification. The count stays at 1,024 cycles.

   The ends below (ns) come from the sweep of ``benches/kelso/fit.py`` on the schematic. Before is
   the detector of commit 6a08052, swept by a hand script that called the same ``window_end`` of
   that commit. After is the detector of commit d136555: typ, slow and fast from the model bench
   runs given below, and the crossings from ``.venv/bin/python benches/pfd_window.py slow_cold
   fast_hot_low slow_bcs fast_wcs``, which printed 55 to 61 s of CPU a crossing. The crossings are
   not in the crossings bench, because the four of them cost about 4 CPU-minutes.

   ============  ===============  ===============  ==============
   corner        before           after            width after
   ============  ===============  ===============  ==============
   typ           -0.71 / +0.71    -0.37 / +0.37    0.74
   slow          -1.01 / +0.99    -0.53 / +0.51    1.04
   fast          -0.53 / +0.51    -0.27 / +0.27    0.54
   slow_cold     -0.63 / +0.61    -0.23 / +0.23    0.46
   fast_hot_low  -0.89 / +0.89    -0.51 / +0.51    1.02
   slow_bcs      -1.01 / +0.99    -0.53 / +0.51    1.04
   fast_wcs      -0.53 / +0.51    -0.27 / +0.27    0.54
   ============  ===============  ===============  ==============

   The model bench on commit d136555 at typ (``signoff sim signoff/kelso.toml model --corner typ``)
   gives cold lock in 84.93 µs on 2.40 GHz, 84.88 µs on 2.48 GHz and 91.71 µs on 2.48 GHz with
   the search counting code 0 (case ``target_above_code_zero``, now one of the times that
   ``cold_lock_us`` takes the largest of), and hops that settle in 0.963 to 0.975 µs. At slow
   (``--corner slow``) they are 84.87, 84.88 and 91.47 µs, and 1.200 to 1.213 µs, with
   ``model_cpu_s`` of 199.3, and at fast 84.88, 84.87 and 91.58 µs, and 0.663 to 0.713 µs, with
   220.2. These are model figures with the RTL, and the fits written from both
   runs are the committed ``tests/cases/fit_typ.json`` and ``fit_slow.json``. The cases ``pump_disabled_near_target`` (±100 ppm) and
   ``pump_disabled_beyond_count`` (±60.7 ppm at typ, 5% beyond the 57.8 ppm that the count
   rejects for that fit's window) place the free-running phase to cross the whole window in the
   first attempt, and pass on the typ and slow fits.

Short count after a hop out of any state (design review, RV-24)
   A write of CTRL.channel during a lock attempt started the next attempt with the 64-cycle hop
   count, whether or not the loop had been locked. A loop that was never locked, after a search
   or after loss of lock, then needed PHASE_OK for only 64 cycles, which a free-running loop
   within about 1,750 ppm held at typ with the former window (925 ppm with the present one). The hop now gets the short count only from the locked
   state. The case ``hop_in_first_attempt`` hops to 2.48 GHz 100 cycles into the first attempt
   with the pump disabled and moves the oscillator 617 ppm off at typ, so that PHASE_OK holds for
   96 cycles. It fails on the RTL of commit f64b773 and passes on that of commit d136555. The flow
   (``.venv/bin/python flow/run.py``) on that RTL gives 2.174 ns of setup slack, 0.104 ns of hold
   slack and no routing violations.

Pump start-up
-------------

Dead cascode bias after the bias enable (design review, RV-22)
   The pump's cascode bias had a second rest state with no current. The sink that sets
   ``cascode_p`` took its gate from ``bias_n``, ``bias_n`` was fed through a cascode gated by
   ``cascode_p``, and the reference branch was cascoded by ``cascode_p`` as well. When the bias
   block was enabled from off, its sink pulled ``ibias`` down before ``cascode_p`` had fallen, the
   reference's cascode stayed off, and ``ibias`` came to rest near 0 V. Both halves were then off,
   and every uncascoded copy of ``ibias`` ran fully on, the follower's class-A sink most of all. No
   bench saw it, because every pump deck started from an operating point with the bias enabled.

   The start bench (``start`` mode, ``benches/start.sp``) ramps the supplies with the bias block
   off, enables the block through a kit buffer 1 µs after they are up, and holds the pump disabled
   with HOLD asserted, as in the bank search. On the old pump (the deck of commit f1a9c3c run with
   ``benches/deck.py start.sp --corner C --cells`` on the pump of commit f64b773, schematic), the
   reference was still at 0.05 µA 18.5 µs after the enable at slow_cold with 28.4 mA in the pump. At
   typ it recovered after about 3.5 µs with a peak of 32.3 mA, and at fast_hot_low it was ready
   after 0.31 µs with a peak of 21.9 mA.

   The pump now has a start node. A weak copy of ``ibias`` (1 µA at rest) lifts it while the bias
   block pulls on ``ibias`` and ``bias_n`` is still low, and the node then pulls ``cascode_p`` down,
   so the reference branch conducts. Once ``bias_n`` rises, a sense device on ``bias_n`` holds the
   node within 10 mV of ground and the pull lets go. The copy is off while the bias block is off,
   so the pull draws nothing from the ``cascode_p`` diode then. The follower's bias copy is
   cascoded on ``cascode_p`` like the reference, so it stays off while ``cascode_p`` is high and the
   class-A sink cannot run away while the reference is down.

   The table comes from ``KELSO_WORKERS=1 signoff sim signoff/kelso.toml start --corner C --at
   temp=T --at vdd=V`` on commit f1a9c3c (the pump of commit 09e2675), schematic. The row's limit is
   the specification's 2 µs, the sequencer's bias state.

   ====== ====== ======= ================= ================== =================== ================== ================
   corner T (°C) vdd (V) ``pump_ready_us`` ``trim_settle_us`` reference (µA)      ``pump_peak_ma``   ``start_cpu_s``
   ====== ====== ======= ================= ================== =================== ================== ================
   typ    -40    1.14    0.107             1.15               97.5                2.93               4.9
   typ    -40    1.26    0.093             0.87               109.6               3.31               7.7
   typ    105    1.14    0.112             0.89               96.6                3.61               5.3
   typ    105    1.26    0.104             1.65               108.3               4.06               4.9
   slow   -40    1.14    0.139             1.61               87.6                2.62               5.1
   slow   -40    1.26    0.085             1.32               98.8                2.97               6.7
   slow   105    1.14    0.120             1.76               86.7                2.77               5.3
   slow   105    1.26    0.119             0.15               97.4                2.99               6.3
   fast   -40    1.14    0.089             0.76               109.7               3.32               4.8
   fast   -40    1.26    0.081             0.54               123.0               3.80               5.3
   fast   105    1.14    0.099             2.85               108.5               5.60               5.1
   fast   105    1.26    0.093             2.51               121.5               6.40               5.0
   ====== ====== ======= ================= ================== =================== ================== ================

   At fast_hot_low the pump settles at 3.25 mA with its own enable off (operating-point deck below),
   so the start's peak of 5.60 mA there lies 2.35 mA above it. Pinned to two cores (``taskset -c 0,1``), the run at
   slow, -40 °C and 1.14 V took 5.4 s of CPU and 6.3 s of wall time.

   The settled levels are those of the old pump. An operating-point deck with the bias enabled,
   run outside the project on the pump of commit 09e2675 and on that of commit f64b773, gives the
   same ``cascode_p``, ``bias_n``, trim gate, ``ibias`` and replica offset within 0.5 mV at typ,
   slow, fast, slow_cold and fast_hot_low. Only the follower's bias is 5 to 6 mV lower, because its
   cascoded copy no longer gains from channel-length modulation, and the pump draws 64 to 138 µA
   less (3.09 instead of 3.18 mA at typ).

   The planted fault (``tests/faults/pump_no_start.patch``) removes the start node and returns the
   trim capacitor to vss. It fails ``pump_start`` at slow and at typ at -40 °C and 1.14 V, where the
   reference ends at 0.05 and 0.15 µA and the bench prints the run's 18.5 µs as a lower bound. Hot,
   leakage restarts the faulty pump within 0.5 µs, with 12.6 to 17.0 mA at the peak.
   Dead at slow and cold, the faulty pump draws at most 0.17 mA, since the follower's cascoded bias
   copy stays off (the same command in a copy of commit 31f80c5 with the patch applied).

Trim settling from the bias enable
   With the trim capacitor returned to vss, the trim gate started from 0 V and slewed up on the
   replica amplifier's half microampere. With the start node in place, the replica came within
   2 mV of its settled offset 8.23 µs after the enable at typ, 10.49 µs at slow_cold and 8.43 µs at
   fast_hot_low (the start deck of commit f1a9c3c through ``benches/deck.py --cells``, schematic).
   The loop's earliest release comes 5.0 µs after the enable, 400 cycles of 12.5 ns through the
   bias, class-B start, handover and release states with CTRL.override, so the first lock attempt
   would have met a trim still moving. After the search the release comes at about 71 µs.

   The capacitor now returns to ``bias_n``, so the trim gate rises with ``bias_n`` at start-up and
   the amplifier only trims the mismatch. While ``bias_n`` is off, a small switch holds the trim
   gate at ``bias_n``, because leakage holds ``bias_n`` 20 to 60 mV above the trim gate then and the
   capacitor would carry that step into the start. The trim now settles 0.15 to 2.85 µs after the
   enable at every corner and both ends of temperature and supply (table above), before the
   override's release.

   The replica settles 1.2 to 2.7 mV above VHOLD, the amplifier's offset, on the old pump too. The
   bench therefore takes the trim's band about the run's own settled offset, printed as
   ``replica_offset_mv``.

Start bench from a supply ramp
   With the bias block off, leakage alone sets several of the pump's nodes. The operating point
   failed to converge at slow and cold, and with other solver options the transient stopped just
   after the enable at slow and hot. The bench therefore ramps the supplies from zero over 0.5 µs
   with the block off and enables it 1 µs after they are up.

Pump and memory benches after the start-up
   The pump bench's ten mismatch samples at typ give a static phase error of 4.44 to 31.55 ps
   (sample 9), against 6.7 to 32.9 ps in the sign-off run of commit aae3479, and took 53 to 64 s of CPU each (``KELSO_WORKERS=3
   signoff sim signoff/kelso.toml pump --corner typ`` on commit e3a97e2, whose pump is that of
   commit 09e2675, schematic). The added devices shift every sample's
   mismatch draws, so the samples do not compare one by one. The memory bench reads 0.41 fC at typ
   against 0.30 fC in that sign-off run, in 58.9 s of CPU (``signoff sim signoff/kelso.toml memory --corner typ``
   on commit 966ee2f, schematic). Its first on-time cycle differs by 0.41 fC and the others by
   0.14 fC or less.

Whole power-up at two crossings
   ``make powerup`` runs the power-up on transistors at slow_cold and fast_hot_low
   (``benches/powerup.sp`` through ``benches/deck.py``), outside CI. The deck holds the bias block,
   core, bank, varactor, coil, pump and filter from the schematic, with no buffers, divider or
   detector. The supplies are up with everything off. The bias block is enabled through a kit
   buffer, and the class-B start, handover and release follow at the sequencer's times with
   CTRL.override (160, 80, 80 and 80 cycles of 12.5 ns). Then the pump is enabled and HOLD released
   with the detector idle. A 0.1 pC seed across the tank at the class-B edge stands in for noise.
   The figures come from the two ``benches/deck.py powerup.sp`` commands of the target, run side by
   side on commit 9332b80 (the circuits of commit 09e2675), schematic. They took 2,786 s of wall
   time at slow_cold and 2,642 s at fast_hot_low, with each ngspice run using 98% of a core when
   sampled.

   Each time is counted from the bias enable, and every point after the first falls at the end of
   a state. The amplitude is half the peak-to-peak tank voltage over the 5 ns before the point. VVAR,
   the reference (the current at the pump's ``ibias`` port) and the trim gate are read at the point.

   At slow_cold:

   ===== ================== =============== ========== ============== ============
   µs    state              amplitude (V)   VVAR (V)   reference (µA) trim (V)
   ===== ================== =============== ========== ============== ============
   0.5   bias               0               1.067      87.60          0.4172
   2.0   bias               0               1.063      87.60          0.4224
   3.0   class-B start      0.508           0.894      87.60          0.4230
   4.0   handover           0.611           0.875      87.60          0.4232
   5.0   release            0.541           0.933      87.60          0.4232
   5.5   loop               0.540           0.942      87.60          0.4232
   ===== ================== =============== ========== ============== ============

   At fast_hot_low:

   ===== ================== =============== ========== ============== ============
   µs    state              amplitude (V)   VVAR (V)   reference (µA) trim (V)
   ===== ================== =============== ========== ============== ============
   0.5   bias               0               0.935      108.53         0.2833
   2.0   bias               0               0.935      108.53         0.2731
   3.0   class-B start      0.558           0.795      108.54         0.2705
   4.0   handover           0.681           0.791      108.50         0.2691
   5.0   release            0.643           0.853      108.53         0.2685
   5.5   loop               0.642           0.867      108.53         0.2683
   ===== ================== =============== ========== ============== ============

   The pump's reference is live 0.5 µs after the enable and holds within 0.06 µA through the
   oscillator's start. The trim gate keeps moving the way it moved in the bias state, by 0.8 mV
   from 2.0 to 5.5 µs at slow_cold and by 4.8 mV at fast_hot_low. The class-B start pulls VVAR
   0.17 to 0.18 V below its level in the bias state, and VVAR has recovered only part of that at the
   release, since its filter's corner lies near 38 kHz. The pump's supply peaked at 2.94 mA at
   slow_cold and 5.29 mA at fast_hot_low.

Detector inputs and the settled phase at slow
---------------------------------------------

Overshoot at slow against the model (agreement rows)
   In the 2-core ``.ci/run`` of commit c51f1b5 the model overshot by 12.3% at slow against 10.0%
   and 10.4% in the settling runs at 2.40 and 2.48 GHz, 22.6% and 18.3% apart, where the commit
   aae3479 run had read 13.4%. The pump start-up had come in between, so the slow 2.40 GHz
   settling deck of that run was rerun by hand with the pump's nodes saved (``ngspice -b run.sp``
   in a copy of its folder, schematic). The trim gate moved by under 0.1 mV through the step, and
   with the trim capacitor returned to vss the run overshot by 10.7% instead of 10.0%, so the
   start-up parts were not the cause.

   The run settled to -12.2 ps, still creeping, and its charge into C1 a cycle against the phase
   error put the zero of the pump's net charge near -10.5 ps. The model settled to -5.8 ps. The
   pump balance deck at the same VCTRL (``benches/deck.py pump_balance.sp --corner slow --param
   vlock=0.5392``, commit adb60e0, schematic) put it at -2.1 ps, after 3 and after 40 settling
   cycles alike. Overshoot is taken from the final value, so these offsets carried into it.

Unequal loads on the detector's inputs (cause, RV-20)
   The loop's FB net carried its 6 fF wire and REF none. With the same 6 fF added to FB alone in
   the balance deck, its zero moved from -2.1 ps to -12.7 ps at the pins at slow. With 6 fF on
   both inputs it returned to -2.2 ps. The kit buffer's edge is slower into the larger load, and
   the detector's flip-flop and delay gate switch at a different point of it than the 50%
   crossing that the benches time, so the unequal loads shifted the static phase by about 10 ps at
   slow. This is the offset that RV-20 left unexplained: the whole transistor loop settled to
   -13.6 ps at slow against -2.32 ps from the balance deck, and it ran on the same unequal loads.

   Fix: REF's wire to the detector carries the same estimated load as FB's, in the ``pll`` and in
   the settling and power split decks. Rerun with that wire, the slow 2.40 GHz settling deck
   settled to -2.2 ps.

Straight lines across the pump's knee (model)
   The fit measured the pump at three points, 0.30 V, mid supply and vdd - 0.30 V, and the model
   interpolates between them. At slow the down half's current falls from 870.5 µA at 0.57 V to
   813.4 µA at 0.30 V, but the fall lies below 0.45 V: the pump deck at 0.539 V
   (``benches/deck.py pump.sp --corner slow --param vout=0.539``, schematic) reads 870.6 µA up
   and 869.8 µA down, 0.8 µA apart, where the straight line read 6.1 µA. That mismatch put the
   model's settled phase at -5.8 ps. The fit now measures five points, which put every lock point
   between measured ones; with the slow table extended by the deck's points at 0.435 V and 0.705 V
   the model settles to -1.8 ps.

Stalls of the settling run's tail (bench)
   With the wire in place, the rerun settling deck at reltol 1e-3 stood still at -5.5 ps for
   twenty cycles before it moved on to -2.2 ps, so its settling time read 875 ns. At reltol 1e-4
   the tail was smooth: overshoot 11.4%, settling 650 ns, final phase -2.8 ps. Stalls of the same
   kind held the tail of the c51f1b5 run near -18.5 ps for fifteen cycles. They come from the
   simulator's tolerance on the pump's net charge, several femtocoulombs a cycle at 1e-3. Setting
   trtol=1 or abstol=1e-14 left the run unchanged to the last time point, and method=gear and
   chgtol=1e-16 took 1.4 and 2.4 times the CPU. The settling deck now runs at reltol 5e-4 for 800 ns
   before its 40 measured cycles: overshoot 11.1%, settling 588 ns and final phase -2.9 ps at slow
   and 2.40 GHz, where the model with the extended table gives 12.2% and 637 ns, 9.4% and 8.5%
   apart. The slowest settling in the runs below, 688 ns, leaves 112 ns before the measured
   cycles, and the run costs about what a 1 µs run cost at 1e-3 (214 s against 206 s of wall time, run side by
   side on this machine).

   The loop bench no longer sweeps the PHASE_OK window, which its model does not use (63 s of CPU
   a corner in the 2-core run of commit c51f1b5). That pays for the fit's two extra pump points,
   about 7 s of CPU a corner in each of the model and loop benches and once in the noise bench.

   With the wire, the five-point fit and the settling deck's new tolerance, ``KELSO_WORKERS=2
   signoff sim signoff/kelso.toml loop --corner C`` (schematic with the extracted bank, three
   corners run side by side on this machine) gave:

   ========================= =============== =============== ===============
   figure (2.40, 2.48 GHz)   typ             slow            fast
   ========================= =============== =============== ===============
   model overshoot (%)       14.6, 15.0      12.2, 12.1      17.7, 17.2
   run overshoot (%)         14.8, 15.4      11.1, 12.0      19.3, 18.1
   ``overshoot_error_pct``   1.07, 2.82      9.67, 0.74      8.25, 4.94
   ``settling_ns``           600, 612.5      587.5, 687.5    512.5, 500
   ``settling_error_pct``    0, 2.04         10.64, 7.27     2.44, 5.00
   ``final_phase_ps``        0.99, 2.81      -3.22, 1.23     2.30, 0.19
   ``lock_ppm``              1.07, 1.42      4.13, 3.20      0.006, 0.25
   ``loop_cpu_s``            1347            1249            1547
   ========================= =============== =============== ===============

   The settling runs' final phase lies between -3.2 and 2.8 ps, against -12.2 to 2.3 ps in the
   2-core run of commit c51f1b5, and no run missed PHASE_OK over its last 40 cycles. The whole
   transistor loop with the wire (``make loop CORNER=slow CHANNEL=2.40`` on commit ff4ac8c,
   outside CI, 2,592 s of CPU) settled the 0.15 ns step to 2% in 641 ns, to a final phase of
   -4.6 ps against -13.6 ps before, and locked to 1.02 ppm over its last 40 cycles.

Cost of the drawn core and varactor
-----------------------------------

Every oscillator, model, loop, spur, noise and crossings run now simulates the drawn core, varactor
and bank extracted (capacitance only). Magic extracts every finger as its own device, so the core
holds 222 MOSFETs against the schematic's 16, and the project's own extraction of the varactor
holds 120 RF fingers against 8 instances. One kicked run of ``benches/vco.sp`` at typ, code 16
and VHOLD (3.4 ns, run by hand with ``ngspice -b`` in a copy of the oscillator bench's run folder
of commit e03592c, on a machine loaded by other runs) took:

================================ =========== ============= ==========
netlist                          CPU         frequency     amplitude
================================ =========== ============= ==========
schematic core and varactor      3.83 s      2.42016 GHz   0.671 V
drawn core, schematic varactor   5.61 s      2.38279 GHz   0.652 V
schematic core, drawn varactor   5.81 s      2.41210 GHz   0.676 V
drawn core and varactor          9.28 s      2.37519 GHz   0.658 V
================================ =========== ============= ==========

Of a drawn run, reading the netlist and expanding the subcircuits took about 1.3 s and the
operating point, found only by gmin stepping, about 1.5 s. The transient took 463 time points and
1,637 Newton iterations, fixed by the 8 ps step limit, and 85% of its time was spent evaluating
the devices. The run's cost therefore follows the device count and the simulated time.

Bench CPU on the drawn blocks
   With only the layout keys added (commit e03592c), ``signoff sim signoff/kelso.toml BENCH
   --corner C`` on a machine loaded by three other helpers' simulations printed 1,078 s for the
   oscillator bench at typ (10.9 s a run), 458 s for the model bench at typ, 356 s for the spur
   bench at typ, 758 s for the crossings bench, 1,119 s for the noise bench at slow and 2,306 s for
   the loop bench at typ, whose settling runs took 281 and 282 s and whose ten transistor cycles
   took 650 and 689 s. A clean-clone ``.ci/run`` of commit 49c4f37 pinned to two cores, with the
   helpers' simulations held on the other six cores, printed 658, 625 and 765 s for the
   oscillator bench (68 runs, 8.9 to 10.9 s each), 391, 340 and 403 s for the model bench and
   333 s for the spur bench at typ before it was stopped. Added up, the benches would print about
   185 CPU-minutes, against the 150 that a 2-core machine allows.

Attempts that were not taken
   1. The ten transistor cycles at reltol 2e-3 instead of 1e-3 took 628 s against 666 s of CPU
      (2.48 GHz at typ, the same folder run twice side by side), 6% less, and were left at 1e-3.
   2. Three oscillator runs of one code in one ngspice session (``alter`` of VCTRL between
      transients) read the same frequency, 2.37519 GHz at VHOLD, but each transient solved its
      operating point by gmin stepping again, and the three took 30.3 s against about 28 s for
      three runs apart, so only the netlist reading is shared.
   3. ``itl1``, ``gminsteps``, ``noopiter``, ``rshunt`` and ``gmin`` left the operating point on
      gmin stepping. ``bypass``, ``trtol``, ``chgtol``, ``abstol`` and ``vntol`` changed the
      transient's 1,637 iterations by under 2%.

Savings taken
   Each saving leaves out runs that repeated work, and no row's limit or method of judgement was
   eased.

   - The oscillator bench runs every code at both ends of the control window, and only codes 0,
     1, 30 and 31 at VHOLD (68 runs against 96). Each overlap is now taken against the larger of
     the two end steps of its pair, which is never smaller than the step at VHOLD, because the
     step grows with VCTRL. At typ on commit e03592c the step at VHOLD lay between the two end
     steps for all 31 pairs.
   - The loop bench runs the specification's two runs, one settling run and one set of ten
     transistor cycles a corner, on the 2.48 GHz channel, where every divider cell divides by
     three and the supply power is the higher. The model, spur and pump benches still judge both
     channels, and ``make loop CHANNEL=2.40`` runs the other channel outside CI.
   - The loop bench places its lock code between the bank's ends as the spur bench does, instead
     of a binary search, and the loop and model benches fit each stored code at five VCTRL points
     instead of seven (0.15 V apart, about the settling run's largest excursion of 0.13 V).
   - The noise bench kicks 20 times instead of 30 (Jitter estimate, Cost of the kick transient).

Merged fingers of the drawn blocks
   Magic writes each finger as a device of its own: 222 transistors in the core, 120 in the
   varactor and 120 in the bank, where the kit's subcircuits take one device with ``m`` fingers
   and pass ``m`` to the model's multiplier. ``layout/extract.py`` (which replaces the varactor's
   own extraction script) now extracts all three blocks with signoff's Magic commands and writes
   the fingers that share their four nets, sizes, junction areas and perimeters once, with ``m``
   set to their count (``layout/fingers.py``, with short tests in ``tests/test_fingers.py``).
   Drain and source are swapped with their junctions where that makes two fingers alike, since
   the kit's transistors are symmetric. No device, size or capacitor changes, and
   ``signoff/kelso.toml`` names the three netlists with ``extracted``, whose match against each
   schematic signoff checks ("Circuits match uniquely" for the core and the bank in the
   oscillator bench's run folder). ``signoff/vco.toml`` and ``signoff/bank.toml`` still sign the
   blocks off on signoff's own extraction. Under mismatch a merged device takes one draw, whose
   threshold spread the kit's mismatch library scales by the square root of ``m`` times its
   area, as for the fingers apart; only its width and length draws are not scaled. No bench
   simulates the drawn blocks under mismatch: the pump bench's samples hold no oscillator.

   The core goes from 240 lines to 27 devices, the varactor from 125 to 11 and the bank from 203
   to 63, with 188, 25 and 533 capacitors. One run of ``benches/vco.sp`` at typ, code 16 and VCTRL
   0.9 V, in a copy of the oscillator bench's run folder of the 8-core ``.ci/run`` of commit
   6239820, run by hand with ``ngspice -b``:

   ======================================== ========== ============= ==========
   netlist of the drawn blocks              CPU        frequency     amplitude
   ======================================== ========== ============= ==========
   signoff's, each finger a device          11.78 s    2.4458 GHz    0.6992 V
   merged fingers                           2.94 s     2.4458 GHz    0.6994 V
   ======================================== ========== ============= ==========

   ``signoff sim signoff/kelso.toml oscillator --corner typ`` on the merged netlists printed 215 s
   of CPU (3.07 s a run) against 772 s in that ``.ci/run``, with the same band ends (2.632 and
   2.259 GHz) to the MHz.

Bench CPU before and after
   Before is the 8-core clean-clone ``.ci/run`` of commit 6239820 (signoff's extraction of the
   three drawn blocks, no VVAR start run). After is the clean-clone ``.ci/run`` of commit cb12e3a
   pinned to two cores (``taskset -c 0,1``, empty ``HOME``, ``KELSO_WORKERS=1``), with merged
   fingers and the VVAR start run at every corner, while simulations outside CI ran on four of the
   other six cores. That run stopped in the faults check (Bank fault behind the extraction check,
   below); every bench had run. Seconds of CPU as the benches printed them, typ, slow, fast:

   ========================= ======================== ========================
   bench                     6239820, 8 cores         cb12e3a, 2 cores
   ========================= ======================== ========================
   loop                      1,268, 1,175, 1,404      854, 727, 826
   oscillator                772, 690, 842            604, 480, 790
   of which VVAR start run   not run                  374, 260, 561
   model                     416, 423, 422            255, 258, 245
   spur                      341, 317, 358            261, 256, 273
   noise, slow               660                      226
   crossings                 838                      234
   pump, each of 20 samples  51 to 68                 47 to 74
   memory                    53, 47, 52               59, 48, 49
   start, each of 12 runs    4.8 to 8.4               4.8 to 11.9
   flow                      327                      346
   logic                     114                      85
   ========================= ======================== ========================

   The benches of the cb12e3a run printed 135.1 CPU-minutes, and 137.5 with the reruns of the
   faults check, against 150, and the run took 71 minutes of wall time (4,258 s) against 100.
   The settling run, whose oscillator is the fitted stand-in, is now the loop bench's largest
   part (281 to 293 s a corner), and the ten transistor cycles took 402 s at typ against 763 s.

Bank fault behind the extraction check
   With ``extracted`` set on the bank, the planted fault that adds four unit pairs to the
   schematic bank alone no longer moved ``bank_dnl_schematic``: signoff checked the bank's
   netlist against the patched schematic for the bank linearity bench, found "is not an
   extraction of this cell", and the row gave no value, which the faults check does not count as
   caught. The bench names the schematic in its row and reads ``circuits/bank.sp`` itself, so it
   now names no cell and adds the schematic bank to its netlist. With the patch applied to a copy
   of the tree, ``signoff sim signoff/kelso.toml bankcheck --corner typ`` read 4.01 LSB against
   0.356 LSB without it.
Band centred on the drawn core and varactor
-------------------------------------------

The layout keys of the core and the varactor in ``signoff/kelso.toml`` put all three drawn blocks
(core, varactor and bank) into every oscillator, model, loop and crossings run. Their wiring moved
the band down, and its top end more than its bottom, as the crossings bench shows. The schematic
figures are those of the crossings bench on commit fab0a43 (Crossings, with the extracted bank
only), the drawn ones come from ``KELSO_WORKERS=3 signoff sim signoff/kelso.toml crossings
--corner typ`` on commit e03592c, both with the fixed capacitor at 28.25 µm square. Frequencies are
at VHOLD, from the 30 ns runs, in GHz.

================== ================== ================== ================== ==================
figure             slow_cold          fast_hot_low       slow_bcs           fast_wcs
================== ================== ================== ================== ==================
code 0, schematic  2.54146            2.67258            2.71195            2.50173
code 0, drawn      2.48592 (-55.5)    2.61643 (-56.2)    2.64603 (-65.9)    2.45622 (-45.5)
code 31, schematic 2.20263            2.35851            2.38370            2.18613
code 31, drawn     2.16458 (-38.1)    2.31932 (-39.2)    2.33659 (-47.1)    2.15507 (-31.1)
================== ================== ================== ================== ==================

The changes in brackets are in MHz. Code 0 at fast_wcs lay 2.19 steps below 2.48 GHz, and at
slow_cold it lay only 0.52 step above 2.48 GHz and 0.36 step below 2.49 GHz. Code 31 at slow_bcs
kept 8.28 steps below 2.40 GHz, so the band had room to move up. At the slow corner the
oscillator bench put code 0 at VHOLD 0.04 step above 2.48 GHz (table below).

Fixed capacitor
   The fixed capacitor is now 27.25 µm square, 1.118 pF at typ against 1.202 pF, which is 83 fF
   less. The previous change (29 to 28.25 µm, 64 fF) raised code 0 at fast_wcs by 41 MHz and code
   31 at slow_bcs by 30.5 MHz (Band centred on the drawn bank). Scaled from it, 83 fF raises code
   0 at fast_wcs by about 53 MHz and code 31 at slow_bcs by about 40 MHz, which leaves both ends
   about 1.7 steps clear of the fractional band's ends (2.49 and 2.39 GHz). This is more than the
   30 to 45 MHz that the design review suggested (RV-27). At 39 MHz code 0 at fast_wcs would clear
   2.49 GHz by only half a step, and at 45 MHz the margins would be about 1.0 step at the top and
   2.5 at the bottom.

   ``signoff run signoff/bank.toml`` on the tree of commit 960be61 ended in ``SIGNOFF PASS`` with
   no DRC error, LVS matched and the planted fault caught by LVS. The bank is 151.8 by 170.9 µm.

   ====== ============== ================ ================= ===========
   corner DNL            code 0 (fF)      code 31 (fF)      Q, code 31
   ====== ============== ================ ================= ===========
   typ    0.349 LSB      1254.7           1851.9            70.4
   slow   0.334 LSB      1369.3           2030.3            49.4
   fast   0.370 LSB      1140.3           1672.8            91.4
   ====== ============== ================ ================= ===========

   Against the 28.25 µm capacitor in the bank's sign-off run of commit 16e55f1, code 0 lost 84 fF
   at typ (1339 fF before) and the Q at code 31 fell from 73 to 70, because the fixed capacitor,
   whose loss is small, is a smaller share of the bank.

Crossings after the change
   ``KELSO_WORKERS=3 signoff sim signoff/kelso.toml crossings --corner typ`` on the tree of commit
   960be61 (all three blocks drawn) gives the figures below, with those of commit e03592c in
   brackets. The ends come from the 30 ns runs, the steps from the 3.4 ns runs, and the margins
   are in steps of the bank at each end, to the integer channels (2.48 and 2.40 GHz) and to the
   fractional band (2.49 and 2.39 GHz).

   ==================== ================== ================== ================== ==================
   figure               slow_cold          fast_hot_low       slow_bcs           fast_wcs
   ==================== ================== ================== ================== ==================
   code 0 (GHz)         2.54219 (2.48592)  2.66905 (2.61643)  2.70077 (2.64603)  2.50890 (2.45622)
   code 31 (GHz)        2.20256 (2.16458)  2.35620 (2.31932)  2.37530 (2.33659)  2.19084 (2.15507)
   code 0 step (MHz)    11.95 (11.30)      10.98 (10.34)      11.21 (10.60)      11.56 (10.88)
   code 31 step (MHz)   8.34 (7.94)        7.67 (7.34)        8.00 (7.66)        7.78 (7.43)
   integer margins      5.20, 23.67        17.22, 5.71        19.69, 3.09        2.50, 26.88
   fractional margins   4.37, 22.47        16.31, 4.41        18.80, 1.84        1.63, 25.60
   amplitude, code 31   0.393 V (0.368)    0.553 V (0.536)    0.507 V (0.486)    0.623 V (0.603)
   ==================== ================== ================== ================== ==================

   The bench runs codes 0, 1, 30 and 31 only, so it gives no largest step over the bank. At the
   three corners below, the largest step lies 3.1 to 3.4 MHz above the step at code 0. The bench
   prints ``band_margin_steps = 2.5`` and ``frac_band_margin_steps = 1.63495``, both at fast_wcs
   and code 0, against -2.18566 before (and -3.10 to the fractional band), with ``amplitude_v =
   0.393167`` at slow_cold and ``duty_pct = 52.8285`` at slow_bcs. ``crossing_band``,
   ``crossing_frac_band``, ``crossing_amplitude`` and ``crossing_duty`` are met. The bench took
   821 s of CPU (871 s before) in 285 s of wall time on three workers beside other simulations.
   Code 0 at fast_wcs and code 31 at slow_bcs came within 1 MHz of the estimate (2.5092 and
   2.3762 GHz).

Corners after the change
   ``KELSO_WORKERS=3 signoff sim signoff/kelso.toml oscillator --corner C`` on the tree of commit
   960be61 gives the figures below, with those of a copy of the configuration whose bank is the
   28.25 µm one of commit e03592c in brackets. VHOLD is the bench's own, vdd / 2, and the
   amplitude is that of the 3.4 ns kicked run at code 31 and VHOLD. The margins to the fractional
   band are in steps of the bank at each end.

   ======================== ====================== ====================== ======================
   figure                   typ                    slow                   fast
   ======================== ====================== ====================== ======================
   code 0 at VHOLD (GHz)    2.60272 (2.54873)      2.53638 (2.48041)      2.66835 (2.61641)
   code 31 at VHOLD (GHz)   2.27916 (2.24186)      2.19662 (2.15881)      2.35463 (2.31847)
   largest step (MHz)       14.61 (13.78)          15.29 (14.49)          14.24 (13.49)
   amplitude, code 31 (V)   0.582 (0.561)          0.328 (0.310)          0.760 (0.742)
   ``bank_top`` (GHz)       2.63238 (2.57700)      2.56523 (2.50851)      2.70146 (2.64818)
   ``bank_bottom`` (GHz)    2.25916 (2.22314)      2.18490 (2.14799)      2.32893 (2.29393)
   ``bank_overlap`` (%)     294.2 (296.9)          234.7 (236.5)          360.8 (363.8)
   code 0 over 2.49 GHz     9.81 (5.44)            3.91 (-0.86)           16.13 (12.11)
   code 31 under 2.39 GHz   14.05 (19.60)          23.50 (29.60)          4.64 (9.81)
   ``oscillator_cpu_s``     1042 (999)             894 (965)              1124 (1120)
   ======================== ====================== ====================== ======================

   ``bank_top``, ``bank_bottom`` and ``bank_overlap`` are met at every corner, and both ends hold
   the fractional band by half a step or more at every corner and crossing.

Search at the top of the fast_wcs band
   The logic case ``fast_wcs_band`` moves the typ fit onto the drawn fast_wcs band (code 0 at
   2.5089 GHz, steps of 11.56 MHz at code 0 and 7.78 MHz at code 31) and shifts it so that 2.48 GHz
   lies half a step below code 0, the least that ``crossing_band`` allows. Its first run asked for
   code 0 and failed, because code 1 was stored. 2.48 GHz then lies midway between codes 0 and 1,
   1.19 counts from each, and the search keeps the code that it visited first when two counts tie,
   so code 1 is as near as code 0. The case now takes code 0 or 1, and it stores code 1 with lock
   and no ``cal_fail``, the miss being 1.19 counts against the limit of 3. Before the change code
   0 at fast_wcs lay 2.2 steps below 2.48 GHz, a miss of 4 to 5 counts, and ``cal_fail`` was set
   at every start.

VVAR before the search
----------------------

With the class-B and class-C pairs off, the core's PMOS tail holds the tank near vdd. The class-B
start pulls the tank's common mode down to about 0.55 V, and the varactor's coupling capacitors
carry that step into the gates and VVAR. Behind the 330 kΩ filter alone VVAR then returns with
about 4.2 µs, so the search's first window, 5 µs after the bias enable, saw the oscillator up to 0.9
step fast (design review, RV-28).

The sequencer now drives ``vvar_bypass`` high in the bias, start, handover and release states, in
every pass through them. While it is high, the bias block's ``xhold_bypass`` holds the bypass gate
at ground, in series with ``xhold_bypass_enable``, so that a held port cannot fight the off switch of
a disabled block. VVAR is then tied to the replica node through the 200 Ω switch, and the replica's
10 µA source returns the start's charge at about 0.75 V/µs and then with about 0.1 µs, well inside
the 3 µs of start, handover and release. When the port falls the gate returns to vdd through the
existing 1 MΩ and 1 pF, so the switch lets go about 1 µs into the first window, with no step that
the runs below can resolve. The kick at the enable is kept, because a deck or a test that enables
the block with the port low still needs it. Every deck that solves its operating point with the
block enabled ties the port low, so the lock, loop, pump, noise and tuning decks see the filter
exactly as before.

The oscillator bench's start run (``benches/vvar_start.sp``) begins from the operating point of the
bias state, with the bias block enabled, the bypass held and both pairs off, at code 16 with VCTRL
tied to VHOLD, on the drawn core, varactor and bank. Its states are shortened: class-B start 1.8
ns, handover 1.5 ns, and the release until the port falls at 0.8 µs. The window is read 10 ns
after that, because the bypass gate is still below 0.3 V at the real window, 200 ns on, and VVAR
stays on the replica until then. The settled level is VVAR at the operating point with the port low
and the core off, which is the replica less the drop of the gates' leakage across the filter. No
DC current flows through the coupling capacitors once the oscillation is steady, so the running
core does not move that level. ``vvar_search_mv`` is the size of the departure at the window.

The figures below come from ``benches/deck.py vvar_start.sp --corner C --cells F`` on the deck of
commit 2a2a807, where F holds the bank, varactor and core that ``signoff sim signoff/kelso.toml
oscillator`` extracted on commit e03592c (extracted core, varactor and bank, every other block from
the schematic). At typ only the first cut of the deck was run, which released the port at 0.5 µs
and read the window at 0.51 µs (-4.23 mV, with VVAR still returning with about 0.1 µs). The run
at 0.81 µs was stopped unfinished, because the machine was loaded.

============================== ========== ========== ==========
figure                         typ        slow       fast
============================== ========== ========== ==========
VVAR 50 ns after the start     -198 mV    -165 mV    -226 mV
VVAR at 0.3 µs                 -37.6 mV   -35.3 mV   -35.1 mV
VVAR at 0.4 µs                 -13.8 mV   -15.3 mV   -10.8 mV
window at 0.51 µs (first cut)  -4.23 mV   not run    not run
``vvar_search_mv`` at 0.81 µs  not run    0.50 mV    0.95 mV
wall time of the run           1,148 s    1,126 s    1,826 s
============================== ========== ========== ==========

The bypass's own opening was checked on the bias block alone, in a copy of ``benches/bias.sp``
(never committed) that raises the port with the enable and lowers it at 4 µs, with the tank
nodes at vdd/2. Held, VVAR sits on the replica, 0.18 to 1.48 mV above its settled level (the
filter's offset). From 0.1 µs before the port falls to 3 µs after, while the gate rises through the
switch's threshold, VVAR moves by 0.11 to 0.18 mV at typ, slow, fast, slow_cold and fast_hot_low
(schematic, 26 to 31 s of CPU each), so the opening needs no faster edge.

Start deck hid the start's pull on VVAR
   The from-rest deck ``benches/vco_start.sp`` sets the tank at its running common mode with
   ``.ic``, so VVAR moved by only 4 mV in its first 60 ns at typ. A copy of that deck (never
   committed, drawn blocks) started from the bias state's operating point without ``.ic`` put VVAR
   245 mV below its settled level within 80 ns with the bypass open, and 200 mV below with it held. The start run for VVAR therefore has a deck of its own, which starts from that operating
   point and seeds the tank with a 0.1 pC pulse. The frequency comparison stays on the older deck,
   whose ``.ic`` it needs.

Cost of the start run
   The held bypass returns VVAR on the replica's 10 µA, so the run must last about 0.8 µs to show
   VVAR within a millivolt at every corner, where a 2.4 GHz transient costs about 2 s of CPU a
   nanosecond on the drawn blocks. The run took 1,126 and 1,826 s of wall time at slow and fast on
   a loaded machine, far above a minute a corner. A replica of ten times the current (same current
   density, so the same VVAR) would cut the return to about 60 ns and the run to about 100 ns, and
   a shorter release in the deck is only sound once VVAR has returned.

Whole power-up through the first window
   ``make powerup`` now follows the release into the bank search, with HOLD on and the pump off,
   and drives ``vvar_bypass`` through a kit buffer from the bias enable to the end of the release.
   It stops at the window's opening and at each eighth of the window to report, so a run cut short
   still gives its start. The bench runner reads ngspice's pause messages as a failed run, so the
   target runs ngspice on folders that ``benches/deck.py --prepare`` writes. At slow_cold (commit
   2f3c376, schematic) VVAR read, from the bias enable:

   ===== ================ ==========
   µs    state            VVAR (V)
   ===== ================ ==========
   2.0   bias             1.0625
   2.5   class-B start    1.0511
   3.0   class-B start    1.0623
   3.5   handover         1.0617
   4.0   handover         1.0624
   5.0   release          1.0624
   5.4   first window     1.06248
   ===== ================ ==========

   The held bypass keeps VVAR within 11 mV through the start and returns it within 0.5 µs, against
   0.17 V down and 0.934 V at the window before. At the window's opening VVAR lies 0.23 mV above
   the settled level of the bias block alone at slow_cold (1.06225 V), on the replica (1.0625 V).
   Over the first 4.0 µs of the 6.4 µs window the oscillator ran at 2.38366, 2.38365, 2.38365,
   2.38364 and 2.38364 GHz in successive 0.8 µs parts (code 16, schematic), and VVAR rose only from
   1.06248 to 1.06254 V while the bypass gate rose from 0.12 to 1.03 V. The run was stopped there,
   at 9.84 µs and 5,543 s of CPU, for want of time.
   The fast_hot_low run was stopped at 2.29 µs to free a core for the start runs and was not
   repeated.

   Both crossings were then run whole, from the bias enable to the end of the 6.4 µs first
   window, with the three drawn blocks' merged netlists (``benches/deck.py powerup.sp --corner C
   --cells F --prepare`` on the tree of commit cb12e3a, F the project's extractions of the core,
   varactor and bank, then ``ngspice -b run.sp``, about two hours of CPU each). VVAR, from the
   bias enable, in V, and the oscillator at code 16 over the window:

   ============================ ==================== ====================
   point                        slow_cold            fast_hot_low
   ============================ ==================== ====================
   0.5 µs, bias state           1.06645              0.93428
   2.0 µs, end of bias state    1.06252              0.93448
   2.5 µs, class-B start        1.04744              0.93389
   3.0 µs                       1.06225              0.93457
   4.0 µs, handover             1.06244              0.93465
   5.0 µs, release              1.06240              0.93473
   window opens (5.4 µs)        1.06245              0.93483
   bypass gate at the opening   0.118 V              0.304 V
   end of the window (11.8 µs)  1.06251              0.93458
   oscillator over the window   2.35296 GHz          2.49611 to 2.49613 GHz
   ============================ ==================== ====================

   The held bypass keeps VVAR within 16 mV of its level through the class-B start at slow_cold and
   within 0.6 mV at fast_hot_low, and VVAR has returned before the handover. Over the window, as
   the bypass gate rises through the switch's threshold and the filter takes over, VVAR moves by
   at most 0.12 mV at slow_cold and 0.28 mV at fast_hot_low, and the oscillator's frequency in each
   0.8 µs part of the window moves by at most 40 kHz, under a two-hundredth of a step. At
   fast_hot_low the bypass gate already stands at 0.30 V when the window opens, at the bound that
   the oscillator bench's shortened run checks, but VVAR had returned 2.4 µs earlier.

Start run outside CI
   The same deck, run by hand with ``ngspice -b`` at typ in a copy of the oscillator bench's run
   folder (the bias block of commit 2a2a807 in the netlist of commit e03592c, the 28.25 µm bank),
   read VVAR 186, 200, 165, 90, 39, 15, 5.6, 2.3 and 1.2 mV low at 0.02, 0.05, 0.1, 0.2, 0.3, 0.4,
   0.5, 0.6 and 0.7 µs, and ``vvar_search_mv`` of 0.81 mV with the port falling at 0.8 µs, in
   1,405 s of CPU. With the port falling at 0.4 µs it read 13.5 mV in 829 s. A run of 1,100 to
   1,800 s a corner cannot fit the CI budget, so the oscillator bench runs the start run only with
   ``KELSO_VVAR_START=1`` (``make vvar-start CORNER=C``), said so in its output, and
   ``vvar_search`` stayed in ``signoff/pending``.

Free-running phase noise with the held bypass
   In lock the port is low and both bypass devices are off, so VVAR's filter works as before: the
   noise bench at slow in the 2-core ``.ci/run`` of commit c23d3cc gives the varactor bias 0.39 dB
   of excess at 1 MHz (``osc_varactor_bias_excess_db``), against 0.40 dB on commit b47a5f2 (Jitter
   estimate, Free-running oscillator against its core and tank). The free-running phase noise at
   1 MHz is -115.85 dBc/Hz, 1.10 dB above the README's -116.95 dBc/Hz of that commit, which the
   design review asks to hold within 0.5 dB. The 1.1 dB come from the core and tank: without the
   VVAR path they read -116.24 dBc/Hz on the drawn core, varactor and bank against -117.35 dBc/Hz on
   the schematic ones, the same 1.1 dB, and the figure read -115.85 dBc/Hz on signoff's own
   extraction as well (8-core run of commit 6239820). So the 0.5 dB is missed
   by the drawn blocks, not by VVAR; the jitter estimate of 0.539 ps stays within its 1.5 ps.
   Regaining it would need more core current or less wiring capacitance on the core, and was not
   tried here.

Start run in every oscillator run
   With the fingers of the drawn blocks merged (Cost of the drawn core and varactor, Merged
   fingers of the drawn blocks), the same deck run by ``benches/deck.py vvar_start.sp --corner
   typ --cells F`` (F the three merged netlists of this tree, commit after 73b49b3) read
   ``vvar_search_mv`` of 0.79 mV (VVAR 0.79 mV low, the replica 0.03 mV low, the bypass gate at
   0.012 V) in 404 s of CPU, on a machine running two other simulations. That fits the CI
   budget, so the oscillator bench now runs the start run at every corner, and ``make
   vvar-start`` and its switch are gone. The faster replica was not built.

Start-from-rest deck missed the bypass port
   The 2-core ``.ci/run`` of commit 77e530e stopped in the oscillator bench at typ and slow with
   "incomplete or empty netlist" from ``benches/vco_start.sp``, the one deck whose ``bias``
   instance still had the eight ports of the block before ``vvar_bypass``. No unit test runs a
   deck, and the branch that added the port had run the oscillator bench only through its VVAR
   start run. The deck now ties the port open, as ``benches/vco.sp`` does, and a run of it by hand
   at typ, code 31 and VCTRL 0.3 V read 2.25879 GHz and 0.573 V. The unit test
   ``tests/test_deck_ports.py`` now checks every instance of a block in ``benches/`` against the
   block's count of ports.

Earlier 2-core runs
   The README's Time section kept these runs of ``.ci/run`` pinned to two cores until the drawn
   core and varactor went into every run. Commit ff56a14 ran on the former pump, commit 45cbbf0
   on the redrawn pump with the memory bench and the pump gain deck, and commit aae3479 with the
   crossings bench, the VVAR filter and the slow corner's ten pump samples.

   ==================== ==================== ==================== ====================
   bench                ff56a14              45cbbf0              aae3479
   ==================== ==================== ==================== ====================
   loop                 1,477, 1,396, 1,583  1,596, 1,444, 1,647  1,305, 1,158, 1,633
   oscillator           295, 294, 327        379, 364, 361        312, 306, 342
   model                138, 135, 142        175, 165, 182        167, 166, 172
   spur                 206, 208, 225        263, 282, 310        262, 257, 260
   memory               not built            53, 52, 58           51, 44, 50
   pump, typ samples    44 to 54             55 to 76             46 to 57
   noise, slow          343                  387                  378
   crossings            not built            not built            270
   flow                 256                  269                  320
   logic                42                   39                   58
   ==================== ==================== ==================== ====================

   The run of commit aae3479 took 80 minutes and printed 141.2 CPU-minutes, against 144 for
   commit 45cbbf0 and 127 for commit ff56a14.

The detector's own flip-flops
-----------------------------

The kit's ``dfrbp_1`` flip-flops and inverters carried most of the static phase spread at slow
(Headroom of the pump at slow), and four of them in parallel a side met the sweep but cost too
much CPU. ``circuits/pfd_flop.sp`` is the project's own flip-flop for both halves: a true
single-phase flip-flop with its data input tied high and an active-high reset, ten transistors
against the kit cell's 34.

Circuit
   ``x`` is the master node, precharged through two narrow PMOS while the clock and the reset are
   low, and cleared by one NMOS on the reset. ``y`` (``qn``) is the slave node: the clock pulls it
   low through a series NMOS pair when ``x`` is high, and a PMOS on ``x`` pulls it high again once
   the reset has cleared ``x``. An inverter gives ``q``, and a weak inverter from ``q`` back to
   ``y`` (0.3/0.5 µm) holds ``y`` through a long low clock or a long wait for the reset. The set
   path is the NMOS pair and the output PMOS, the reset path the reset NMOS, the slave PMOS and the
   output NMOS. Each of these devices is 2 to 4 µm wide at 0.13 µm, about four times the area of
   the kit cell's 0.42 to 1.12 µm devices, because a delay's spread follows the threshold spread,
   which falls with the square root of the area; a longer channel would slow the stage as much as
   it narrowed the spread. The two driver inverters of each pump switch are the project's own as
   well, at twice the area of the kit inverters they replace (4.48/2.96 µm and 8.96/5.92 µm), and
   the ``upb`` and ``dnb`` chains start narrower (2.24/1.48 µm), since ``qn`` leads ``q`` by one
   stage. The AND that makes the reset stays the kit's ``and2_1``, because it is common to both
   halves and its spread moves both pulses alike. The detector holds 20 transistors of its own in
   each flip-flop pair and 16 in its drivers, with the kit's AND, four delay gates, two sampling
   flip-flops and a NOR, against 2 kit flip-flops, 9 kit gates and 6 delay gates before.

Operating point
   Each flip-flop's keeper has two states at rest, and a detector whose flip-flops start in
   neither state left the operating point to stall: ``benches/pfd.sp`` failed at typ, slow and
   slow_cold with "Transient op failed", and the balance deck under mismatch at slow failed at
   seed 1 with KLU. Every deck that holds the detector now starts both flip-flops clear with
   ``.ic`` on ``q`` (low) and ``qn`` (high), as the pump decks already did on ``q``; with ``q`` alone
   the balance deck still failed at seed 1 and 0.75 V. A ``.nodeset`` inside the flip-flop's
   subcircuit mended typ and slow but not slow_cold, and was not kept.

Overlap, dead zone and the reset's delay
   The first cut cleared the flip-flops straight from the kit's ``and2_1``: both pump halves were
   on together for 0.215, 0.299 and 0.156 ns at typ, slow and fast (``benches/pfd.sp``, FB 0.2 ns
   late), against 0.403, 0.558 and 0.296 ns with the kit's flip-flops. To keep the reset delay as
   it was, a ``dlygate4sd2_1`` after the AND gave 0.375, 0.524 and 0.273 ns (a ``dlygate4sd1_1``
   gave 0.324, 0.451 and 0.235 ns). ``benches/pump_split.py --corner slow --seeds 10`` then read:

   ==================================== ============================ ============================
   detector (slow, seeds 1 to 10)       0.45 V: mean, σ, bound (ps)  0.75 V: mean, σ, bound (ps)
   ==================================== ============================ ============================
   kit flip-flops, nothing held         -11.88, 15.45, 58.22         +3.55, 22.72, 71.72
   kit flip-flops, detector held        -8.47, 9.44, 36.80           +7.22, 11.63, 42.12
   own, delay gate, nothing held        -12.78, 12.69, 50.85         -8.35, 15.69, 55.41
   own, delay gate, detector held       -13.15, 10.20, 43.76         -7.38, 12.27, 44.20
   own, no delay gate, nothing held     -6.24, 4.74, 20.47           -2.37, 5.00, 17.37
   ==================================== ============================ ============================

   The kit rows were run on the tree of commit cb12e3a, the others on the detector branch with its
   first PHASE_OK clocks (three ``dlygate4sd3_1``), which do not touch the set and reset paths.
   "Detector held" holds every transistor of the detector at nominal, its kit cells and its own
   devices alike. With the delay gate, the detector's share of the variance fell from 63% and 74%
   to 35% and 39%, and its own spread (the square root of the difference) from 12.2 and 19.5 ps to
   7.5 and 9.7 ps, but what is left, mostly the mismatch of the pump's two currents acting over the
   overlap, kept the bound above 50 ps. Without the gate the overlap is about half as long and the
   bound fell to 20.5 and 17.4 ps. Ten seeds give each σ to about a quarter, and the draws of the
   pump's devices differ between rows, so the table ranks the choices rather than splitting them
   exactly.

   The shorter reset was kept because it leaves no dead zone. The dead zone was measured as the
   net charge of the balance deck's first run (``benches/deck.py pump_balance.sp --param
   first_ps=E --param vlock=0.6 --param tolerance=1e-4``) at FB offsets E of -20, -2, -1, 0, +1,
   +2 and +20 ps from the source edges, without the delay gate:

   ====== ============================================== ==========================
   corner net charge at -2, -1, 0, +1, +2 ps (fC)        slope at ±20 ps (fC/ps)
   ====== ============================================== ==========================
   typ    2.093, 3.093, 4.088, 5.092, 6.096              0.993
   slow   2.633, 3.439, 4.256, 5.061, 5.868              0.798
   fast   1.078, 2.285, 3.499, 4.718, 5.932              1.198
   ====== ============================================== ==========================

   Every 1 ps step moves the net charge by the same amount as the slope far from zero, within 3%,
   so the least phase error that moves net charge through the pump is below the 1 ps step at typ,
   slow and fast: no dead zone shows. The same sweep with the delay gate gave slopes of 0.79 fC/ps
   near zero and far from it at typ, and 0.64 at slow.

PHASE_OK window
   The window is as wide as the sampling clocks' delay leaves beyond the flip-flops' set and reset,
   and the project's flip-flops set and clear sooner than the kit's. With three ``dlygate4sd3_1`` a
   clock the typ sweep read ok out to ±0.66 ns (about 1.3 ns wide against 0.74 ns before), too
   wide for the lock count, so the third gate went. ``.venv/bin/python benches/pfd_window.py typ
   slow fast slow_cold fast_hot_low slow_bcs fast_wcs`` with the two gates and no delay gate on the
   reset (ends in ns, width in ns):

   ============ =============== ======= ====================
   corner       ends            width   kit flip-flops
   ============ =============== ======= ====================
   typ          -0.34 / +0.34   0.68    0.74
   slow         -0.46 / +0.46   0.92    1.04
   fast         -0.24 / +0.24   0.48    0.54
   slow_cold    -0.26 / +0.26   0.52    0.46
   fast_hot_low -0.42 / +0.42   0.84    1.02
   slow_bcs     -0.46 / +0.46   0.92    1.04
   fast_wcs     -0.24 / +0.24   0.48    0.54
   ============ =============== ======= ====================

   The widest window, 0.92 ns at slow, is crossed in 1,024 cycles at 72 ppm, against 81 ppm
   before, and the narrowest, ±0.24 ns, is still nearly five times the 50 ps of static phase that
   the specification allows.

Window sweep read the end twice
   With the first sampling clocks, the model's window sweep at typ failed: the coarse sweep read
   ok at -0.66 ns, and the fine sweep that started there read not ok at once. A reading within a
   time step (30 ps) of the end can differ between two sweeps. The fine sweep now starts half a
   coarse step inside the last ok coarse reading (``benches/kelso/fit.py``), and a unit test
   gives it a detector whose fine sweep reads the end 70 ps nearer zero than the coarse one.

Input loads
   ``benches/pfd_load.sp`` drives REF and FB from ideal sources with 80 ps edges and integrates
   each source's charge over its rising edge. REF and FB draw 11.9 and 12.0 fF at typ, 11.3 and
   11.5 fF at slow and 12.7 and 12.7 fF at fast, against 5.5, 5.2 and 5.8 fF with the kit
   flip-flops: the wide clocked NMOS of the slave stack doubles the load, and both inputs keep
   equal loads, which the settled phase needs (Detector inputs and the settled phase at slow).

Sweeps and rows that the detector moved
   ``benches/pump_seeds.py --corners typ,slow --samples 50 --cores 4`` (KELSO_WORKERS=1, on the
   detector branch with the circuits of commit 5825ad8, recorded by ``benches/sweeps.py pump-seeds
   --existing .``) balanced all 200 runs: |mean| + 3σ of 24.6 and 24.3 ps at typ and 32.0 and
   30.4 ps at slow at VCTRL 0.45 and 0.75 V (σ 6.8, 7.0, 8.7 and 9.4 ps), against 31.4, 45.1 and
   59.0 ps with the kit's flip-flops (tree of commit 1238c60). Samples 1 to 10, those of the rows,
   read 1.2 to 15.8 ps at typ and 4.9 to 20.6 ps at slow, so ``static_phase_slow`` is met and
   ``pump-seeds-slow`` is off the pending list. ``benches/pump_split.py --corner slow --seeds 10``
   on the final detector (tree of commit 91a718f, four cores beside a 2-core CI run) read σ of
   5.68 and 5.69 ps (bounds 22.6 and 19.3 ps) with nothing held and 6.63 and 7.66 ps (27.8 and
   27.2 ps) with the detector held at nominal. Holding the detector no longer narrows the spread:
   its share lies below what ten seeds resolve, since holding its devices changes the draws of the
   pump's, and what is left is the pump's own mismatch over the shorter overlap.

   The clean-clone ``.ci/run`` of commit 5825ad8 pinned to two cores (``taskset -c 4,5``, beside
   the run of commit c23d3cc on cores 0 and 1) ended in ``SIGNOFF OPEN`` for
   ``signoff/kelso.toml``, with only the fractional rows open. Against the run of commit c23d3cc
   with the kit's flip-flops (typ, slow, fast):

   ===================== ============================ ============================
   figure                kit flip-flops, c23d3cc      own flip-flops, 5825ad8
   ===================== ============================ ============================
   overlap (model fit)   0.403, 0.558, 0.296 ns       0.215, 0.295, 0.157 ns
   bandwidth, 2.40 GHz   3.09, 3.21, 3.10 MHz         3.51, 3.62, 3.51 MHz
   phase margin, worst   57.5°                        56.9°
   spur, worst           -67.4 dBc                    -71.5 dBc
   pump_memory           0.41, 0.18, 0.53 fC          0.58, 0.72, 0.98 fC
   lock                  1.52, 4.63, 0.20 ppm         0.94, 1.63, 0.11 ppm
   agree_overshoot       0.8, 9.1, 5.6%               3.7, 1.7, 6.0%
   agree_settling        4.3, 6.4, 2.5%               2.3, 16.1, 5.4%
   jitter (estimate)     0.539 ps                     0.490 ps
   pump sample CPU       50 to 78 s                   37 to 50 s
   ===================== ============================ ============================

   The pump's gain per picosecond rose (1.0 fC/ps at typ in the dead-zone sweep against 0.79 with
   the longer overlap), so the fitted bandwidth rose by about 13% and stays inside 2.5 to 5.5 MHz.
   Two margins narrowed and are recorded here as the detector's cost: ``pump_memory`` at fast is
   0.98 fC against 1 fC, and ``agree_settling`` at slow is 16.1% against 20%, with the settling
   run's 2% settling at 700 ns (the run leaves 800 ns before its 40 measured cycles). Neither was
   worked on in this change.
