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

After reset, `kelso_ctrl` enables the bias, starts the oscillator with the class-B pair, hands it
over to the class-C core, and searches the bank code of each channel with HOLD on and the pump off.
It stores both codes, releases the loop on the selected channel and sets the lock flag once
PHASE_OK has held for 64 reference cycles. A channel hop loads the other stored code and N in the
same cycle. The registers, ports and sequence are in `logic/README.md`.

## Results

The bank is drawn, and every oscillator, model and loop run simulates its extracted netlist
(capacitance only). Every other block is simulated from its schematic (transistors and kit
devices), and the loop rows come from the loop model fitted to those block decks or from the
two runs that stand in for the whole transistor loop. Unless a line says otherwise, the figures
come from the `.ci/run` of commit b9a8f49 on a clean clone with an empty `HOME` on 8 cores,
which ended in `SIGNOFF PASS` for `signoff/bank.toml` and `SIGNOFF OPEN` for `signoff/kelso.toml`:
every row that failed is in `signoff/pending`. The run of commit 4ba84d2 gave the same figures
for every row that both measured.

| Row | Limit | Source | typ | slow | fast |
|---|---|---|---|---|---|
| `bank_bottom`: code 31 at VCTRL 0.3 V | at most 2.40 GHz | oscillator bench, extracted bank | 2.262 | 2.187 | 2.332 |
| `bank_top`: code 0 at vdd - 0.3 V | at least 2.48 GHz | oscillator bench, extracted bank | 2.630 | 2.562 | 2.699 |
| `bank_overlap` | at least 30% | oscillator bench, extracted bank | 263% | 198% | 315% |
| `bandwidth` (2.40, 2.48 GHz) | 2.5 to 5.5 MHz | model | 3.63, 3.76 | 3.62, 3.64 | 3.68, 3.78 |
| `phase_margin` (2.40, 2.48 GHz) | at least 55° | model | 58.4, 58.1 | 59.4, 59.4 | 56.6, 56.4 |
| `hop` (there, back) | at most 4 µs | model | 0.49, 0.46 | 0.80, 0.66 | 0.56, 0.62 |
| `cold_lock` | at most 100 µs | logic around the model | 72.9 | 73.2 | 72.8 |
| `lock_typ`, `lock` (2.40, 2.48 GHz) | at most 10 ppm | settling run | 0.080, 0.25 | 0.96, 1.35 | 0.020, 0.004 |
| `loop_count` (2.40, 2.48 GHz) | 0 | ten transistor cycles | 0, 0 | 0, 0 | 0, 0 |
| `loop_correction` (2.40, 2.48 GHz) | +1 | ten transistor cycles | +1, +1 | +1, +1 | +1, +1 |
| `power` (2.40, 2.48 GHz) | at most 35 mW at typ | ten transistor cycles | 8.88, 8.98 mW | 7.10, 7.21 mW | 10.96, 11.08 mW |
| `agree_overshoot` (2.40, 2.48 GHz) | at most 20% | model against settling run | 15.9, 18.7 | 31.4, 31.1 (missed) | 14.0, 14.3 |
| `agree_settling` (2.40, 2.48 GHz) | at most 20% | model against settling run | 2.3, 2.3 | 22.6, 26.2 (missed) | 7.3, 9.5 |
| `spur` (2.40, 2.48 GHz) | at most -42 dBc | spur bench | -77.5, -76.8 dBc | -70.5, -70.1 dBc | -91.7, -92.7 dBc |
| `static_phase` | at most 50 ps | pump bench, ten mismatch samples at typ | 0.03 to 11.1 ps | | |
| `logic_bench`, `logic_reset` | 0, 0 | cocotb and Icarus | 0, 0 | | |
| `flow_routing`, `flow_setup`, `flow_hold`, `flow_derate` | 0, at least 0, at least 0, at least 5% | OpenROAD flow, routed and extracted | 0, 2.127 ns, 0.099 ns, 5% | | |
| `jitter` (estimate) | at most 1.5 ps at slow | noise bench, impulse sensitivity and `.noise` | | 0.54 ps | |

The `jitter` figure is an estimate from the noise bench at slow: it comes from the impulse
sensitivity of one kicked transient, `.noise` at 12 points of the cycle, and the loop model's
shaping, with 39% of its power from the divider and detector, 26% from the pump and 22% from the
-150 dBc/Hz reference floor (design notes, Jitter estimate). It also meets the 1.2 ps stretch row.
The `static_phase` figures span both channels over the ten mismatch samples, and the row judges
the largest, 11.1 ps in sample 8. `agree_overshoot` and
`agree_settling` are missed at slow and stay in `signoff/pending`, with their recorded attempts in
the design notes. The settling run settled a 0.16 ns step to 2% in 512 to 550 ns at typ and fast
and in 775 and 812 ns at slow, with no PHASE_OK miss over its last 40 cycles.

| Loop figure | typ | slow | fast |
|---|---|---|---|
| lock code and VCTRL, 2.40 GHz (model) | 18, 0.605 V | 11, 0.547 V | 26, 0.667 V |
| lock code and VCTRL, 2.48 GHz (model) | 10, 0.560 V | 4, 0.527 V | 17, 0.619 V |
| Kvco at the lock point (model) | 101, 108 MHz/V | 109, 113 MHz/V | 95, 100 MHz/V |
| VCTRL node at loop frequencies | 1.02 pF | 0.99 pF | 1.06 pF |
| tuning port pole, zero | 7.2, 8.0 MHz | 6.8, 7.5 MHz | 7.5, 8.5 MHz |
| pump current at VHOLD | 0.990 mA | 0.824 mA | 1.193 mA |
| overlap of both pump halves | 0.402 ns | 0.560 ns | 0.296 ns |
| FB delay | 0.97 ns | 1.34 ns | 0.72 ns |

The spur bench holds the detector, pump, filter and bias in lock for 20 cycles with 14.0 to
14.2 mV of VCTRL ripple peak to peak at typ, 13.8 mV at slow and 12.4 mV at fast, and the balance
moves by 0.03 to 0.39 ps when the tolerance is halved. The ripple is a short spike up and down,
whose tone at 80 MHz is under 0.5 mV at typ. The ten transistor cycles read -12 to -36 ps over
their last five cycles and 52 to 71 mV of ripple, because the 0.1 ns step has not settled within
ten cycles.

### Drawn bank

![Bank layout](doc/layout_bank.png)

`signoff run signoff/bank.toml` on the tree of commit 16e55f1 ended in `SIGNOFF PASS`: no DRC error, LVS
matched, and the planted layout fault was caught by LVS. On the extracted bank `bank_dnl` is
0.349, 0.334 and 0.370 LSB at typ, slow and fast (at most 0.5), and the differential capacitance
is 1339 fF at code 0 and 1936 fF at code 31 at typ, with a Q of 73 at code 31 (no wire resistance,
since extraction is capacitance only). The fixed capacitor is 28.25 µm square, which centres the
drawn band between the fast_wcs and slow_bcs crossings. The design notes (Extracted bank in the
loop) give how far the drawn bank moves each oscillator and lock figure from the schematic. The
picture is drawn from the GDS by `layout/plot.py`.

### Control logic flow

`flow/run.py` takes `kelso_ctrl` through the kit's stock OpenROAD flow to a routed layout and
times the extracted layout at the kit's slow and fast Liberty corners with a 5% derate. Its run on
the tree of commit f16c624 (`signoff sim` of the flow bench, 199 s of wall time, 301 s of CPU),
and again in the `.ci/run` of commit b9a8f49 (205 s of wall time, 257 s of CPU), routed 1,424 cells, 203 of them flip-flops, with no violation, and left 2.127 ns of setup slack at
slow and 0.099 ns of hold slack at fast. The constraints and settings are in `flow/README.md`.

### Time

In the `.ci/run` of commit b9a8f49 the benches took, in CPU time of their ngspice runs and their
own process: loop 2,165, 1,997 and 2,458 s at typ, slow and fast, oscillator 1,088, 1,045 and
1,194 s, model 294, 274 and 304 s, spur 297, 271 and 317 s, the pump 117 to 165 s in each of its
ten samples, the noise bench 544 s at slow, and the flow 257 s. The whole `.ci/run` took 33
minutes of wall time and 235 CPU-minutes on 8 cores with nothing else running, so it meets the 45
minutes planned but not the 200 CPU-minutes. The `.ci/run` of commit 42ac7c3, the last before
these notes, took 31 minutes and 220 CPU-minutes, with six whole-loop runs at the lowest priority
beside it, and gave the same figures for every row. The oscillator runs, about 550 of them at 10 to 13 s
each over all the benches, take about 43% of that CPU. Each bench over its own budget is listed
in `signoff/pending`.

### Plots and datasheet

`make datasheet` writes [the datasheet](doc/datasheet.md) and these plots from the last sign-off
run in `build/signoff/kelso`, with the power split by block from one extra run of
`benches/power_split.sp`. The plots below come from the `.ci/run` of commit b9a8f49, and each
one names its source in its caption.

![Phase noise by source at slow, estimate](doc/phase_noise_slow.png)

![Tuning curves at typ, slow and fast](doc/tuning_corners.png)

![Settling run at typ](doc/lock_settle_typ.png)

![Ten transistor cycles at typ](doc/lock_cycles_typ.png)

### Long sweeps

`make sweeps` runs the long sweeps outside CI and records each in `doc/sweeps/`, failures too,
and [the sweep summary](doc/sweeps.md) gives every run that made a record.

| Sweep | Result | Source |
|---|---|---|
| pump bench, 50 fixed mismatch seeds at typ and slow | \|mean\| + 3σ of the signed static phase error 24.6 ps at typ and 35.7 ps at slow against 50 ps, but one slow sample gave no figure, so the sweep failed | schematic with the extracted bank, tree of commit f16c624 |
| cold lock over 20 fixed seeds at each corner | 60 of 60 locked, the worst in 73.7 µs (slow) against 100 µs | logic around the model |
| temperature ramp of codes stored at -40 and 105 °C, at the slow and fast process | every stored code stays inside the control window and in lock from -40 to 105 °C | model |
| whole transistor loop at every corner on both channels | all six runs locked, to 0.04 to 1.35 ppm over their last 40 cycles, and settled a 0.15 ns step to 2% in 422 to 679 ns, with 4,370 to 5,470 s of CPU a run | transistors, schematic with the extracted bank, tree of commit 42ac7c3 |

### Open items

These stand in `signoff/pending`, each with its figure and reason, and CI prints them.

| Item | State |
|---|---|
| `agree_overshoot`, `agree_settling` | missed at slow (31.4 and 26.2% against 20%) after four recorded attempts; typ and fast agree |
| budgets of the loop, oscillator, spur and pump benches and of `.ci/run` | over, with each bench's CPU time and three recorded attempts on the loop bench |
| lock rule | 64 cycles of PHASE_OK accept a free-running loop within about 1,250 ppm, so the logic case `pump_disabled` is a listed miss on the current typ fit |
| pump mismatch sweep | one slow sample gave no balance (slope 0.056 fC/ps), cause not found |
| pump dummy node | not held at VCTRL by a buffer; a lone down pulse carries 5% less than up |
| bank switching at code 0 at fast | not run; typ, slow, fast and slow_cold ran clean |
| crossing cases | two cases mended at crossings have no row of their own |

## How the loop is judged

The whole transistor loop takes over an hour a corner on one thread, so CI runs the
specification's two runs in its place, for both channels at every corner (`loop` mode of
`benches/kelso_bench.py`):

- The settling run has the bias block, detector, pump and filter on transistors, and a behavioural
  oscillator and divider fitted at that corner: the lock code's frequency against VCTRL as a spline
  through seven points of the oscillator deck, the tuning port's pole-zero and VCTRL load from the
  tuning deck, and the divider's delay from the divider deck. It starts from the lock code and
  VCTRL with FB 0.15 ns late, settles for 1 µs and runs 40 more reference cycles. It gives
  `lock_ppm`, `settling_ns`, the final phase, the VCTRL excursion and the PHASE_OK misses.
- Ten reference cycles of the whole transistor deck start from the settled code, VCTRL and C1 with
  FB 0.1 ns late. They give `miscounted_cycles`, `correction_sign`, `power_mw`, the static phase
  error and the VCTRL ripple.
- The loop model, fitted from the bench's own decks, runs from the settling run's start, and its
  overshoot and settling are compared with the settling run's.

The `model` mode fits the model at the corner from the pump, detector, divider, filter and tuning
decks and from 21 or 22 oscillator runs: code 0 and the five codes with one bit on at VHOLD, from
which every other code is built (each bit adds its own capacitance to the tank), the two stored
codes at seven VCTRL points, and at VHOLD the neighbour that brackets each target with its stored
code. A measured code replaces its built value. It gives
the bandwidth and phase margin of both channels, the hop time in each direction, and the cold lock
time from the logic testbench closed around that corner's fit.

The `spur` and `pump` modes find both lock points from ten oscillator runs: code 0 and the five
codes with one bit on at VHOLD, which build the bank, then each channel's nearest code at VHOLD
and 50 mV toward its target, which give the lock VCTRL and Kvco. They then hold the bias block,
detector, pump and filter on transistors at that VCTRL with REF and FB from sources, and find the
FB offset at which the pump's net charge over a reference cycle is zero (`benches/pump_balance.sp`,
reltol 1e-3). The pump bench prints that offset at the detector pins as `static_phase_ps`, once a
channel, for each of the ten mismatch samples of the `static_phase` row. The spur bench holds the
loop there for 20 more cycles and takes each reference spur from VCTRL's tone at k × 80 MHz
(k = 1 to 5) as narrowband FM, 20 log10(Kvco A_k / (2 k · 80 MHz)) dBc, with no credit for the
tuning port's own roll-off.

The `noise` mode runs at slow only, because the `jitter` rows name no other corner. It takes the
oscillator's impulse sensitivity from 30 small charge kicks in one transient, runs `.noise` at 12
points of the cycle with the sparse solver, adds the pump, the zero resistor, the varactor's bias,
the divider and detector and a -150 dBc/Hz reference floor, shapes each by the loop gain of the
model that it fits at slow, and integrates from 10 kHz to 40 MHz. It prints `jitter_ps`, the
free-running oscillator's phase noise at 1 MHz and each source's share, and writes `noise.json`
for the phase noise plot. Every figure it prints is an estimate.

## Make targets

| Target | What it runs | Time |
|---|---|---|
| `make test` | unit tests, then `signoff run` on each configuration in `signoff/` (what `.ci/run` calls) | see Results |
| `make loop CORNER=typ` | the whole transistor loop at one corner until settled, outside CI, on the 2.40 GHz channel (`CHANNEL=2.48` for the other) | over an hour a corner |
| `make corners` | the whole transistor loop at slow and fast | over two hours |
| `make oscillator CORNER=typ` | the bank sweep at one corner | about 25 CPU-minutes |
| `make model` | the model mode at every corner, the typ fit into `tests/cases/fit_typ.json`, and the comparison with the recorded whole loop | about 70 CPU-minutes |
| `make logic` | the cocotb testbench, the reset test, and the OpenROAD flow of `kelso_ctrl` (`flow/run.py`) | about 5 minutes |
| `make layout` | draws the bank into `build/layout/bank.gds`, signs it off with `signoff/bank.toml` (DRC, LVS, capacitance extraction, the bank bench at every corner and the layout fault), and redraws `doc/layout_bank.png` with `layout/plot.py` under `$PYTHON_EXE`; `signoff/kelso.toml` takes the bank from that GDS, so every loop run simulates its extraction | about 1 minute |
| `make pump-seeds` | the pump bench on 50 fixed mismatch seeds at typ and slow, with the mean, sigma and \|mean\| + 3σ of the static phase error of each channel, into `build/pump_seeds/` (`SEED_CORES` samples at once, 4 by default) | about 4.5 CPU-hours |
| `make datasheet` | the power split at typ, the plots and `doc/datasheet.md` from the last `signoff run` in `build/signoff/kelso` | about 3 minutes |
| `make sweeps` | the long sweeps of `benches/sweeps.py` (the whole transistor loop at every corner, the 50 pump seeds, cold lock over 20 seeds at every corner, and the temperature ramp in the model), each recorded in `doc/sweeps/` and summed up in [the sweep summary](doc/sweeps.md), failures too | over ten CPU-hours |


## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, Icarus Verilog, Python 3 with
`venv`, and the `signoff` command. `signoff` is the project's sign-off tool: only a run whose last
line is `SIGNOFF PASS` is signed off. While rows stay in `signoff/pending`, a run ends in
`SIGNOFF OPEN`. The first call of any target builds a Python virtual environment in `.venv` from
`requirements.txt` (numpy, scipy, matplotlib, pytest and cocotb). `KELSO_WORKERS` sets how many
ngspice runs a bench keeps going at once (2 by default), each single-threaded in its own folder.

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
| `layout/` | the bank's layout script and the script that draws its picture |
| `doc/` | design notes, the design review table and plots |
