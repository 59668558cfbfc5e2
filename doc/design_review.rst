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
     - The logic testbench locks both channels from reset around the typ fit (73.3 µs at 2.40 GHz
       and 73.1 µs at 2.48 GHz), and the model mode runs that case at every corner for the
       ``cold_lock`` row.
   * - DR-6
     - A 64-cycle window resolved only 37.5 MHz, and 4 to 9% of searches ended more than one step off.
     - serious
     - A 512-cycle window for every bit, the visited code nearest W is kept.
     - The logic testbench runs twelve searches (six fixed seeds of start phase and bank spread on
       each channel) and prints those that end more than one code off. None did on the typ fit.
   * - DR-7
     - A frequency-count lock detector accepted a loop railed 6.5 MHz off, and the flag rose with the
       pump disabled.
     - serious
     - Lock from PHASE_OK for 64 cycles; loss of lock from the count or from PHASE_OK failing.
     - The detector bench checks PHASE_OK at both signs of phase error. The logic testbench never
       declares lock with the pump disabled, raises loss of lock on a drift to the rail and on a
       PHASE_OK stuck at ok, and then searches again. Open: 64 cycles of PHASE_OK accept a loop whose
       free-running error is below about 1,250 ppm (design notes, "Lock rule of 64 cycles").
   * - DR-8
     - A chord Kvco in the model gave 19.9% overshoot against 13.2%.
     - serious
     - Kvco is the local slope of a spline through seven to nine VCTRL points.
     - The model takes Kvco from a monotone spline through seven VCTRL points of each lock code,
       measured in the model mode at each corner, and scales that curve to another code's frequency
       at VHOLD. The loop bench compares the model with its settling run on the ``agree_overshoot``
       and ``agree_settling`` rows.
   * - DR-9
     - The fast corner at 2.48 GHz with 20% more Kvco gave 5.36 MHz and 54.1°.
     - serious
     - Crossover 3.7 MHz, gain allowed to move ±30%, Icp·R ratiometric to vdd, varactor centred at
       VHOLD.
     - The model mode prints ``bandwidth_mhz`` and ``phase_margin_deg`` for both channels at every
       corner. Its first runs gave 54.7° at fast, so the drawn C2 was halved (design notes, "Phase
       margin at the fast corner"). The sign-off run of commit e705dd3 gave 3.58 to 3.81 MHz and
       56.3 to 59.6° over both channels and the three corners.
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
     - The detector bench prints the overlap: 0.395, 0.555 and 0.287 ns at typ, slow and fast. The
       lock deck (``benches/pump_lock.sp``) gives a systematic static phase error of -3.1 to +1.4 ps
       at every corner. The ``static_phase`` row is judged on ten mismatch samples by the pump
       bench.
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
       The logic synchronises PHASE_OK, and its testbench never declares lock on an early FB that
       runs away (code 0 with VCTRL railed, 1.065 FB edges a reference cycle).
   * - R2-2
     - A normal channel hop leaves the loop about 20 MHz off, FB stays over 0.2 ns late for more than
       ten cycles, PHASE_OK fails four cycles running and, with auto-recalibrate on, a full search
       starts and the 4 µs hop is missed.
     - serious
     - On a hop, clear lock and suspend both loss detectors until PHASE_OK has held for 64 cycles,
       with a timeout. The PHASE_OK window is specified as the detector's delay past the overlap
       (about 1.4 ns of delayed clock, an ok window of 0.6 to 1.0 ns at typ).
     - The logic testbench hops both ways with auto-recalibrate on: within 10 ppm after 0.775 and
       0.737 µs on the typ fit, with no loss of lock and no search.
   * - R2-3
     - A pump built to σ(ΔI/Icp) of 3% with 0.75 ns of overlap gives σ = 22.5 ps of static phase
       error, so about one chip in 38 exceeds 50 ps, and a fixed-seed run of ten samples would still
       pass.
     - serious
     - Budget σ of the whole static error at 15 ps or less (about 2% of current mismatch), and require
       the mean plus 3σ below 50 ps in a longer recorded mismatch run. The pump now trims its
       down current to its up current with the replica amplifier, which leaves the amplifier offset
       and the switch pairs as the random part.
     - The pump bench (``pump`` mode) judges the ``static_phase`` row on ten mismatch samples at
       typ, each balanced at VCTRL 0.45 and 0.75 V, which bracket every lock point at the corners
       and crossings, and takes the worse end. ``make pump-seeds`` runs 50 fixed seeds at typ and
       slow and prints |mean| + 3σ of the signed error against 50 ps. With the detector's own
       flip-flops (``circuits/pfd_flop.sp``, sized for matching, with a shorter overlap) its run
       on the detector branch at commit 5825ad8 balanced all 200 runs and gave 24.6 and 24.3 ps at
       typ and 32.0 and 30.4 ps at slow at the two ends, where the kit's flip-flops had given 45.1
       and 59.0 ps at slow (design notes, The detector's own flip-flops).

Findings of the first loop's review
-----------------------------------

The first closed loop was reviewed as it landed. Its circuits, decks, configuration and pending
list were read, its sign-off run was repeated, and cases were worked through by calculation. Two
findings (RV-7 and RV-9) were confirmed by one run each before any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The whole transistor loop takes 61 to 77 minutes a corner, so CI ran past its time-out and the
       model, logic and other benches could not be added.
     - serious
     - CI runs the specification's two runs at every corner: a settling run on the fitted
       behavioural oscillator and divider, and ten reference cycles on transistors alone. The whole
       loop stays ``make loop`` and ``make corners``.
     - The loop bench prints its own CPU time (``loop_cpu_s``, 3,770 s at typ in the sign-off run of
       commit a9350b7), and CI's wall time is recorded in the README (60 minutes). Both are over
       their budgets after three recorded attempts (design notes, "Cost of the loop bench") and
       listed in ``signoff/pending``.
   * - RV-2
     - FB locked 38 ps early at typ and 46 ps early at slow before any mismatch.
     - serious
     - The pump's output switches are driven alike from the true pulses (design notes, "Static
       phase error from the pump's enable gates").
     - ``benches/pump_lock.sp`` gives -3.1 to +1.4 ps at typ, slow, fast and two crossings, and the
       ten transistor cycles print ``static_phase_ps`` for each channel at every corner.
   * - RV-3
     - VCTRL dipped by 80 to 90 mV at every reference edge in lock.
     - minor
     - The same fix.
     - ``benches/pump_lock.sp`` gives 7.0 to 12.7 mV of ripple against 86 to 90 mV before. The ten
       transistor cycles print ``vctrl_ripple_mv``. The spur bench (``spur`` mode) holds detector,
       pump, filter and bias in lock at each channel's lock point for 20 reference cycles and
       judges the ``spur`` row at every corner from VCTRL's tones at 80 to 400 MHz and the
       oscillator's measured gain.
   * - RV-4
     - Only the 2.40 GHz channel was closed in CI.
     - minor
     - The loop bench runs both channels at every corner.
     - Every figure of the loop bench is printed once for each channel and judged.
   * - RV-5
     - A phase figure in picoseconds from a run at reltol 2e-3 may move with the tolerance.
     - minor
     - Picosecond figures come from runs at reltol 1e-3 or tighter.
     - ``benches/pump_lock.sp`` runs at 1e-3, and halving it moves the typ figure by 0.56 ps. The
       pump and spur benches balance the pump with ``benches/pump_balance.sp`` at 1e-3. A sign-off
       run gives the pump bench only its mismatch samples, so the spur bench balances both channels
       again at half the tolerance at each corner's own point and fails on a shift of 2 ps or
       more (``reltol_shift_ps``). The mismatch samples themselves are not rerun at half the
       tolerance.
   * - RV-6
     - KLU breaks ``.noise``, and the configuration sets KLU for every run.
     - serious
     - The noise decks run with the sparse solver.
     - The configuration no longer sets KLU. Every transient deck sets it on its own option line,
       and the noise bench's decks select the sparse solver (``.option sparse``). The noise bench
       ran at slow with ``.noise`` at 12 points of the cycle (design notes, Jitter estimate at slow).
   * - RV-7
     - A bank bit switched with the core running took the amplitude from 0.65 V to 0.09 V at slow.
     - serious
     - Off nodes biased at vdd/2, with pull-downs gated by the bit and per-bit gate drivers.
     - ``benches/bank_switch.sp`` at slow and slow_cold: least amplitude 0.330 and 0.345 V, no FB
       edge missed. Typ and fast were not run in that deck.
   * - RV-8
     - The varactor's gate network lagged the tuning path, and VCTRL carried more capacitance at loop
       frequencies than the 200 MHz probe saw.
     - serious
     - The gate network's corner was moved (design notes, "Varactor bias lag"), and the pole, zero
       and node capacitance at loop frequencies enter the model and the behavioural oscillator.
     - ``benches/tuning.sp`` at every corner in the model and loop benches, and the
       ``phase_margin`` row.
   * - RV-9
     - VVAR had no headroom, and the core reference fell to 34 µA at slow_cold.
     - serious
     - The replica sits in its own well, the boost is a one-shot kick, and the core reference is
       ratiometric.
     - ``benches/bias.sp`` at the three corners and four crossings (78 to 232 mV of headroom), and
       the oscillator deck biased from the bias block for the bank rows.
   * - RV-10
     - An off switch saw about 1.55 V from drain to gate at code 0.
     - serious
     - The off nodes sit at vdd/2.
     - ``benches/bank_switch.sp`` prints the largest drain-gate, drain-source and gate-source voltage
       of every switch: 0.83, 0.83 and 1.19 V at most, against 1.65 V in the kit's process
       specification (section 2.1). Steps from and to code 0 at fast and fast_hot_low read at most
       1.05, 0.98 and 1.40 V (design notes, Bank steps from and to code 0).
   * - RV-11
     - A loop whose static error lay outside the detector's window, or whose waveform stopped short,
       could still pass the lock row.
     - minor
     - The settling run prints the PHASE_OK misses over its last 40 cycles and its final phase, and
       the bench fails when a waveform stops short of its stop time.
     - The loop bench's ``phase_ok_misses`` and ``final_phase_ps`` for each channel.

Findings of the review of the model and logic
---------------------------------------------

The landed model, control logic, drawn bank, flow, jitter estimate and sweeps were reviewed
together. The sign-off run was repeated on a clean clone, the pump was run beside a copy with its
dummy node forced to VCTRL, and the logic was run against cases that its own testbench does not
hold. A finding marked pending is taken up by the part named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-12
     - The pump's floating dummy node and its trim amplifier form a lightly damped second loop after
       a phase step. Driven with the model's step response at slow, the pump delivered 17 fC less
       over the first three cycles and 50.5 fC more over the seven around zero error than a copy
       with its dummy forced to VCTRL, which takes the model's overshoot at slow from 11.0% to
       16.0%.
     - serious
     - Hold the dummy node at VCTRL with a fast unity-gain buffer, and match the halves on a replica
       branch with a slow loop of its own.
     - Covered: a two-stage follower holds the dummy node within 4 mV of VCTRL and takes either
       half's whole current, and a replica branch at VHOLD with a trim loop near 100 kHz matches
       the halves (design notes, Pump with a dummy follower and a replica at VHOLD). The memory
       bench (row ``pump_memory``) reads 0.31, 0.14 and 0.28 fC at typ, slow and fast against
       16.46, 17.06 and 14.33 fC before (design notes, Pump memory), and the loop bench at slow
       puts ``agree_overshoot`` at 12.3 and 14.4% and ``agree_settling`` at 1.9 and 18.2%
       (``signoff sim signoff/kelso.toml loop --corner slow`` on commit 977cb15).
   * - RV-13
     - With its dummy forced to VCTRL the pump still delivers only 0.77 to 0.83 of Icp times the
       pulse width in a step's first cycles, so the model's loop rows rest on a pump with more gain
       than the transistors have.
     - serious
     - Mend the switches' source nodes, or fit the pump's small-signal gain in the model mode.
     - Covered: the cascodes did not mend the loss, so the model mode fits each half's gain in a
       step's first cycle (``pump_gain_up`` and ``pump_gain_down``, 0.725 and 0.782 at typ, 0.749
       and 0.809 at slow, 0.697 and 0.753 at fast on the redrawn pump), and the edge-by-edge model,
       the loop gain and the noise bench's detector gain use it (design notes, Pump gain in the
       model, and Pump gain).
   * - RV-14
     - The ``bandwidth`` row judges the open-loop crossover, while the closed-loop -3 dB bandwidth
       (6.3 to 6.6 MHz, 1.35 dB of peaking) is stated nowhere.
     - minor
     - The model mode prints the closed-loop bandwidth and peaking, and the datasheet gives both.
     - Covered: the model mode prints ``closed_loop_bandwidth_mhz`` and ``peaking_db`` for each
       channel (4.87 MHz and 1.53 dB at typ on the redrawn pump), and the datasheet's loop
       dynamics section gives both at every corner.
   * - RV-15
     - The bank search never counts code 0, so a target just above code 0 ends in ``cal_fail``.
     - serious
     - Count code 0 when the search has cleared every bit.
     - Covered: the logic cases ``target_above_code_zero`` and ``target_below_code_zero`` shift the
       fit so that 2.48 GHz lies 0.3 of a step above or below code 0 at VHOLD, and both store code 0
       and lock, in 91.6 and 91.4 µs on the typ fit (``logic/bench.py all`` on the RTL of commit
       5a18f0b, model with the RTL; design notes, Code 0 never counted).
   * - RV-16
     - With automatic re-search off or the bank override on, a stopped oscillator is retried every
       1,024 cycles forever, with no failure flagged.
     - serious
     - A lock attempt that sees no FB edges goes to the class-B restart in every mode.
     - Covered: ``oscillator_stops_in_lock_auto_off`` stops FB in lock with CTRL.auto_recalibrate
       clear and reaches ``cal_fail`` with the pump off 28.9 µs after FB stopped, and
       ``oscillator_stops_in_lock_override`` revives the oscillator with the class-B start and locks
       again on the BANK code with no search (``logic/bench.py all`` on commit 5a18f0b, model with
       the RTL).
   * - RV-17
     - The register map disagrees with the logic in STATUS after reset, early transfers, BANK's
       upper bits and the APB clock.
     - minor
     - Document each, or change the logic to match the map.
     - Covered: the map gives STATUS 0x10 after reset, PREADY is held low while the reset
       synchroniser holds the registers, a BANK write with any of bits 7 to 5 set is refused with
       PSLVERR, and the logic README states that the APB port is synchronous to REF. The
       ``registers`` case checks the first three (``logic/bench.py all`` on commit 5a18f0b).
   * - RV-18
     - Sixty-four cycles of PHASE_OK accept a free-running loop within about 1,250 ppm.
     - serious
     - Declare lock after 512 cycles, with cold lock still under 100 µs.
     - Covered: lock is declared after 1,024 cycles of PHASE_OK, and a hop keeps 64. The
       ``pump_disabled`` case and ``pump_disabled_near_target`` (the override code 100 ppm above
       and below 2.40 GHz) pass and are off the list of misses. ``cold_lock`` is judged by the model
       bench at every corner (design notes, Lock rule of 64 cycles). The detector's measured
       PHASE_OK window is wider than the 1 ns that this count was sized for (RV-23).
   * - RV-19
     - The free-running oscillator reads -107.9 dBc/Hz at 1 MHz at slow against -117.6 dBc/Hz for
       the core and tank alone, because VVAR carries the bias block's noise into the varactor.
     - minor
     - Filter VVAR well below the loop bandwidth.
     - Covered: 330 kΩ between the replica and VVAR works into the 12.8 pF there, a corner near
       38 kHz, and a PMOS switch bypasses it for about 1 µs after the bias enable. The noise bench
       prints the free-running phase noise at 1 MHz and the core and tank alone, with each source's
       share: -116.95 against -117.35 dBc/Hz at slow, 0.40 dB apart, with the varactor's bias at
       8.7% (``signoff sim signoff/kelso.toml noise --corner slow`` on commit b47a5f2, schematic with
       the extracted bank). ``benches/bias.sp`` starts the bias block from off, and VVAR comes
       within 10 mV in 76 to 334 ns at every corner and crossing (design notes, VVAR filter).
   * - RV-20
     - The whole transistor loop settles to -12.6 ps of static phase at slow against about ±3 ps
       from the pump balance, a state of the trim loop rather than the pump's error.
     - minor
     - Find the cause once RV-12 is mended.
     - Covered by the loop bench's settling runs: the offset came from unequal loads on the
       detector's inputs, FB's 6 fF wire against none on REF. The balance deck at slow moved from
       -2.1 ps to -12.7 ps with the wire on FB alone and back to -2.2 ps with it on both. REF now
       carries the same wire, and the settling runs' final phase lies between -3.2 and 2.8 ps at
       typ, slow and fast (``signoff sim signoff/kelso.toml loop --corner C``, design notes,
       Detector inputs and the settled phase at slow). The whole transistor loop at slow and
       2.40 GHz now settles to -4.6 ps against -13.6 ps before (``make loop`` on commit ff4ac8c).
   * - RV-21
     - ``.ci/run`` took 72 minutes and 455 CPU-minutes on another 8-core machine and ended in
       SIGNOFF FAIL, with the oscillator bench at nice 5 past its time-out at fast. A 2-core
       machine could not finish within CI's 120 minutes.
     - serious
     - No bench repeats oscillator runs that do not move its figure, oscillator runs start near
       their steady state, and every bench runs at full priority with a time-out sized for a
       2-core machine.
     - The benches print their CPU time. In the ``.ci/run`` of commit ff56a14 on a clean clone
       pinned to two cores they printed 127 CPU-minutes and the run took 75 minutes, with
       every bench's wall time under two thirds of its time-out (design notes, Time in CI on two
       cores). The oscillator bench runs the start from rest once a corner at code 31 and VCTRL
       0.3 V and fails at a shift of 0.5 MHz or more (+0.13, -0.01 and -0.32 MHz). Near VHOLD the
       kicked runs read 0.8 to 1.4 MHz above the start from rest, which stays open in
       ``signoff/pending``, as do the loop and spur benches over their planned CPU. The final
       8-core run of commit 8bc4307 took 41 minutes but printed 156 CPU-minutes, over the 150.
       The 2-core ``.ci/run`` of commit aae3479 took 80 minutes and its benches printed 141.2
       CPU-minutes, every wall time under a third of its time-out, so that budget is closed.

Findings of the review of the redrawn pump
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-22
     - The pump's cascode bias has a stable state with no current, so after the bias enable the
       pump stays dead for microseconds at typ and fast and over 100 µs at slow and cold, while
       the uncascoded copies draw 28 to 45 mA.
     - serious
     - A start-up that cannot rest at zero current, with no copy running away while the reference
       is down.
     - Covered. A start-up pull on ``cascode_p`` lets go once ``bias_n`` rises, the follower's
       bias copy is cascoded, and the trim capacitor returns to ``bias_n``. The ``start`` bench
       enables the bias block from off at every corner and both ends of temperature and supply
       (row ``pump_start``), and the planted fault ``pump_no_start`` that removes the start-up is
       judged on that row. The whole power-up on transistors at slow_cold and fast_hot_low is
       recorded in the design notes (Pump start-up).
   * - RV-23
     - The lock count of 1,024 cycles was sized for a 1 ns PHASE_OK window, while the detector's
       window is 1.4 to 2.1 ns wide, so a loop with a dead pump can still be declared locked.
     - serious
     - The fit probes the window outward until PHASE_OK fails, and the window or the count is
       sized from the widest window measured.
     - Covered. The fit sweeps PHASE_OK outward with ``benches/pfd_window.sp`` and fails when
       its widest step still reads ok, and the model bench prints both ends at every corner. The
       detector's sampling clocks lost their fourth delay gate, so the window is at most 1.04 ns
       wide at every corner and crossing and 1,024 cycles reject a loop more than 81 ppm off
       (design notes, PHASE_OK window and lock count). The cases ``pump_disabled_near_target``
       and ``pump_disabled_beyond_count`` run on the typ and slow fits with their measured
       windows in the logic bench.
   * - RV-24
     - A write of CTRL.channel during the first lock attempt or after loss of lock also gets the
       64-cycle hop count.
     - minor
     - Use the short count only for a hop that leaves the locked state.
     - Covered. Only a hop out of the locked state gets the short count, and the case
       ``hop_in_first_attempt`` hops during the first attempt with the pump disabled. It fails on
       the logic of commit f64b773 and passes now (design notes, Short count after a hop out of
       any state).
   * - RV-25
     - The logic cases hold the cold-lock and hop limits, and the bank and loop-gain checks hold
       their limits and decide their faults themselves.
     - minor
     - The benches print figures and the sign-off command judges them.
     - Covered. The command benches ``bankcheck`` and ``loopgain`` print ``dnl_lsb`` and each
       channel's ``bandwidth_mhz`` and ``phase_margin_deg`` for the rows ``bank_dnl_schematic``,
       ``filter_bandwidth`` and ``filter_margin``, and the bank and filter faults are judged on
       the first two. The logic cases record cold-lock and hop times and fail only on behaviour.
   * - RV-26
     - The README gave cold lock from a run before the 1,024-cycle count and said lock follows 64
       cycles.
     - minor
     - Restate the figures from a run of the landed logic, with the code-0 path.
     - Covered. The case ``target_above_code_zero``, whose search counts code 0, is one of the
       cold-lock times that ``cold_lock_us`` takes the largest of. The 2-core ``.ci/run`` of
       commit c51f1b5 gives 91.7, 91.5 and 91.6 µs at typ, slow and fast (model with the RTL),
       and the README, datasheet and logic README give the lock counts of 1,024 cycles, and 64
       for a hop out of the locked state.

Findings of the review of the drawn core and varactor
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-27
     - The drawn core and varactor push the band's top below 2.48 GHz at fast_wcs. With all three
       blocks drawn, code 0 at VHOLD runs at 2.4562 GHz, 2.2 steps below 2.48 GHz, and the
       search's miss at code 0 is 4 to 5 counts against a limit of 3, so ``cal_fail`` is set.
     - serious
     - Take fixed capacitance out of the tank, so that both ends clear the fractional band's
       ends, 2.49 and 2.39 GHz, by half a step at every corner and crossing, and give the core and
       the varactor their layout keys in ``signoff/kelso.toml``.
     - Covered. The fixed capacitor is 27.25 µm square (1.12 pF at typ, 83 fF less), which raises
       code 0 at fast_wcs to 2.5089 GHz (design notes, Band centred on the drawn core and
       varactor). The crossings bench prints ``band_margin_steps`` and
       ``frac_band_margin_steps`` on all three drawn blocks, 2.50 and 1.63 steps at fast_wcs and
       code 0 (rows ``crossing_band`` and ``crossing_frac_band``), and the oscillator bench holds
       ``bank_top``, ``bank_bottom`` and ``bank_overlap`` on them. The logic case
       ``fast_wcs_band`` runs the search on the drawn fast_wcs band with 2.48 GHz half a step
       below code 0 and stores code 0 or 1 with no ``cal_fail``.
   * - RV-28
     - The class-B start pulls VVAR 0.17 to 0.18 V down through the varactor's coupling
       capacitors, and VVAR returns only through its 330 kΩ filter (about 4 µs), so the search's
       first window sees the oscillator up to 0.9 step fast and its first decision is biased
       toward the higher codes.
     - serious
     - The sequencer holds the bias block's bypass closed from the bias state to the end of the
       release, so that VVAR lies within 5 mV of its settled value when the first window opens.
     - Covered. ``kelso_ctrl`` drives ``vvar_bypass`` from the bias state through the release,
       and the bias block holds its bypass gate low while it is high. The oscillator bench's start
       run (``benches/vvar_start.sp``, row ``vvar_search``) now runs at every corner in CI on the
       drawn blocks' merged extractions, and read 0.79, 0.55 and 1.13 mV at typ, slow and fast in
       the 2-core ``.ci/run`` of commit cb12e3a, against 5 mV. The whole power-up through the
       first window on transistors at slow_cold and fast_hot_low (drawn blocks, outside CI) kept
       VVAR within 0.12 and 0.28 mV over the window and the oscillator within 40 kHz (design
       notes, VVAR before the search). The logic case ``vvar_recovery_at_search`` stores code 15
       settled and with the held design's recovery, and code 16 with the unheld one.

   * - RV-29
     - The logic README and the README's long sweeps gave cold-lock times from runs before the
       present lock count, and the datasheet gave ``pready`` as always high and no full count for
       a hop during a lock attempt.
     - minor
     - Restate each figure from a run of the landed logic, naming the run.
     - Covered by the README, the logic README and the datasheet, restated from the 2-core
       ``.ci/run`` of this change.

Findings on the fractional mode
-------------------------------

FR-1 to FR-7 (loop pole and margin, PHASE_OK under the modulator, the ratio boundary at 32, the
fractional band at the crossings, folding of the modulator's noise, ``lock_ppm`` on a fractional
loop, and the ratio range with F set) are all pending. They come with the fractional mode, of which
only the locked row ``divider_ratio_errors`` exists, listed in ``signoff/pending``.
