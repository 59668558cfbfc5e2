# KELSO control logic

`kelso_ctrl` starts the oscillator, searches the bank code for each channel, detects lock and loss
of lock, and holds the registers. It is one SystemVerilog module clocked by REF at 80 MHz. The
reset is asynchronous and active high, and its release is synchronised to REF. FB has a clock domain
of its own that holds only a 12-bit counter and its Gray register. REF reads the Gray count through
two flip-flops, and PHASE_OK through two more. The APB port is sampled on REF, so the bus must be
synchronous to REF (PCLK is REF).

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_clock` | in | 1 | REF, 80 MHz (`ref` is a SystemVerilog keyword) |
| `reset` | in | 1 | asynchronous reset, active high |
| `fb` | in | 1 | divided clock from the divider, up to 190 MHz at N = 16 |
| `phase_ok` | in | 1 | the detector's phase flag, asynchronous to REF |
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata` | in | 1, 1, 1, 3, 8 | APB |
| `prdata`, `pready`, `pslverr` | out | 8, 1, 1 | APB, wait states only while the reset is released |
| `bias_enable`, `classb_enable`, `classc_enable` | out | 1 each | oscillator and bias enables |
| `pump_enable`, `hold` | out | 1 each | pump on, and VCTRL and C1 tied to VHOLD |
| `vvar_bypass` | out | 1 | bypass of VVAR's filter closed, from the bias state to the search |
| `bank` | out | 5 | bank code |
| `ratio` | out | 4 | N - 16 |
| `lock` | out | 1 | lock flag |

Every output comes from a flip-flop, and `bank` and `ratio` always change on the same REF edge.

## Sequence

| State (STATUS[7:4]) | Outputs | Length in REF cycles | Next |
|---|---|---|---|
| 0 off | all off, HOLD on | while CTRL.enable is 0 | bias |
| 1 bias | bias, VVAR bypass | 160 | start |
| 2 start | bias, VVAR bypass, class-B | 80 | handover |
| 3 handover | bias, VVAR bypass, class-B, class-C | 80 | release |
| 4 release | bias, VVAR bypass, class-C | 80, FB counted | search (locking with CTRL.override), or the restart when no FB edge came |
| 5 settle, 6 count | HOLD on, pump off, trial code | 19 + 512 a window, five or six windows a channel | next bit, code 0, next channel, or locking |
| 7 locking | HOLD off, pump on, stored code | until PHASE_OK holds 1,024 cycles (64 after a hop out of lock), at most 2,048 | locked |
| 8 locked | as locking | until loss of lock or a hop | locking, search or the restart |
| 9 fail | pump off, HOLD on, nearest code found | until recalibrate or disable | start |

VVAR_BYPASS holds the bypass of VVAR's 330 kΩ filter closed from the bias state to the end of the
release, in every pass through the start, handover and release. The class-B start pulls VVAR about
0.2 V down through the varactor's coupling capacitors, and through the closed bypass the replica
returns it within about 0.5 µs, where the filter alone would take about 4 µs. The search's first
window then sees the oscillator within a few hundredths of a step of its settled frequency.

The search starts with channel 0 (N0) and then channel 1 (N1). For each bit from the MSB, the code
settles for 16 cycles and the FB edges are counted over a window of W = 512 REF cycles. The bit is
kept while the count exceeds W, because a higher code runs slower. Code 0 has no bit of its own, so
when the search has cleared every bit (code 1 counted W or less) it counts code 0 in a sixth window.
The visited code whose count lies nearest W is stored. A channel whose nearest count misses W by
more than 3 counts (half of a 20 MHz step plus one count) sets `cal_fail`. The search of both
channels takes 5,310 cycles, and 531 more for each channel that counts code 0.

Lock is declared when PHASE_OK has held for 1,024 cycles in a row. A free-running loop crosses the
PHASE_OK window in its width / (12.5 ns × error) cycles. The logic assumes a window no wider than
0.92 ns, the widest that the detector of its own flip-flops gives at any corner or crossing
(slow and slow_bcs; design notes, The detector's own flip-flops), so this count rejects a loop
more than 72 ppm off, wherever its phase enters the window. A hop out of the
locked state declares lock after 64 cycles, because the loop was locked a moment before on the
other channel. A hop during a lock attempt, after a search or after loss of lock, gets the full
count, since that loop was never shown to be locked. Once locked, loss of lock is raised when the FB count since
lock differs from the REF count by two, or when PHASE_OK fails for four cycles in a row. Loss of
lock is also raised when PHASE_OK does not hold within 2,048 cycles of the start of locking. With
CTRL.auto_recalibrate set and no override, loss of lock starts a new search of both channels.
Otherwise the logic goes back to locking on the same code.

In the 2-core `.ci/run` of commit 5825ad8, on fits of the drawn core, varactor and bank and the
detector's own flip-flops, the model bench closed this logic around each corner's fit (model with
the RTL) and gave cold lock in 91.53, 91.53 and 91.57 µs at typ, slow and fast, the worst case at
each corner being the search that counts code 0, and hops that settled in 0.23 to 0.68 µs. The
cold-lock sweep over 20 seeds at each corner (worst 91.58 µs) ran on fits with the kit's detector
flip-flops (8-core run of commit 6239820) and was not run again.

| Count | REF cycles | Applies to |
|---|---|---|
| lock | 1,024 | locking after a search, after the release with CTRL.override, and after loss of lock |
| hop lock | 64 | locking after a write of CTRL.channel in the locked state |
| lock timeout | 2,048 | every lock attempt |
| PHASE_OK failures | 4 | loss of lock while locked |
| FB slip | 2 | loss of lock while locked, counted from lock |

The PHASE_OK window below comes from the run that the design notes quote (The detector's own
flip-flops, PHASE_OK window): `.venv/bin/python benches/pfd_window.py typ slow fast slow_cold
fast_hot_low slow_bcs fast_wcs` on the schematic of the detector with its own flip-flops, two
`dlygate4sd3_1` a sampling clock and no delay gate on the reset, as commit 5825ad8 holds it, each
end within 10 ps. "Rejected beyond" is the width over 12.5 ns × 1,024, to the nearest ppm. The
lock count holds while no corner or crossing is wider than 1.28 ns (1,024 × 1.25 ps, the drift of
a loop 100 ppm off), and the narrowest window must still hold the locked loop's static phase
error.

| Corner or crossing | Early end (ns) | Late end (ns) | Width (ns) | Rejected beyond (ppm) |
|---|---|---|---|---|
| typ | -0.34 | +0.34 | 0.68 | 53 |
| slow, slow_bcs | -0.46 | +0.46 | 0.92 | 72 |
| fast, fast_wcs | -0.24 | +0.24 | 0.48 | 38 |
| slow_cold | -0.26 | +0.26 | 0.52 | 41 |
| fast_hot_low | -0.42 | +0.42 | 0.84 | 66 |

A write of CTRL.channel that changes the channel is a hop. It loads the other stored code and ratio
on one edge, clears the lock flag and goes to locking, so the loss detectors rest until PHASE_OK
has held for the hop count again (64 cycles from the locked state, 1,024 otherwise).

## Failures

A stopped oscillator is met in three places, and each leads to the same restart. When the release
check, a search window or a whole lock attempt counts no FB edge, the class-B start runs again and
the sequence continues from the release check. The restart is allowed once. A second stop before
the next search completes or the next lock is declared sets `cal_fail` and enters the fail state,
where the pump is off and HOLD is on. The lock attempt counts FB edges in every mode, so a stop in
lock is caught with CTRL.auto_recalibrate clear and with CTRL.override set alike.

| Failure | STATUS | Left by |
|---|---|---|
| nearest count misses W by more than 3 | `cal_fail`, state 9 | CTRL.recalibrate, or CTRL.enable cleared and set |
| no FB edge twice in a calibration or lock | `cal_fail`, state 9, and `loss_of_lock` when it stopped in a lock attempt | as above |
| PHASE_OK does not hold within 2,048 cycles | `loss_of_lock`, state 5 or 7 | the new search or attempt |
| FB slip of two or four PHASE_OK failures | `loss_of_lock`, state 5 or 7 | the new search or attempt |

`loss_of_lock` is sticky until a write of 1 to STATUS bit 1.

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 channel, 2 recalibrate, 3 override, 4 auto_recalibrate | 0x11 | read and write; recalibrate clears itself and reads 0 |
| 1 | N0 | 4:0 ratio of channel 0 | 30 | read and write, 16 to 31 |
| 2 | N1 | 4:0 ratio of channel 1 | 31 | read and write, 16 to 31 |
| 3 | BANK | 4:0 override code | 16 | read and write |
| 4 | CODE0 | 4:0 stored code of channel 0 | 16 | read only |
| 5 | CODE1 | 4:0 stored code of channel 1 | 16 | read only |
| 6 | STATUS | 0 lock, 1 loss_of_lock, 2 cal_done, 3 cal_fail, 7:4 state | 0x10 | read; write 1 to bit 1 to clear it |

The loop starts after reset with no register write, because CTRL.enable and CTRL.auto_recalibrate
reset to 1. The sequencer leaves the off state on the first REF edge after reset, so STATUS reads
0x10 (bias) at the first transfer and 0x00 only while CTRL.enable is clear. A transfer that starts
in the first two REF cycles after reset is held with PREADY low until the registers leave reset,
and it then completes as usual. Each write that the logic cannot serve is dropped and answered with
PSLVERR, as the table below lists. Reserved bits of CTRL and STATUS are ignored on a write and read
0. A new N takes effect at the next search or hop. With CTRL.override set, the BANK code drives the
bank outside the search, and the search is skipped at start-up, after loss of lock and after a
restart.

| Transfer | Answer |
|---|---|
| write of N0 or N1 outside 16 to 31 | PSLVERR, register unchanged |
| write of BANK above 31 (any of bits 7 to 5 set) | PSLVERR, register unchanged |
| write of CODE0, CODE1 or address 7 | PSLVERR |
| read of address 7 | 0 with PSLVERR |

## Bench

Run the testbench and the reset test from the repository root:

```
.venv/bin/python logic/bench.py all
.venv/bin/python logic/bench.py cold-lock --fit tests/cases/fit_typ.json
```

`all` closes the loop around the typ fit in `tests/cases/fit_typ.json`. It prints `failures`
(failed cocotb cases) and `reset_unknown` (output bits that are x or z with reset held before the
first REF edge and four cycles after its release). `cold-lock` runs the two
cold-lock cases and `target_above_code_zero` on the fit you name and prints the longest `cold_lock_us`. With `--seed N` it
spreads the bank and the start phase as the `search_spread` case does for that seed, which the
cold-lock sweep of `benches/sweeps.py` uses. Progress goes to stderr,
and the bench exits with an error, printing no figure, when Icarus is missing, a simulation crashes
or a case does not run. Everything is built in `build/logic/`.

The cocotb cases run on Icarus and close the logic around the loop model (`model.loop.Loop`), one
REF cycle at a time. The FB pin is driven at the edge times that the model returns, and PHASE_OK
changes 1.1 ns after each REF edge as the fit's PHASE_OK window gives it. The model bench closes
the cold-lock cases around each corner's own fit, whose window it has just measured.

| Case | Checks |
|---|---|
| `registers` | a transfer in the first REF cycle after reset waits and reads CTRL, reset values with STATUS 0x10, writes and reads, refused writes |
| `cold_lock_channel0`, `cold_lock_channel1` | reset to within 10 ppm with lock set, time printed; the stored code is the visited code nearest the target, to within two counts |
| `target_above_code_zero`, `target_below_code_zero` | the fit shifted so that 2.48 GHz lies 0.3 of a step above or below code 0 at VHOLD: code 0 stored for channel 1, lock; the first one's cold lock, whose search counts code 0, is one of the times that `cold-lock` prints |
| `fast_wcs_band` | the fit moved onto the drawn band of the fast_wcs crossing (code 0 and both end steps at VHOLD) and shifted so that 2.48 GHz lies half a step below code 0, midway to code 1: code 0 or 1 stored for channel 1 with no `cal_fail`, lock |
| `hops` | 2.40 to 2.48 GHz and back with auto-recalibrate on: no loss of lock, no search, lock declared again; the time to 10 ppm is printed |
| `recalibrate_when_locked` | recalibrate from lock: ten search windows, the same codes, lock again, no loss of lock |
| `target_outside_bank` | N0 = 27: `cal_fail`, the fail state held for 800 cycles, recalibrate leaves it |
| `no_oscillation` | no FB at all: the class-B start runs twice, then `cal_fail` |
| `early_feedback_runaway` | override code 0 at N = 30, FB early and running away: lock never declared, loss of lock raised |
| `oscillator_stops_in_search` | FB stops in the first window: one class-B restart, then lock |
| `oscillator_stops_in_lock_auto_off` | FB stops in lock with CTRL.auto_recalibrate clear and never restarts: one class-B start, `cal_fail`, the fail state held with the pump off |
| `oscillator_stops_in_lock_override` | FB stops in lock on the override code and restarts with the class-B start: lock again on that code, no search |
| `pump_disabled` | a pump that gives no current: lock never declared, loss of lock raised |
| `pump_disabled_near_target` | the pump disabled on the override code moved 100 ppm above and then below 2.40 GHz, its phase placed to cross the whole PHASE_OK window in the first attempt: lock never declared, loss of lock raised |
| `pump_disabled_beyond_count` | as above, 5% beyond the error that the lock count rejects for the fit's window (width / (12.5 ns × 1,024)), both ways |
| `hop_in_first_attempt` | a hop to 2.48 GHz 100 cycles into the first lock attempt with the pump disabled, the oscillator free-running so that PHASE_OK holds 1.5 times the hop count: lock never declared |
| `phase_ok_stuck` | PHASE_OK stuck ok and the pump disabled: lock declared, then loss of lock from the FB count after a slip of two |
| `drift_to_rail` | a locked loop drifting 2 MHz a microsecond: loss of lock at the rail, then a new search |
| `vvar_recovery_at_search` | 2.40 GHz half a step above code 16 (midway to code 15) on the typ fit, searched with VVAR settled and again with VVAR's measured departure at the first window returning through its filter (4.2 µs): the same code stored; VVAR_BYPASS asserted exactly from the bias state to the release, which `cold_lock` and the restart cases also check |
| `search_spread` | six fixed seeds of start phase and bank spread (15% a step): no code more than one off, each stored code within two counts of the visited one nearest the target |
