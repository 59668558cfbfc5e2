# KELSO datasheet

Written by `doc/datasheet.py` (`make datasheet`) from the run folders `build/signoff/kelso` (in another checkout) and `build/signoff/bank` (in another checkout) of the sign-off run of commit 34448f6.

## The design

KELSO is an integer-N charge-pump PLL on IHP SG13G2. It multiplies an 80 MHz reference by N = 30 or 31 to give the 2.40 or 2.48 GHz sampling clock of a 2.4 GS/s time-interleaved ADC, from 1.2 V ±5% over -40 to 105 °C. The oscillator is a complementary class-C LC core with capacitive source degeneration, split PMOS tail sources in subthreshold with RC tail feedback, and an auxiliary NMOS class-B pair that starts it. A 5-bit switched capacitor bank sets the band and a MOS varactor tunes within it. A tri-state detector with a reset delay drives a current-steering charge pump into a passive second-order filter, and four TSPC divide-by-2/3 cells divide the oscillator by 16 to 31. The control logic `kelso_ctrl`, clocked by the reference, starts the oscillator, searches the bank code of each channel and detects lock. Every analog block is a SPICE subcircuit on the kit's devices.

### Pins of `pll`

| Pin | Direction | Function |
|---|---|---|
| `ref` | in | reference clock, 80 MHz, CMOS levels |
| `clkout` | out | output clock, 2.40 or 2.48 GHz, CMOS levels, to the ADC |
| `fb` | out | divided clock, 80 MHz in lock, to `kelso_ctrl` |
| `phase_ok` | out | the detector's phase flag, to `kelso_ctrl` |
| `vctrl` | analog | the filter node that tunes the varactor, brought out for observation |
| `bank4`, `bank3`, `bank2`, `bank1`, `bank0` | in | bank code, `bank4` the MSB; a higher code runs slower |
| `ratio3`, `ratio2`, `ratio1`, `ratio0` | in | divide ratio N - 16, `ratio3` the MSB |
| `bias_enable` | in | bias block on |
| `classb_enable` | in | class-B start-up pair on |
| `classc_enable` | in | class-C core on |
| `pump_enable` | in | charge pump on |
| `hold` | in | ties VCTRL and the filter's C1 to VHOLD (vdd/2) during the bank search |
| `vdd` | supply | 1.2 V ±5% |
| `vss` | supply | ground |

The benches drive `ref` through a kit buffer (`sg13g2_buf_2`) and load `clkout` with 300 fF of wire and a `sg13g2_buf_8`, which is the load that the figures below hold for.

### Pins of `kelso_ctrl`

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_clock` | in | 1 | REF, 80 MHz |
| `reset` | in | 1 | asynchronous reset, active high, released on REF |
| `fb` | in | 1 | divided clock from the `pll`, up to 190 MHz at N = 16 |
| `phase_ok` | in | 1 | the detector's phase flag, asynchronous to REF |
| `psel` | in | 1 | APB select |
| `penable` | in | 1 | APB enable |
| `pwrite` | in | 1 | APB write |
| `paddr` | in | 3 | APB address |
| `pwdata` | in | 8 | APB write data |
| `prdata` | out | 8 | APB read data |
| `pready` | out | 1 | APB ready, always high (no wait states) |
| `pslverr` | out | 1 | APB error, for refused accesses |
| `bias_enable` | out | 1 | to the `pll` |
| `classb_enable` | out | 1 | to the `pll` |
| `classc_enable` | out | 1 | to the `pll` |
| `pump_enable` | out | 1 | to the `pll` |
| `hold` | out | 1 | to the `pll` |
| `bank` | out | 5 | bank code, to `bank4` to `bank0` |
| `ratio` | out | 4 | N - 16, to `ratio3` to `ratio0` |
| `lock` | out | 1 | lock flag |

Every output comes from a flip-flop, and `bank` and `ratio` change on the same REF edge. The reset is asynchronous, and its release is synchronised to REF.

## Registers

The registers sit on an APB port with no wait states. A refused access (N outside 16 to 31, a write to CODE0, CODE1 or address 7, a read of address 7) is answered with PSLVERR and changes nothing.

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 channel, 2 recalibrate, 3 override, 4 auto_recalibrate | 0x11 | read and write; recalibrate clears itself |
| 1 | N0 | 4:0 divide ratio of channel 0 | 30 | read and write, 16 to 31 |
| 2 | N1 | 4:0 divide ratio of channel 1 | 31 | read and write, 16 to 31 |
| 3 | BANK | 4:0 override code | 16 | read and write |
| 4 | CODE0 | 4:0 stored code of channel 0 | 16 | read only |
| 5 | CODE1 | 4:0 stored code of channel 1 | 16 | read only |
| 6 | STATUS | 0 lock, 1 loss_of_lock, 2 cal_done, 3 cal_fail, 7:4 state | 0x10 | read; write 1 to bit 1 to clear it |

A new N takes effect at the next search or hop. With CTRL.override set, the BANK code drives the bank outside the search, and the search is skipped.

## Start-up and calibration

CTRL.enable and CTRL.auto_recalibrate reset to 1, so the loop starts after reset with no register write. The sequence, in REF cycles, is:

1. Bias on for 160 cycles.
2. Class-B start for 80 cycles, then class-B and class-C together for 80 cycles.
3. Class-C alone for 80 cycles while FB is counted. With no FB edge the class-B start runs once more.
4. With HOLD on and the pump off, the bank code of channel 0 and then channel 1 is searched bit by bit from the MSB. Each trial code settles for 19 cycles and FB is counted over a window of 512 cycles. The bit is kept while the count exceeds 512, because a higher code runs slower. The visited code whose count lies nearest 512 is stored in CODE0 or CODE1. Both searches take 5,310 cycles.
5. HOLD is released and the pump turned on at the selected channel's code. Lock is set once PHASE_OK has held for 1,024 cycles in a row.

A channel whose nearest count misses 512 by more than 3 sets `cal_fail`, as does a second search window with no FB edge. Once locked, loss of lock is raised when the FB count since lock differs from the REF count by two, when PHASE_OK fails for four cycles in a row, or when PHASE_OK does not hold within 2,048 cycles of the start of locking. With CTRL.auto_recalibrate set, loss of lock starts a new search of both channels. A write of CTRL.channel is a hop: the other stored code and N are loaded on one edge and the loop locks again without a search. A hop out of the locked state sets lock once PHASE_OK has held for 64 cycles, and any other hop waits the full 1,024. The PHASE_OK window is 0.46 to 1.04 ns wide over the corners and crossings, so the count of 1,024 rejects a free-running loop more than 81 ppm off, since its phase crosses the window in fewer cycles.

## Results

The sign-off run of commit 34448f6 ended in SIGNOFF OPEN for `signoff/kelso.toml` and in SIGNOFF PASS for `signoff/bank.toml`. The bank is drawn and extracted (capacitance only), and every oscillator, model, loop, spur and pump run simulates that extraction with every other block from its schematic. The loop rows come from the specification's two runs that stand in for the whole transistor loop: the settling run, with transistor bias, detector, pump and filter and an oscillator and divider fitted at that corner, and ten reference cycles of the whole transistor deck from the settled state.

Where a cell holds two figures, they are for 2.40 and 2.48 GHz, in that order (for `hop`, 2.40 to 2.48 GHz and back), and "both" marks a figure that both channels gave. The margin is the limit minus the worst figure, in the row's unit, and is positive where the limit is met. A stretch row gates nothing.

| Row | Limit | typ | slow | fast | Margin | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| `bank_bottom` | at most 2.4 GHz | 2.262 | 2.187 | 2.332 | +0.06796 GHz | met | schematic with the extracted bank (oscillator bench) | kelso, commit 34448f6 |
| `bank_top` | at least 2.48 GHz | 2.631 | 2.563 | 2.701 | +0.08308 GHz | met | schematic with the extracted bank (oscillator bench) | kelso, commit 34448f6 |
| `bank_overlap` | at least 30% | 260.8 | 208.4 | 319.5 | +178.4% | met | schematic with the extracted bank (oscillator bench) | kelso, commit 34448f6 |
| `bandwidth` | 2.5 to 5.5 MHz | 2.935, 2.937 | 3.08, 3.13 | 2.828, 2.973 | +0.3282 MHz | met | model | kelso, commit 34448f6 |
| `phase_margin` | at least 55° | 60.09, 60.09 | 61.17, 61.03 | 57.79, 57.76 | +2.764° | met | model | kelso, commit 34448f6 |
| `cold_lock` | at most 100 µs | 91.72 | 91.48 | 91.58 | +8.281 µs | met | model, with the RTL closed around it | kelso, commit 34448f6 |
| `hop` | at most 4 µs | 0.9625, 0.975 | 1.212, 1.188 | 0.6625, 0.7125 | +2.788 µs | met | model | kelso, commit 34448f6 |
| `jitter` | at most 1.5 ps, slow only |  | 0.5076 |  | +0.9924 ps | met | estimate | kelso, commit 34448f6 |
| `jitter_stretch` | at most 1.2 ps, slow only |  | 0.5076 |  | +0.6924 ps | met (stretch) | estimate | kelso, commit 34448f6 |
| `spur` | at most -42 dBc | -71.5, -71.12 | -78.01, -77.37 | -68.97, -68.37 | +26.37 dBc | met | schematic with the extracted bank (spur bench) | kelso, commit 34448f6 |
| `spur_stretch` | at most -45 dBc | -71.5, -71.12 | -78.01, -77.37 | -68.97, -68.37 | +23.37 dBc | met (stretch) | schematic with the extracted bank (spur bench) | kelso, commit 34448f6 |
| `static_phase` | at most 50 ps, typ only | 5.586 to 30.08 (10 samples) |  |  | +19.92 ps | met | schematic with the extracted bank (pump bench, mismatch samples) | kelso, commit 34448f6 |
| `static_phase_slow` | at most 50 ps, slow only |  | 8.897 to 51.45 (10 samples) |  | -1.455 ps | open, missed | schematic with the extracted bank (pump bench, mismatch samples) | kelso, commit 34448f6 |
| `pump_memory` | at most 1 fC | 0.4131 | 0.1812 | 0.5266 | +0.4734 fC | met | schematic (pump memory bench) | kelso, commit 34448f6 |
| `pump_start` | at most 2 µs | 0.1073, 0.09346, 0.1121, 0.1042 | 0.1386, 0.08503, 0.1203, 0.1193 | 0.0887, 0.08053, 0.09919, 0.09254 | +1.861 µs | met | schematic (start bench, bias block, pump and filter from off) | kelso, commit 34448f6 |
| `bank_dnl_schematic` | at most 0.5 LSB, typ only | 0.3561 |  |  | +0.1439 LSB | met | schematic (bank alone) | kelso, commit 34448f6 |
| `filter_bandwidth` | 2.5 to 5.5 MHz, typ only | 2.945, 2.946 |  |  | +0.4449 MHz | met | model with the schematic filter | kelso, commit 34448f6 |
| `filter_margin` | at least 55°, typ only | 60.07, 60.07 |  |  | +5.074° | met | model with the schematic filter | kelso, commit 34448f6 |
| `divider_ratio_errors` | at most 0 | not measured | not measured | not measured |  | open | schematic (divider on transistors) | kelso, commit 34448f6 |
| `power` | at most 35 mW, typ only | 11.14, 11.26 |  |  | +23.74 mW | met | schematic with the extracted bank (ten transistor cycles) | kelso, commit 34448f6 |
| `lock_typ` | at most 10 ppm, typ only | 1.066, 1.419 |  |  | +8.581 ppm | met | schematic with the extracted bank (settling run, fitted oscillator and divider) | kelso, commit 34448f6 |
| `lock` | at most 10 ppm | 1.066, 1.419 | 4.133, 3.197 | 0.006257, 0.247 | +5.867 ppm | met | schematic with the extracted bank (settling run, fitted oscillator and divider) | kelso, commit 34448f6 |
| `loop_count` | at most 0 | 0 (both) | 0 (both) | 0 (both) | +0 | met | schematic with the extracted bank (ten transistor cycles) | kelso, commit 34448f6 |
| `loop_correction` | at least 1 | 1 (both) | 1 (both) | 1 (both) | +0 | met | schematic with the extracted bank (ten transistor cycles) | kelso, commit 34448f6 |
| `agree_overshoot` | at most 20% | 1.073, 2.82 | 9.667, 0.7377 | 8.25, 4.941 | +10.33% | met | model against the settling run | kelso, commit 34448f6 |
| `agree_settling` | at most 20% | 0, 2.041 | 10.64, 7.273 | 2.439, 5 | +9.362% | met | model against the settling run | kelso, commit 34448f6 |
| `logic_bench` | at most 0, judged once | 0 |  |  | +0 | met | RTL (cocotb and Icarus) | kelso, commit 34448f6 |
| `logic_reset` | at most 0, judged once | 0 |  |  | +0 | met | RTL (cocotb and Icarus) | kelso, commit 34448f6 |
| `flow_routing` | at most 0, judged once | 0 |  |  | +0 | met | OpenROAD flow | kelso, commit 34448f6 |
| `flow_setup` | at least 0 ns, judged once | 2.174 |  |  | +2.174 ns | met | OpenROAD flow | kelso, commit 34448f6 |
| `flow_hold` | at least 0 ns, judged once | 0.1041 |  |  | +0.1041 ns | met | OpenROAD flow | kelso, commit 34448f6 |
| `flow_derate` | at least 5%, judged once | 5 |  |  | +0% | met | OpenROAD flow | kelso, commit 34448f6 |
| `crossing_band` | at least 0.5 steps, judged once | 1.923 |  |  | +1.423 steps | met | schematic with the extracted bank (crossings bench, four crossings) | kelso, commit 34448f6 |
| `crossing_amplitude` | at least 0.25 V, judged once | 0.3878 |  |  | +0.1378 V | met | schematic with the extracted bank (crossings bench, four crossings) | kelso, commit 34448f6 |
| `crossing_duty` | 45 to 55%, judged once | 52.83 |  |  | +2.166% | met | schematic (crossings bench, output buffer at four crossings) | kelso, commit 34448f6 |
| `bank_dnl` | at most 0.5 LSB | 0.3492 | 0.3343 | 0.3698 | +0.1302 LSB | met | extracted layout (bank bench) | bank, commit 34448f6 |

| Row | What it measures |
|---|---|
| `bank_bottom` | lowest frequency of the bank, code 31 at a control voltage of 0.3 V (transistors) |
| `bank_top` | highest frequency of the bank, code 0 at a control voltage of vdd - 0.3 V (transistors) |
| `bank_overlap` | least overlap of two adjacent codes over the control window, as a share of their step (transistors) |
| `bandwidth` | open-loop unity-gain frequency at each channel's lock point (model) |
| `phase_margin` | phase margin at each channel's lock point, with the detector's sampling and the loop's delays (model) |
| `cold_lock` | reset to within 10 ppm with the lock flag set, both bank searches included, the logic closed around the model |
| `hop` | channel hop with the stored codes, to within 10 ppm, in each direction (model) |
| `jitter` | rms jitter integrated from 10 kHz to 40 MHz (estimate from the impulse sensitivity function and .noise) |
| `jitter_stretch` | rms jitter integrated from 10 kHz to 40 MHz (estimate) |
| `spur` | reference spur from the detector and pump bench with the oscillator's measured gain |
| `spur_stretch` | reference spur (stretch) |
| `static_phase` | magnitude of the static phase error at the detector inputs, under mismatch and with no trim (pump bench) |
| `static_phase_slow` | magnitude of the static phase error at the detector inputs, under mismatch and with no trim, at the slow corner (pump bench) |
| `pump_memory` | largest difference of the pump's net charge per reference cycle, over the five on-time cycles that follow ten cycles with FB 0.2 ns late, from a run of on-time cycles started with VCTRL and C1 at the values those ten cycles leave (detector, pump, filter and bias, starting at VHOLD, schematic) |
| `pump_start` | time from the bias enable's edge, with the supply up and the bias block off, until the pump's reference current is within 2% of its settled value (bias block, pump and filter, schematic); 2 us is the sequencer's bias state |
| `bank_dnl_schematic` | largest difference between one code step of the schematic bank's differential capacitance at 2.44 GHz and the mean step, over the 31 steps, as a share of the mean step (schematic bank alone) |
| `filter_bandwidth` | open-loop unity-gain frequency of each channel with the filter deck's R and C1 put into the typical fit recorded in the project (model with the schematic filter) |
| `filter_margin` | phase margin of each channel with the filter deck's R and C1 put into the typical fit recorded in the project (model with the schematic filter) |
| `divider_ratio_errors` | FB periods that differ from the ratio programmed for them, with the ratio bits from flip-flops clocked by FB, over 31/32 alternation and 300 periods of the fractional modulator's sequence at N = 31 and F = 1/2, with the clock at 2.6 GHz and at 3.0 GHz (divider on transistors, schematic) |
| `power` | supply power of the whole transistor loop in lock, output buffer and its load included (the ten cycles on transistors alone) |
| `lock_typ` | frequency error of the divided clock over the last 40 reference cycles of the settled loop (the settling run of the specification's two runs) |
| `lock` | frequency error of the divided clock over the last 40 reference cycles of the settled loop (the settling run of the specification's two runs) |
| `loop_count` | reference cycles, of the ten run on transistors alone from the settled state, in which the divided clock does not count N oscillator cycles |
| `loop_correction` | sign of the integrating capacitor's change over those ten cycles against the phase error applied at their start: 1 when it corrects the error, -1 when it adds to it |
| `agree_overshoot` | model against transistors on the phase step, overshoot |
| `agree_settling` | model against transistors on the phase step, settling time |
| `logic_bench` | failed cases of the self-checking bench closed around the model |
| `logic_reset` | output bits unknown after reset in Icarus |
| `flow_routing` | violations left after detailed routing |
| `flow_setup` | worst setup slack over the slow and fast corners |
| `flow_hold` | worst hold slack over the slow and fast corners |
| `flow_derate` | on-chip variation derate applied in the timing of both corners |
| `crossing_band` | least margin, in steps of the bank at that end, of code 0 above 2.48 GHz and of code 31 below 2.40 GHz at VHOLD, over slow and cold, fast and hot at low supply, slow with best-case passives and fast with worst-case passives (transistors with the extracted bank, on the bias block) |
| `crossing_amplitude` | least differential amplitude of the oscillator at code 31 and VHOLD over the same four crossings (transistors with the extracted bank, on the bias block) |
| `crossing_duty` | CLKOUT duty cycle over the same four crossings, the buffer driven at the least amplitude that the oscillator gives there (schematic) |
| `bank_dnl` | largest difference between one code step of the bank's differential capacitance at 2.44 GHz and the mean step, over the 31 steps, as a share of the mean step (extracted bank alone) |

### Open rows

These rows stood in the project's pending list at the run, so the run ends open rather than failed while they are missed or not measured.

| Row | Reason |
|---|---|
| `static_phase_slow` | the pump bench's ten mismatch samples at slow give 9.3 to 52.4 ps, with sample 2 at 52.4 ps against 50 ps, on commit fea895e as in the 2-core .ci/run of commit aae3479; the four-flip-flop detector of commit 7b5bace read 6.8 to 35.5 ps on these samples but costs too much CPU for CI; most of the spread comes from the detector's kit cells (pump-seeds-slow) |
| `divider_ratio_errors` | not built: the divider bench of the fractional mode, whose ratio comes from flip-flops clocked by FB, comes with the fractional mode's divider |

## Loop dynamics

These figures come from the loop model of the same run, fitted at each corner with each pump half's small-signal gain, as a fraction of its DC current at VHOLD. The crossover is the open-loop unity-gain frequency that the `bandwidth` row judges. The closed-loop bandwidth is the -3 dB frequency of the transfer from the reference phase to the output phase, and the peaking is that transfer's largest gain above its DC value. Each cell gives 2.40 and 2.48 GHz in that order.

| Corner | Pump gain, up and down | Crossover (MHz) | Closed-loop bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|
| typ | 0.734, 0.767 | 2.93, 2.94 | 4.84, 4.85 | 1.53, 1.53 |
| slow | 0.756, 0.799 | 3.08, 3.13 | 5.16, 5.27 | 1.24, 1.23 |
| fast | 0.698, 0.750 | 2.83, 2.97 | 4.65, 4.93 | 1.90, 1.84 |

## Power by block

The supply power splits by block as below, at typ (tt, 1.2 V, 27 °C) at the 2.40 GHz lock point (code 18, VCTRL 0.591 V). It comes from one ngspice run of `benches/power_split.sp` by `benches/power_split.py` on the tree of commit 34448f6, with the extracted bank of the sign-off run of commit 34448f6, and is a schematic figure with the extracted bank. Every block has its own supply source, and the power is the mean over two reference cycles (14 to 39 ns), which differ by 0.16%. The detector sees the reference on both inputs, as in lock, and the divider's output drives only its wire. The oscillator ran at 2.3995 GHz.

| Block | Power (mW) | Share |
|---|---|---|
| oscillator core | 2.868 | 25.8% |
| output buffer | 2.409 | 21.7% |
| ADC clock input (load) | 0.141 | 1.3% |
| divider buffer | 1.371 | 12.3% |
| divider | 0.233 | 2.1% |
| charge pump | 3.748 | 33.7% |
| phase detector | 0.060 | 0.5% |
| bias | 0.239 | 2.2% |
| bank drivers | 0.052 | 0.5% |
| total | 11.120 | 100% |

The loop bench's ten transistor cycles of the same sign-off run give 11.14, 11.26 mW for the whole loop at typ (2.40, 2.48 GHz). The filter, varactor and coil draw no supply.

## Temperature drift of a stored code

These figures come from the section "Temperature ramp after calibration" of [the sweep summary](sweeps.md), which `benches/sweeps.py` writes from its records in `doc/sweeps/`. The summary also lists the commands, the fits and the VCTRL that lock needs every 5 C.

This sweep runs the model's loop with the codes stored at -40 and 105 C, each held across -40 to 105 C. Its figures come from the loop model, fitted to the schematic blocks with the extracted bank at each temperature corner of benches/temperature.toml. Result: passed, every held code stays within the control window and in lock from -40 to 105 C.

| Process | Stored at (C) | Channel (GHz) | Code (model's choice) | Curve measured at (C) | VCTRL needed, stored to far end (V) | Control window | Ramp | Ramp at twice the rate | Worst FB - REF, ramp and check (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.14 V | -40 | 2.40 | 11 (11) | -40, 0, 32, 70, 105 | 0.562 to 0.547 | stays inside | stays in lock | stays in lock | 0.91, 0.98 |
| ss, 1.14 V | -40 | 2.48 | 4 (4) | -40, 105 | 0.530 to 0.527 | stays inside | stays in lock | stays in lock | 0.92, 0.98 |
| ss, 1.14 V | 105 | 2.40 | 11 (11) | -40, 0, 32, 70, 105 | 0.547 to 0.562 | stays inside | stays in lock | stays in lock | 0.81, 0.79 |
| ss, 1.14 V | 105 | 2.48 | 4 (4) | -40, 105 | 0.527 to 0.530 | stays inside | stays in lock | stays in lock | 0.85, 0.84 |
| ff, 1.26 V | -40 | 2.40 | 26 (26) | -40, 0, 32 | 0.667 to 0.699 | stays inside | stays in lock | stays in lock | 0.06, 0.04 |
| ff, 1.26 V | -40 | 2.48 | 17 (17) | -40, 0, 32, 70, 105 | 0.619 to 0.649 | stays inside | stays in lock | stays in lock | 0.07, 0.08 |
| ff, 1.26 V | 105 | 2.40 | 25 (25) | 70, 105 | 0.605 to 0.573 | stays inside | stays in lock | stays in lock | 0.24, 0.29 |
| ff, 1.26 V | 105 | 2.48 | 17 (17) | -40, 0, 32, 70, 105 | 0.649 to 0.619 | stays inside | stays in lock | stays in lock | 0.17, 0.22 |

Every code in the table, stored at either end of the range, stays inside the control window and in lock from -40 to 105 C, so a stored code tolerates the whole temperature range in these ramps of the loop model. Past the window, loss of lock starts a new search where CTRL.auto_recalibrate is set.

## Plots

The plots below are drawn by `doc/plots.py` from the bench folders of the sign-off run of commit 34448f6. Each one names its source and run in its own caption.

![Tuning curves at typ, slow and fast, schematic with the extracted bank](tuning_corners.png)

![Settling run at typ, schematic with the extracted bank and the fitted oscillator](lock_settle_typ.png)

![Ten transistor cycles at typ, schematic with the extracted bank](lock_cycles_typ.png)

![Phase noise by source at slow, estimate](phase_noise_slow.png)

![Bank layout](layout_bank.png)

The bank picture shows the drawn layout itself, not a simulation. `layout/plot.py` draws it from the GDS that `layout/bank.py` writes (`make layout`), the layout that the bank's sign-off run checks and extracts, and `make datasheet` does not redraw it.
