# KELSO datasheet

Written by `doc/datasheet.py` (`make datasheet`) from the run folders `build/signoff/kelso` and `build/signoff/bank` of the sign-off run of commit 5825ad8.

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
| `vvar_bypass` | in | closes the bypass of VVAR's filter, from the bias enable to the bank search |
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
| `pready` | out | 1 | APB ready, low until the registers leave reset, then high (no wait states) |
| `pslverr` | out | 1 | APB error, for refused accesses |
| `bias_enable` | out | 1 | to the `pll` |
| `classb_enable` | out | 1 | to the `pll` |
| `classc_enable` | out | 1 | to the `pll` |
| `pump_enable` | out | 1 | to the `pll` |
| `hold` | out | 1 | to the `pll` |
| `vvar_bypass` | out | 1 | to the `pll` |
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

A channel whose nearest count misses 512 by more than 3 sets `cal_fail`, as does a second search window with no FB edge. Once locked, loss of lock is raised when the FB count since lock differs from the REF count by two, when PHASE_OK fails for four cycles in a row, or when PHASE_OK does not hold within 2,048 cycles of the start of locking. With CTRL.auto_recalibrate set, loss of lock starts a new search of both channels. A write of CTRL.channel is a hop: the other stored code and N are loaded on one edge and the loop locks again without a search. A hop out of the locked state sets lock once PHASE_OK has held for 64 cycles, and any other hop, such as one during a lock attempt, waits the full 1,024 (12.8 µs). The PHASE_OK window is 0.48 to 0.92 ns wide over the corners and crossings, so the count of 1,024 rejects a free-running loop more than 72 ppm off, since its phase crosses the window in fewer cycles.

## Results

The sign-off run of commit 5825ad8 ended in SIGNOFF OPEN for `signoff/kelso.toml` and in SIGNOFF PASS for `signoff/bank.toml`. The core, the varactor and the bank are drawn and extracted (capacitance only), and every oscillator, model, loop, spur, noise and crossings run simulates those extractions with every other block from its schematic. The loop rows come from the specification's two runs that stand in for the whole transistor loop, on the 2.48 GHz channel: the settling run, with transistor bias, detector, pump and filter and an oscillator and divider fitted at that corner, and ten reference cycles of the whole transistor deck from the settled state.

Where a cell holds two figures, they are for 2.40 and 2.48 GHz, in that order (for `hop`, 2.40 to 2.48 GHz and back), and "both" marks a figure that both channels gave, while a channel in parentheses marks a row run on that channel alone. The margin is the limit minus the worst figure, in the row's unit, and is positive where the limit is met. A stretch row gates nothing.

| Row | Limit | typ | slow | fast | Margin | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| `bank_bottom` | at most 2.4 GHz | 2.259 | 2.185 | 2.329 | +0.07107 GHz | met | schematic with the extracted core, varactor and bank (oscillator bench) | kelso, commit 5825ad8 |
| `bank_top` | at least 2.48 GHz | 2.632 | 2.565 | 2.701 | +0.08523 GHz | met | schematic with the extracted core, varactor and bank (oscillator bench) | kelso, commit 5825ad8 |
| `bank_overlap` | at least 30% | 291.1 | 236.4 | 352 | +206.4% | met | schematic with the extracted core, varactor and bank (oscillator bench) | kelso, commit 5825ad8 |
| `bandwidth` | 2.5 to 5.5 MHz | 3.51, 3.831 | 3.617, 3.806 | 3.51, 3.647 | +1.01 MHz | met | model | kelso, commit 5825ad8 |
| `phase_margin` | at least 55° | 58.91, 58.03 | 59.52, 58.86 | 57.11, 56.86 | +1.858° | met | model | kelso, commit 5825ad8 |
| `cold_lock` | at most 100 µs | 91.53 | 91.53 | 91.57 | +8.431 µs | met | model, with the RTL closed around it | kelso, commit 5825ad8 |
| `hop` | at most 4 µs | 0.225, 0.4625 | 0.675, 0.525 | 0.5375, 0.625 | +3.325 µs | met | model | kelso, commit 5825ad8 |
| `jitter` | at most 1.5 ps, slow only |  | 0.4896 |  | +1.01 ps | met | estimate | kelso, commit 5825ad8 |
| `jitter_stretch` | at most 1.2 ps, slow only |  | 0.4896 |  | +0.7104 ps | met (stretch) | estimate | kelso, commit 5825ad8 |
| `spur` | at most -42 dBc | -73.04, -72.9 | -75.85, -75.76 | -72.2, -71.51 | +29.51 dBc | met | schematic with the extracted core, varactor and bank (spur bench) | kelso, commit 5825ad8 |
| `spur_stretch` | at most -45 dBc | -73.04, -72.9 | -75.85, -75.76 | -72.2, -71.51 | +26.51 dBc | met (stretch) | schematic with the extracted core, varactor and bank (spur bench) | kelso, commit 5825ad8 |
| `static_phase` | at most 50 ps, typ only | 1.184 to 15.79 (10 samples) |  |  | +34.21 ps | met | schematic with the extracted core, varactor and bank (pump bench, mismatch samples) | kelso, commit 5825ad8 |
| `static_phase_slow` | at most 50 ps, slow only |  | 4.894 to 20.64 (10 samples) |  | +29.36 ps | met | schematic with the extracted core, varactor and bank (pump bench, mismatch samples) | kelso, commit 5825ad8 |
| `pump_memory` | at most 1 fC | 0.5788 | 0.7248 | 0.9776 | +0.0224 fC | met | schematic (pump memory bench) | kelso, commit 5825ad8 |
| `pump_start` | at most 2 µs | 0.1059, 0.1506, 0.1118, 0.1045 | 0.1381, 0.08498, 0.1203, 0.119 | 0.08872, 0.0801, 0.09905, 0.09246 | +1.849 µs | met | schematic (start bench, bias block, pump and filter from off) | kelso, commit 5825ad8 |
| `vvar_search` | at most 5 mV | 0.7914 | 0.5502 | 1.129 | +3.871 mV | met | schematic with the extracted core, varactor and bank (oscillator bench) | kelso, commit 5825ad8 |
| `frac_bandwidth` | 0.6 to 1.2 MHz | not measured | not measured | not measured |  | open | model | kelso, commit 5825ad8 |
| `frac_margin` | at least 55° | not measured | not measured | not measured |  | open | model | kelso, commit 5825ad8 |
| `frac_spur` | at most -45 dBc | not measured | not measured | not measured |  | open | model | kelso, commit 5825ad8 |
| `frac_jitter` | at most 1.5 ps, slow only |  | not measured |  |  | open | estimate | kelso, commit 5825ad8 |
| `pump_gain_match` | at most 1.7% | not measured | not measured | not measured |  | open | schematic (charge bench) | kelso, commit 5825ad8 |
| `bank_dnl_schematic` | at most 0.5 LSB, typ only | 0.3561 |  |  | +0.1439 LSB | met | schematic (bank alone) | kelso, commit 5825ad8 |
| `filter_bandwidth` | 2.5 to 5.5 MHz, typ only | 2.945, 2.946 |  |  | +0.4449 MHz | met | model with the schematic filter | kelso, commit 5825ad8 |
| `filter_margin` | at least 55°, typ only | 60.07, 60.07 |  |  | +5.074° | met | model with the schematic filter | kelso, commit 5825ad8 |
| `divider_ratio_errors` | at most 0 | not measured | not measured | not measured |  | open | schematic (divider on transistors) | kelso, commit 5825ad8 |
| `power` | at most 35 mW, typ only | 11.19 (2.48 GHz) |  |  | +23.81 mW | met | schematic with the extracted core, varactor and bank (ten transistor cycles) | kelso, commit 5825ad8 |
| `lock_typ` | at most 10 ppm, typ only | 0.9366 (2.48 GHz) |  |  | +9.063 ppm | met | schematic with the extracted core, varactor and bank (settling run, fitted oscillator and divider) | kelso, commit 5825ad8 |
| `lock` | at most 10 ppm | 0.9366 (2.48 GHz) | 1.633 (2.48 GHz) | 0.1055 (2.48 GHz) | +8.367 ppm | met | schematic with the extracted core, varactor and bank (settling run, fitted oscillator and divider) | kelso, commit 5825ad8 |
| `loop_count` | at most 0 | 0 (2.48 GHz) | 0 (2.48 GHz) | 0 (2.48 GHz) | +0 | met | schematic with the extracted core, varactor and bank (ten transistor cycles) | kelso, commit 5825ad8 |
| `loop_correction` | at least 1 | 1 (2.48 GHz) | 1 (2.48 GHz) | 1 (2.48 GHz) | +0 | met | schematic with the extracted core, varactor and bank (ten transistor cycles) | kelso, commit 5825ad8 |
| `agree_overshoot` | at most 20% | 3.743 (2.48 GHz) | 1.75 (2.48 GHz) | 6.01 (2.48 GHz) | +13.99% | met | model against the settling run | kelso, commit 5825ad8 |
| `agree_settling` | at most 20% | 2.273 (2.48 GHz) | 16.07 (2.48 GHz) | 5.405 (2.48 GHz) | +3.929% | met | model against the settling run | kelso, commit 5825ad8 |
| `logic_bench` | at most 0, judged once | 0 |  |  | +0 | met | RTL (cocotb and Icarus) | kelso, commit 5825ad8 |
| `logic_reset` | at most 0, judged once | 0 |  |  | +0 | met | RTL (cocotb and Icarus) | kelso, commit 5825ad8 |
| `flow_routing` | at most 0, judged once | 0 |  |  | +0 | met | OpenROAD flow | kelso, commit 5825ad8 |
| `flow_setup` | at least 0 ns, judged once | 2.19 |  |  | +2.19 ns | met | OpenROAD flow | kelso, commit 5825ad8 |
| `flow_hold` | at least 0 ns, judged once | 0.0985 |  |  | +0.0985 ns | met | OpenROAD flow | kelso, commit 5825ad8 |
| `flow_derate` | at least 5%, judged once | 5 |  |  | +0% | met | OpenROAD flow | kelso, commit 5825ad8 |
| `crossing_band` | at least 0.5 steps, judged once | 2.502 |  |  | +2.002 steps | met | schematic with the extracted core, varactor and bank (crossings bench, four crossings) | kelso, commit 5825ad8 |
| `crossing_frac_band` | at least 0.5 steps, judged once | 1.637 |  |  | +1.137 steps | met | schematic with the extracted core, varactor and bank (crossings bench, four crossings) | kelso, commit 5825ad8 |
| `crossing_amplitude` | at least 0.25 V, judged once | 0.3932 |  |  | +0.1432 V | met | schematic with the extracted core, varactor and bank (crossings bench, four crossings) | kelso, commit 5825ad8 |
| `crossing_duty` | 45 to 55%, judged once | 52.83 |  |  | +2.172% | met | schematic (crossings bench, output buffer at four crossings) | kelso, commit 5825ad8 |
| `bank_dnl` | at most 0.5 LSB | 0.3492 | 0.3343 | 0.3698 | +0.1302 LSB | met | extracted layout (bank bench) | bank, commit 5825ad8 |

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
| `vvar_search` | departure of VVAR from its settled value when the bank search's first window opens, with the core started from rest through the class-B start, handover and release in the sequencer's states (transistors, on the bias block); 5 mV moves the oscillator by about 0.06 of a step |
| `frac_bandwidth` | open-loop unity-gain frequency in fractional mode (one pump source unit, the filter's fractional resistor and added pole), at 2.39 and 2.49 GHz (model, with the fitted pump gain) |
| `frac_margin` | phase margin in fractional mode at 2.39 and 2.49 GHz (model, with the fitted pump gain) |
| `frac_spur` | largest fractional spur at N = 30 with F of 256, 4,096, 16,384 and 32,768, from the bit-exact modulator through the fractional loop with the pump's measured charge curve (model) |
| `frac_jitter` | rms jitter integrated from 10 kHz to 40 MHz in fractional mode at N = 30 and F = 32,768, with the modulator's noise folded by the pump's charge curve (estimate from the impulse sensitivity function, .noise and the modulator's sequence) |
| `pump_gain_match` | difference of the pump's up and down charge gains in fractional mode, each the slope of net charge against phase error from 0.1 to 1.5 ns on its side, as a share of their mean (detector, pump, filter and bias, schematic) |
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
| `crossing_band` | least margin, in steps of the bank at that end, of code 0 above 2.48 GHz and of code 31 below 2.40 GHz at VHOLD, over slow and cold, fast and hot at low supply, slow with best-case passives and fast with worst-case passives (transistors with every drawn block extracted, on the bias block) |
| `crossing_frac_band` | least margin, in steps of the bank at that end, of code 0 above 2.49 GHz and of code 31 below 2.39 GHz at VHOLD, the ends of the fractional band, over the same four crossings (transistors with every drawn block extracted, on the bias block) |
| `crossing_amplitude` | least differential amplitude of the oscillator at code 31 and VHOLD over the same four crossings (transistors with every drawn block extracted, on the bias block) |
| `crossing_duty` | CLKOUT duty cycle over the same four crossings, the buffer driven at the least amplitude that the oscillator gives there (schematic) |
| `bank_dnl` | largest difference between one code step of the bank's differential capacitance at 2.44 GHz and the mean step, over the 31 steps, as a share of the mean step (extracted bank alone) |

### Open rows

These rows stood in the project's pending list at the run, so the run ends open rather than failed while they are missed or not measured.

| Row | Reason |
|---|---|
| `frac_bandwidth` | not built: the fractional loop's crossover comes with the pump and filter in fractional mode (the fractional mode's second part) |
| `frac_margin` | not built: the fractional loop's margin comes with the pump and filter in fractional mode (the fractional mode's second part) |
| `frac_spur` | not built: the fractional spurs come with the modulator in the model and the pump's charge curve (the fractional mode's second part) |
| `frac_jitter` | not built: the fractional jitter estimate comes with the fractional mode's pump, filter and modulator (the fractional mode's second part) |
| `pump_gain_match` | not built: the charge bench of the pump in fractional mode comes with the fractional mode's second part |
| `divider_ratio_errors` | not built: the divider bench of the fractional mode, whose ratio comes from flip-flops clocked by FB, comes with the fractional mode's divider |

## Loop dynamics

These figures come from the loop model of the same run, fitted at each corner with each pump half's small-signal gain, as a fraction of its DC current at VHOLD. The crossover is the open-loop unity-gain frequency that the `bandwidth` row judges. The closed-loop bandwidth is the -3 dB frequency of the transfer from the reference phase to the output phase, and the peaking is that transfer's largest gain above its DC value. Each cell gives 2.40 and 2.48 GHz in that order.

| Corner | Pump gain, up and down | Crossover (MHz) | Closed-loop bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|
| typ | 0.843, 0.886 | 3.51, 3.83 | 6.05, 6.76 | 1.37, 1.31 |
| slow | 0.850, 0.920 | 3.62, 3.81 | 6.34, 6.77 | 1.13, 1.10 |
| fast | 0.812, 0.871 | 3.51, 3.65 | 6.04, 6.33 | 1.67, 1.63 |

## Power by block

The supply power splits by block as below, at typ (tt, 1.2 V, 27 °C) at the 2.40 GHz lock point (code 10, VCTRL 0.561 V). It comes from one ngspice run of `benches/power_split.sp` by `benches/power_split.py` on the tree of commit 5825ad8, with the extracted bank of the sign-off run of commit 5825ad8, and is a schematic figure with the extracted bank. Every block has its own supply source, and the power is the mean over two reference cycles (14 to 39 ns), which differ by 0.10%. The detector sees the reference on both inputs, as in lock, and the divider's output drives only its wire. The oscillator ran at 2.5310 GHz.

| Block | Power (mW) | Share |
|---|---|---|
| oscillator core | 2.876 | 25.5% |
| output buffer | 2.499 | 22.2% |
| ADC clock input (load) | 0.149 | 1.3% |
| divider buffer | 1.412 | 12.5% |
| divider | 0.246 | 2.2% |
| charge pump | 3.728 | 33.1% |
| phase detector | 0.069 | 0.6% |
| bias | 0.239 | 2.1% |
| bank drivers | 0.052 | 0.5% |
| total | 11.270 | 100% |

The loop bench's ten transistor cycles of the same sign-off run give 11.19 (2.48 GHz) mW for the whole loop at typ (2.40, 2.48 GHz). The filter, varactor and coil draw no supply.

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

The plots below are drawn by `doc/plots.py` from the bench folders of the sign-off run of commit 5825ad8. Each one names its source and run in its own caption.

![Tuning curves at typ, slow and fast, schematic with the extracted bank](tuning_corners.png)

![Settling run at typ, schematic with the extracted bank and the fitted oscillator](lock_settle_typ.png)

![Ten transistor cycles at typ, schematic with the extracted bank](lock_cycles_typ.png)

![Phase noise by source at slow, estimate](phase_noise_slow.png)

![Bank layout](layout_bank.png)

The bank picture shows the drawn layout itself, not a simulation. `layout/plot.py` draws it from the GDS that `layout/bank.py` writes (`make layout`), the layout that the bank's sign-off run checks and extracts, and `make datasheet` does not redraw it.
