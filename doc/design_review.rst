Design review
=============

The plan was reviewed before any circuit existed, and each finding below was fixed in the plan. The
table keeps the failing case, its severity, the fix, and the test or run that covers it in the
project today. A finding marked pending names the part that will cover it once that part is built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The crossover was computed without 2π, which put it at 0.86 MHz with 44° of margin, and a 2 ns
       step stayed 260 ppm off after 2 µs.
     - serious
     - fc = Icp·R·Kvco/(2πN) with Icp 1.0 mA, R 7.2 kΩ, C1 33 pF and 1.1 pF on VCTRL.
     - The loop bench prints ``settling_ns`` for the transistor loop at each corner: 541, 675 and
       528 ns to 2% of a 0.15 ns step at typ, slow and fast (sign-off run on commit 23bc479). The
       bandwidth and phase margin rows are pending with the loop model.
   * - DR-2
     - The varactor channel and the pump and switch drains on VCTRL exceeded the planned 0.6 pF of C2,
       which took the margin to 46.6° at +20% gain.
     - serious
     - C2 is the whole VCTRL capacitance, measured at each corner, and the drawn C2 is the rest.
     - The oscillator bench prints ``vctrl_cap_pf`` at each corner: 1.24 pF at typ and 1.09 pF at
       fast in the sign-off run, 1.02 pF at slow from one run of the mended deck, against the planned
       1.1 pF. Its use in the phase margin row is pending with the loop model.
   * - DR-3
     - With the varactor gates on the tank, the varactor inverted only for VCTRL below about 0.3 V, so
       Kvco at VHOLD was almost zero for some codes.
     - serious
     - The varactor gates are AC-coupled and biased at VVAR = VHOLD + Vth from a replica.
     - The oscillator bench prints Kvco at VHOLD for every code at every corner
       (``kvco_codeNN_mhz_per_v``, with the least and largest: 98 to 112, 89 to 106 and 101 to
       119 MHz/V at typ, slow and fast), and the ``bank_overlap`` row.
   * - DR-4
     - The bank rows judge the window ends while the search judges VHOLD, so a part could pass
       ``bank_top`` and still fail calibration.
     - serious
     - At VHOLD, code 0 lies at least half a step above 2.48 GHz and code 31 half a step below
       2.40 GHz at every corner.
     - The oscillator bench prints ``code0_vhold_ghz``, ``code31_vhold_ghz`` and both margins in
       steps. The tightest are code 0 at slow, 4.1 steps above 2.48 GHz, and code 31 at fast, 5.3
       steps below 2.40 GHz. The cold lock of the logic bench is pending with the logic.
   * - DR-5
     - The search compared each count with N times the window, so every search failed.
     - serious
     - Each count is compared with the window W.
     - Pending: the logic bench's cold lock on both channels and the ``cold_lock`` row.
   * - DR-6
     - A 64-cycle window resolved only 37.5 MHz, and 4 to 9% of searches ended more than one step off.
     - serious
     - A 512-cycle window for every bit, the visited code nearest W is kept.
     - Pending: the logic bench's searches over fixed-seed start phases and bank spreads.
   * - DR-7
     - A frequency-count lock detector accepted a loop railed 6.5 MHz off, and the flag rose with the
       pump disabled.
     - serious
     - Lock from PHASE_OK for 64 cycles; loss of lock from the count or from PHASE_OK failing.
     - The detector's PHASE_OK is built and its bench checks both signs of phase error. The logic
       cases with the pump disabled and with a drift to the rail are pending with the logic.
   * - DR-8
     - A chord Kvco in the model gave 19.9% overshoot against 13.2%.
     - serious
     - Kvco is the local slope of a spline through seven to nine VCTRL points.
     - The loop bench already takes the preset Kvco as the slope of a monotone spline through seven
       points. The agreement rows are pending with the model.
   * - DR-9
     - The fast corner at 2.48 GHz with 20% more Kvco gave 5.36 MHz and 54.1°.
     - serious
     - Crossover 3.7 MHz, gain allowed to move ±30%, Icp·R ratiometric to vdd, varactor centred at
       VHOLD.
     - Pending: the bandwidth and phase margin rows for both channels at every corner.
   * - DR-10
     - A 64-point table per bench cost 13 minutes, and CI came to about 440 CPU-minutes.
     - serious
     - Only the oscillator bench measures every code; the loop bench measures what it needs.
     - Both benches print their run time (``oscillator_cpu_s``, ``loop_cpu_s``) and the loop bench
       prints its cost per time step (``loop_step_cost_ms``, 16 to 18 ms). The figures of the
       sign-off run are recorded in the design notes. The whole loop takes 61 to 77 minutes a corner,
       so the two-run split is pending with the model.
   * - DR-11
     - The kit's flip-flop clear path overlaps both pump halves by 0.47 to 0.72 ns, which leaves little
       room for pump mismatch.
     - minor
     - Overlap budgeted at 0.75 ns at slow, pump mirrors sized for σ(ΔI/Icp) of 3% or less.
     - The detector bench prints the overlap: 0.39, 0.55 and 0.29 ns at typ, slow and fast. The
       ``static_phase`` row is pending with the pump bench. The transistor loop already shows -38 ps
       at typ and -46 ps at slow in lock, before any mismatch.
   * - DR-12
     - At 1 mA into 1.1 pF, a 2 ns step rails VCTRL, so a comparison with the model would test
       clipping.
     - minor
     - Benches apply phase errors of 0.1 to 0.3 ns.
     - The loop bench prints ``applied_step_ns`` and ``vctrl_excursion_v`` and fails when the step
       lies outside 0.1 to 0.3 ns: 0.150 ns and 0.154 V at typ, 0.149 ns and 0.135 V at slow,
       0.150 ns and 0.176 V at fast.

Findings of the second review
-----------------------------

A second reading of the plan and the specification found the cases below. No simulation was run
for them in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - PHASE_OK sampled only UP and DN on delayed REF. With FB 3 ns early, REF clears DN before the
       sample, so an early feedback edge passes and lock can be declared on a loop railed 0.1% fast.
     - serious
     - The detector samples UP on delayed REF and DN on delayed FB, and PHASE_OK needs both samples
       low. The logic synchronises the result.
     - The detector bench reads PHASE_OK at ±0.05, ±0.2 and ±3 ns at each corner (ok, ok, not ok).
       The logic's synchroniser and its lock case with an early feedback edge are pending with the
       logic.
   * - R2-2
     - A normal channel hop leaves the loop about 20 MHz off, FB stays over 0.2 ns late for more than
       ten cycles, PHASE_OK fails four cycles running and, with auto-recalibrate on, a full search
       starts and the 4 µs hop is missed.
     - serious
     - On a hop, clear lock and suspend both loss detectors until PHASE_OK has held for 64 cycles,
       with a timeout. The PHASE_OK window is specified as the detector's delay past the overlap
       (about 1.4 ns of delayed clock, an ok window of 0.6 to 1.0 ns at typ).
     - Pending: the logic and its hop cases with auto-recalibrate on.
   * - R2-3
     - A pump built to σ(ΔI/Icp) of 3% with 0.75 ns of overlap gives σ = 22.5 ps of static phase
       error, so about one chip in 38 exceeds 50 ps, and a fixed-seed run of ten samples would still
       pass.
     - serious
     - Budget σ of the whole static error at 15 ps or less (about 2% of current mismatch), and require
       the mean plus 3σ below 50 ps in a longer recorded mismatch run. The pump now trims its
       down current to its up current with the replica amplifier, which leaves the amplifier offset
       and the switch pairs as the random part.
     - Pending: the pump bench with ten samples for the ``static_phase`` row, and a longer recorded
       mismatch run.
