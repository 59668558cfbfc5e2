# KELSO

KELSO is an integer-N charge-pump PLL on IHP SG13G2. It multiplies an 80 MHz reference by 30 or 31
to give the 2.40 or 2.48 GHz sampling clock of a 2.4 GS/s time-interleaved ADC, from 1.2 V ±5% over
-40 to 105 °C. The oscillator is a complementary class-C LC core with capacitive source
degeneration, split PMOS tail sources in subthreshold with RC tail feedback, and an auxiliary NMOS
class-B pair that starts it. Every analog block is a hand-written SPICE subcircuit on the kit's
devices, simulated in ngspice. The control logic `kelso_ctrl` is SystemVerilog, and the loop model
is Python.

```
REF 80 MHz --> PFD --UP,DN--> PUMP --> FILTER --VCTRL--> VCO core + BANK + VARACTOR + COIL --+--> BUFFER --> CLKOUT
                ^               ^ HOLD   (R, C1, C2)                                         |
                |               |                                                            |
                +---- FB <-- DIVIDER (four TSPC 2/3 cells) <-- BUFFER <----------------------+
BIAS (beta multiplier with start-up, ratiometric pump and core references, VHOLD, VVAR) feeds the analog blocks.
kelso_ctrl (80 MHz): start-up, bank search for both channels, lock and loss of lock, APB registers.
```

The pump steers each half's current between VCTRL and a dummy node, which a two-stage follower
holds at VCTRL. A replica branch, a tenth of each half, is matched at VHOLD by a slow trim loop
that no phase error and no move of VCTRL reaches, and cascodes on both halves keep that match at
every lock point.

After reset, `kelso_ctrl` enables the bias, starts the oscillator with the class-B pair, hands it
over to the class-C core, and searches the bank code of each channel with HOLD on and the pump off.
Until the search it holds the bypass of VVAR's filter closed, so that VVAR is back on its settled
level, within 5 mV, when the first window opens.
It stores both codes, releases the loop on the selected channel and sets the lock flag once
PHASE_OK has held for 1,024 reference cycles, or 64 after a hop out of the locked state. A channel
hop loads the other stored code and N in the same cycle. The registers, ports and sequence are in `logic/README.md`.

## Results

The core, the varactor and the bank are drawn, and every oscillator, model, loop, spur, noise and
crossings run simulates all three from the project's own extraction (`layout/extract.py`:
Magic's, capacitance only, with parallel fingers written once with `m`). Every other block is
simulated from its schematic (transistors and kit devices), and the loop rows come from the loop
model fitted to those block decks or from the two runs that stand in for the whole transistor
loop. Unless a line says otherwise, the figures come from the `.ci/run` of commit 5825ad8 (the
detector's own flip-flops, whose circuits and benches are those of this tree) on a clean clone
with an empty `HOME`, pinned to two cores, in 65 minutes. It ended in `SIGNOFF PASS` for
`signoff/bank.toml` and `signoff/vco.toml`, and in `SIGNOFF OPEN` for `signoff/kelso.toml`, whose
open rows are the fractional mode's, and for `signoff/varactor.toml`, whose only open item is its
`tool:` LVS item.

| Row | Limit | Source | typ | slow | fast |
|---|---|---|---|---|---|
| `bank_bottom`: code 31 at VCTRL 0.3 V | at most 2.40 GHz | oscillator bench | 2.259 | 2.185 | 2.329 |
| `bank_top`: code 0 at vdd - 0.3 V | at least 2.48 GHz | oscillator bench | 2.632 | 2.565 | 2.701 |
| `bank_overlap` | at least 30% | oscillator bench | 291% | 236% | 352% |
| `vvar_search` | at most 5 mV | oscillator bench, start run through the first window | 0.79 mV | 0.55 mV | 1.13 mV |
| `bandwidth` (2.40, 2.48 GHz) | 2.5 to 5.5 MHz | model, with the fitted pump gain | 3.51, 3.83 | 3.62, 3.81 | 3.51, 3.65 |
| `phase_margin` (2.40, 2.48 GHz) | at least 55° | model, with the fitted pump gain | 58.9, 58.0 | 59.5, 58.9 | 57.1, 56.9 |
| `hop` (there, back) | at most 4 µs | model | 0.23, 0.46 | 0.68, 0.52 | 0.54, 0.62 |
| `cold_lock` (worst case, a search that counts code 0) | at most 100 µs | logic around the model | 91.53 | 91.53 | 91.57 |
| `lock_typ`, `lock` (2.48 GHz) | at most 10 ppm | settling run | 0.94 | 1.63 | 0.11 |
| `loop_count` (2.48 GHz) | 0 | ten transistor cycles | 0 | 0 | 0 |
| `loop_correction` (2.48 GHz) | +1 | ten transistor cycles | +1 | +1 | +1 |
| `power` (2.48 GHz) | at most 35 mW at typ | ten transistor cycles | 11.19 mW | 8.96 mW | 13.91 mW |
| `agree_overshoot` (2.48 GHz) | at most 20% | model against settling run | 3.7 | 1.7 | 6.0 |
| `agree_settling` (2.48 GHz) | at most 20% | model against settling run | 2.3 | 16.1 | 5.4 |
| `spur` (2.40, 2.48 GHz) | at most -42 dBc | spur bench | -73.0, -72.9 dBc | -75.9, -75.8 dBc | -72.2, -71.5 dBc |
| `static_phase` | at most 50 ps | pump bench, ten mismatch samples at typ | 1.2 to 15.8 ps | | |
| `static_phase_slow` | at most 50 ps | pump bench, ten mismatch samples at slow | | 4.9 to 20.6 ps | |
| `pump_memory` | at most 1 fC | memory bench | 0.58 fC | 0.72 fC | 0.98 fC |
| `pump_start` (-40 and 105 °C, 1.14 and 1.26 V) | at most 2 µs | start bench | 0.080 to 0.151 µs over the twelve runs | | |
| `jitter` (estimate) | at most 1.5 ps at slow | noise bench | | 0.49 ps | |
| `crossing_band`, `crossing_frac_band` | at least 0.5 steps | crossings bench, four crossings | 2.50 and 1.64 steps (fast_wcs, code 0) | | |
| `crossing_amplitude`, `crossing_duty` | at least 0.25 V, 45 to 55% | crossings bench | 0.393 V (slow_cold), 52.83% (slow_bcs) | | |
| `flow_setup`, `flow_hold` | at least 0 | OpenROAD flow | 2.190 ns, 0.0985 ns | | |

The loop bench runs the settling run and the ten transistor cycles on the 2.48 GHz channel (How
the loop is judged). The detector's own flip-flops (design notes, The detector's own flip-flops)
shortened the overlap of both pump halves to 0.22, 0.30 and 0.16 ns and narrowed the static phase
spread; they moved `pump_memory` at fast from 0.53 to 0.98 fC, close to its limit, and
`agree_settling` at slow from 6.4 to 16.1%. The free-running oscillator reads -115.85 dBc/Hz at
1 MHz in the noise bench, 1.1 dB above the -116.95 dBc/Hz of the schematic core and varactor, which
the drawn blocks cost and VVAR's filter does not (design notes, Free-running phase noise with the
held bypass). The table below is still that of the 8-core run of commit 6239820, before the
detector changed; the datasheet gives the figures of the run above.

| Loop figure (model) | typ | slow | fast |
|---|---|---|---|
| lock code and VCTRL, 2.40 GHz | 18, 0.604 V | 11, 0.549 V | 26, 0.663 V |
| lock code and VCTRL, 2.48 GHz | 10, 0.562 V | 4, 0.525 V | 17, 0.617 V |
| Kvco at the lock point | 107, 122 MHz/V | 116, 127 MHz/V | 102, 111 MHz/V |
| VCTRL node at loop frequencies | 1.04 pF | 1.00 pF | 1.09 pF |
| tuning port pole, zero | 7.2, 7.9 MHz | 6.5, 7.1 MHz | 7.7, 8.6 MHz |
| closed-loop bandwidth, 2.40 and 2.48 GHz | 5.16, 5.76 MHz | 5.44, 5.81 MHz | 5.17, 5.43 MHz |
| peaking, 2.40 and 2.48 GHz | 1.48, 1.40 dB | 1.21, 1.17 dB | 1.80, 1.75 dB |
| overlap of both pump halves | 0.403 ns | 0.558 ns | 0.296 ns |
| FB delay | 0.97 ns | 1.34 ns | 0.72 ns |

### Drawn blocks

![Bank layout](doc/layout_bank.png) ![Core layout](doc/layout_vco.png) ![Varactor layout](doc/layout_varactor.png)

`signoff run signoff/bank.toml` on the tree of commit 960be61 ended in `SIGNOFF PASS`: no DRC error, LVS
matched, and the planted layout fault was caught by LVS. On the extracted bank `bank_dnl` is
0.349, 0.334 and 0.370 LSB at typ, slow and fast (at most 0.5), and the differential capacitance
is 1255 fF at code 0 and 1852 fF at code 31 at typ, with a Q of 70 at code 31 (no wire resistance,
since extraction is capacitance only). The fixed capacitor is 27.25 µm square, which centres the
band of the drawn core, varactor and bank between the fast_wcs and slow_bcs crossings (design
notes, Band centred on the drawn core and varactor). The design notes (Extracted bank in the
loop) give how far the drawn bank moves each oscillator and lock figure from the schematic. The
picture is drawn from the GDS by `layout/plot.py`.

The kit's latch-up rule LU.b asks that every part of an NMOS diffusion lie within 20 µm of a
substrate tie, while the kit's deck that signoff runs flags only a diffusion no part of which is
within reach. `make latchup` (in `make test`) judges every part with `layout/latchup.py`. On the
drawn layouts of commit 6524d3f it found the farthest part of an NMOS diffusion 13.64 µm from a tie
in the core, 7.77 µm in the bank and 2.61 µm in the varactor.

### Control logic flow

`flow/run.py` takes `kelso_ctrl` through the kit's stock OpenROAD flow to a routed layout and
times the extracted layout at the kit's slow and fast Liberty corners with a 5% derate. Its run on
the tree of commit f16c624 (`signoff sim` of the flow bench, 199 s of wall time, 301 s of CPU),
again in the `.ci/run` of commit b9a8f49 (205 s of wall time, 257 s of CPU), and in the 2-core
`.ci/run` of commit ff56a14 (256 s of CPU), routed 1,424 cells, 203 of them flip-flops, with no violation, and left 2.127 ns of setup slack at
slow and 0.099 ns of hold slack at fast. The constraints and settings are in `flow/README.md`.

### Time

`.ci/run` must fit a machine with two cores. Every bench runs at full priority, `.ci/run` gives
each bench one ngspice run at a time, and each bench's time-out in `signoff/kelso.toml` is at
least 1.5 times its wall time on two cores. The table gives the CPU time in seconds that each
bench printed in the two latest clean-clone runs of `.ci/run` with an empty `HOME`, each pinned to
two cores (`taskset -c 0,1` and `taskset -c 4,5`), which ran side by side: commit c23d3cc with the
kit's detector flip-flops and commit 5825ad8 with the project's own. Both simulate the drawn core,
varactor and bank from their merged extractions and run the VVAR start run at every corner. A
time holds only for the machine that made it.

| Bench | c23d3cc, 2 cores | 5825ad8, 2 cores |
|---|---|---|
| loop (typ, slow, fast) | 735, 716, 817 | 624, 583, 683 |
| oscillator | 701, 559, 715 | 702, 555, 780 |
| of which the VVAR start run | 482, 350, 478 | 463, 326, 524 |
| model | 238, 247, 277 | 218, 256, 225 |
| spur | 324, 308, 297 | 207, 201, 196 |
| noise, slow | 253 | 231 |
| crossings | 287 | 234 |
| pump, each of 20 samples | 50 to 78 | 37 to 50 |
| memory | 49, 52, 54 | 47, 40, 42 |
| start, each of twelve runs | 5.1 to 9.0 | 4.7 to 8.7 |
| flow | 324 | 336 |
| logic | 90 | 86 |

The benches of commit c23d3cc printed 139.1 CPU-minutes (141.4 with the faults check's reruns)
in 74 minutes of wall time, and those of commit 5825ad8 119.6 CPU-minutes (122.1 with the
reruns) in 65 minutes, against 150 CPU-minutes and 100 minutes. The c23d3cc run shared the
machine with the 5825ad8 run and, for its first half, with a 50-seed pump sweep on four other
cores; a run of commit cb12e3a with lighter company printed 135.1 CPU-minutes in 71 minutes. The
earlier runs and the savings are in the design notes (Cost of the drawn core and varactor, Time in
CI on two cores).

### Plots and datasheet

`make datasheet` writes [the datasheet](doc/datasheet.md) and these plots from the last sign-off
run in `build/signoff/kelso`, with the power split by block from one extra run of
`benches/power_split.sp`. The datasheet and the plots below come from the 2-core `.ci/run` of commit
5825ad8, and each plot names its source in its caption.

![Phase noise by source at slow, estimate](doc/phase_noise_slow.png)

![Tuning curves at typ, slow and fast](doc/tuning_corners.png)

![Settling run at typ](doc/lock_settle_typ.png)

![Ten transistor cycles at typ](doc/lock_cycles_typ.png)

### Long sweeps

`make sweeps` runs the long sweeps outside CI and records each in `doc/sweeps/`, failures too,
and [the sweep summary](doc/sweeps.md) gives every run that made a record.

| Sweep | Result | Source |
|---|---|---|
| pump bench, 50 fixed mismatch seeds at typ and slow, balanced at VCTRL 0.45 and 0.75 V | every sample balanced; \|mean\| + 3σ of the signed static phase error 24.6 and 24.3 ps at typ and 32.0 and 30.4 ps at slow at 0.45 and 0.75 V against 50 ps, with the detector's own flip-flops (45.1 and 59.0 ps at slow with the kit's, tree of commit 1238c60) | schematic, detector branch at commit 5825ad8 |
| cold lock over 20 fixed seeds at each corner | 60 of 60 locked, the worst in 91.58 µs (typ and fast) against 100 µs, on fits of the drawn core, varactor and bank (commits 77e530e and 877f8bc) | logic around the model |
| temperature ramp of codes stored at -40 and 105 °C, at the slow and fast process | every stored code stays inside the control window and in lock from -40 to 105 °C | model |
| whole transistor loop at every corner on both channels | all six runs locked, to 0.04 to 1.35 ppm over their last 40 cycles, and settled a 0.15 ns step to 2% in 422 to 679 ns, with 4,370 to 5,470 s of CPU a run | transistors, schematic with the extracted bank, tree of commit 42ac7c3 |

### Open items

These stand in `signoff/pending`, each with its figure and reason, and CI prints them.

| Item | State |
|---|---|
| fractional mode's second part | `frac_bandwidth`, `frac_margin`, `frac_spur`, `frac_jitter` and `pump_gain_match` wait for the pump and filter in fractional mode |
| kicked oscillator start near VHOLD | the kicked runs read 0.8 to 1.4 MHz above the start from rest at code 16 and VHOLD |
| fractional divider | the row `divider_ratio_errors` belongs to the fractional mode, which is not built |
| varactor LVS | signoff's LVS reads no isolbox in the schematic and the kit's deck leaves the isolated well's n-type layer unconnected, so the varactor's LVS stays open with a `tool:` reason, and the pex check's match of the project's extraction stands in |

One figure outside the specification's rows is also missed: the free-running phase noise at
1 MHz at slow reads -115.85 dBc/Hz on the drawn blocks, 1.1 dB above the schematic's -116.95
dBc/Hz, where the review of the drawn core asked for 0.5 dB (design notes, Free-running phase
noise with the held bypass).

## How the loop is judged

The whole transistor loop takes over an hour a corner on one thread, so CI runs the
specification's two runs in its place, one of each at every corner on the 2.48 GHz channel, whose
ratio of 31 puts every divider cell in its divide-by-3 mode (`loop` mode of
`benches/kelso_bench.py`). The model, spur and pump benches judge both channels, and `make loop
CHANNEL=2.40` runs the other channel outside CI.

- The settling run has the bias block, detector, pump and filter on transistors, and a behavioural
  oscillator and divider fitted at that corner: the lock code's frequency against VCTRL as a spline
  through five points of the oscillator deck, the tuning port's pole-zero and VCTRL load from the
  tuning deck, and the divider's delay from the divider deck. It starts from the lock code and
  VCTRL with FB 0.15 ns late, settles for 1 µs and runs 40 more reference cycles. It gives
  `lock_ppm`, `settling_ns`, the final phase, the VCTRL excursion and the PHASE_OK misses.
- Ten reference cycles of the whole transistor deck start from the settled code, VCTRL and C1 with
  FB 0.1 ns late. They give `miscounted_cycles`, `correction_sign`, `power_mw`, the static phase
  error and the VCTRL ripple.
- The loop model, fitted from the bench's own decks, runs from the settling run's start, and its
  overshoot and settling are compared with the settling run's.

The `model` mode fits the model at the corner from the pump, pump gain, detector, divider, filter
and tuning decks and from 16 or 17 oscillator runs: code 0 and the five codes with one bit on at VHOLD, from
which every other code is built (each bit adds its own capacitance to the tank), the two stored
codes at five VCTRL points, and at VHOLD the neighbour that brackets each target with its stored
code. A measured code replaces its built value. It gives
the bandwidth and phase margin of both channels, their closed-loop bandwidth and peaking, the hop
time in each direction, and the cold lock time from the logic testbench closed around that corner's
fit. The pump delivers only 0.70 to 0.81 of its DC current while one half conducts alone, because
its switch node rides each VCTRL spike, so the gain deck (`benches/pump_gain.sp`) fits each half's
small-signal gain from a step's first cycle, and the model and its loop gain use it.

The `memory` mode holds the bias block, detector, pump and filter at VHOLD with REF and FB from
sources. It runs ten cycles with FB 0.2 ns late and then five on time, and again five on-time
cycles from the VCTRL and C1 that the late cycles left, and prints the largest difference of the
net charge of corresponding on-time cycles as `charge_fc`.

The `crossings` mode runs once, at the four crossings of the specification's ranges (slow_cold,
fast_hot_low, slow_bcs and fast_wcs), each with the model header that `benches/deck.py` builds and
the netlist that signoff hands it. With VCTRL at the bias block's VHOLD it runs codes 0, 1, 30 and
31 as the kicked deck for the steps, and codes 0 and 31 for 30 ns for the ends and the amplitude.
It prints the least margin of the band's ends in steps of the bank to the integer channels
(`band_margin_steps`, code 0 above 2.48 GHz and code 31 below 2.40 GHz) and to the fractional band
(`frac_band_margin_steps`, 2.49 and 2.39 GHz), the least amplitude at code 31 (`amplitude_v`) and
the CLKOUT duty cycle farthest from 50% with both buffers driven at 2.48 GHz and that least
amplitude (`duty_pct`), and names the crossing where each fell. On the drawn core, varactor and
bank of commit 960be61 it gives 2.50 and 1.63 steps, both at fast_wcs and code 0, 0.393 V at
slow_cold and 52.83% at slow_bcs, with 821 s of CPU on three workers (design notes, Band centred
on the drawn core and varactor).

Both hold the bias block, detector, pump and filter on transistors at a fixed VCTRL with REF and
FB from sources, and find the FB offset at which the pump's net charge over a reference cycle is
zero (`benches/pump_balance.sp`, reltol 1e-3). A balance takes three runs, FB on time and 4 ps
either side of the zero that the first predicts, and a straight line through the three gives the
zero and the slope. The `pump` mode runs no oscillator. It balances each of the ten mismatch
samples of the `static_phase` row at VCTRL 0.45 and 0.75 V, which bracket the lock points of both
channels at every corner and crossing (0.526 to 0.672 V), and prints the larger magnitude at the
detector pins as `static_phase_ps`. The `spur` mode finds each channel's lock VCTRL and Kvco from
six to eight oscillator runs: code 0 and code 31 at VHOLD, each channel's code placed on the line
of 1/f² between them and run at VHOLD (with its neighbour where it lies over 0.3 of a step off),
and that code again 50 mV toward its target. It balances the pump there, holds the loop for 20
more cycles and takes each reference spur from VCTRL's tone at k × 80 MHz (k = 1 to 5) as
narrowband FM, 20 log10(Kvco A_k / (2 k · 80 MHz)) dBc, with no credit for the tuning port's own
roll-off.

Every oscillator run of these benches (`benches/vco.sp`) starts near its steady oscillation. The
operating point is solved with both pairs on, the class-B pair is released at once, a 40 ps pulse
of charge kicks the tank to the corner's steady amplitude, and the frequency and amplitude are
taken from 1.0 to 3.4 ns. The start from rest, with the class-B start and the handover, stays in
`benches/vco_start.sp`, which the oscillator bench runs once a corner at code 31 and VCTRL 0.3 V
and compares with the kicked run (`start_shift_mhz`, at most 0.5 MHz). A second start from rest,
`benches/vvar_start.sp`, begins in the bias state with the tank's common mode where the idle core
leaves it and reads VVAR when the search's first window opens (`vvar_search_mv`). Near VHOLD the kicked run
reads 0.8 to 1.4 MHz above the start from rest, which stays open in `signoff/pending`. The ten
transistor cycles start the same way, with VCTRL held at its preset for the first 6 ns.

The `noise` mode runs at slow only, because the `jitter` rows name no other corner. It takes the
oscillator's impulse sensitivity from 20 small charge kicks in one transient, runs `.noise` at 8
points of the cycle with the sparse solver, adds the pump, the zero resistor, the varactor's bias,
the divider and detector and a -150 dBc/Hz reference floor, shapes each by the loop gain of the
model that it fits at slow, and integrates from 10 kHz to 40 MHz. It prints `jitter_ps` with
each source's share, the free-running oscillator's phase noise at 1 MHz beside that of its core
and tank alone with each group's share there, and writes `noise.json` for the phase noise plot.
Every figure it prints is an estimate.

## Make targets

| Target | What it runs | Time |
|---|---|---|
| `make test` | unit tests, the latch-up check of the drawn blocks, then `signoff run` on each configuration in `signoff/` (what `.ci/run` calls) | see Results |
| `make latchup` | draws the three blocks and judges LU.b on every part of their NMOS diffusions (`layout/latchup.py`) | under a minute |
| `make loop CORNER=typ` | the whole transistor loop at one corner until settled, outside CI, on the 2.40 GHz channel (`CHANNEL=2.48` for the other) | over an hour a corner |
| `make corners` | the whole transistor loop at slow and fast | over two hours |
| `make oscillator CORNER=typ` | the bank sweep and the VVAR start run through the search's first window at one corner | about 10 CPU-minutes |
| `make model` | the model mode at every corner, the typ and slow fits into `tests/cases/`, and the comparison with the recorded whole loops at typ and slow, written into the design notes | about 12 CPU-minutes |
| `make logic` | the cocotb testbench, the reset test, and the OpenROAD flow of `kelso_ctrl` (`flow/run.py`) | about 5 minutes |
| `make layout` | draws the bank, the oscillator core and the varactor into `build/layout/bank.gds`, `vco.gds` and `varactor.gds`, with the project's own extraction of each (`layout/extract.py`: Magic's, with parallel fingers written once with `m`, and the varactor's isolbox) into `build/layout/bank.spice`, `vco.spice` and `varactor.spice`, signs each off with `signoff/bank.toml`, `signoff/vco.toml` and `signoff/varactor.toml` (DRC, LVS, capacitance extraction, the bank, core and varactor benches at every corner and each layout fault), and redraws `doc/layout_bank.png`, `doc/layout_vco.png` and `doc/layout_varactor.png` with `layout/plot.py` under `$PYTHON_EXE`; `signoff/kelso.toml` takes all three blocks' extractions from these files, so every oscillator, model, loop, spur, noise and crossings run simulates their extraction | about 3 minutes |
| `make pump-seeds` | the pump bench on 50 fixed mismatch seeds at typ and slow, with the mean, sigma and \|mean\| + 3σ of the static phase error of each channel, into `build/pump_seeds/` (`SEED_CORES` samples at once, 4 by default) | about 1.4 CPU-hours |
| `make datasheet` | the power split at typ, the plots and `doc/datasheet.md` from the last `signoff run` in `build/signoff/kelso` | about 3 minutes |
| `make sweeps` | the long sweeps of `benches/sweeps.py` (the whole transistor loop at every corner, the 50 pump seeds, cold lock over 20 seeds at every corner, and the temperature ramp in the model), each recorded in `doc/sweeps/` and summed up in [the sweep summary](doc/sweeps.md), failures too | over ten CPU-hours |


## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, Icarus Verilog, Python 3 with
`venv`, and the `signoff` command. `signoff` is the project's sign-off tool: only a run whose last
line is `SIGNOFF PASS` is signed off. While rows stay in `signoff/pending`, a run ends in
`SIGNOFF OPEN`. The first call of any target builds a Python virtual environment in `.venv` from
`requirements.txt` (numpy, scipy, matplotlib, pytest and cocotb). `KELSO_WORKERS` sets how many
ngspice runs a bench keeps going at once (2 by default, 1 in `.ci/run`, where signoff already
runs one bench a core), each single-threaded in its own folder.

Each block deck in `benches/` is a plain ngspice deck that includes `header.spice` (models,
temperature and `vdd` of a corner), `cells.spice` (the blocks) and `stdcells.spice` (the kit's
standard cells) from its run folder. `signoff sim` writes such a header for each corner, and
`benches/deck.py DECK --corner C` runs one deck at a corner or at one of the crossings
(`slow_cold`, `fast_hot_low`, `slow_bcs`, `fast_wcs`).

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit per block, and the parent `pll` that the loop decks include |
| `benches/` | one ngspice deck per block, the loop, lock, tuning and switching decks, the command bench `kelso_bench.py` with one module a mode in `benches/kelso/`, and `whole_loop.toml` for `make loop` |
| `benches/behavioural/` | the fitted oscillator of the settling run, and the first cut's stand-ins |
| `model/` | the edge-by-edge loop model, its linear loop gain, and the comparison with a recorded loop |
| `logic/` | `kelso_ctrl`, its cocotb testbench closed around the model, and the reset test |
| `flow/` | the OpenROAD flow script of `kelso_ctrl`, its configuration, constraints and report parser |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, fits in `tests/cases/`, and planted faults in `tests/faults/` |
| `layout/` | the layout scripts of the bank, core and varactor, their extraction, the latch-up check and the script that draws their pictures |
| `doc/` | design notes, the design review table and plots |
