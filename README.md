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

Every figure below comes from the schematic (transistors and kit devices, no layout) or from the
loop model fitted to schematic block decks; none of the loop's figures comes from an extracted
layout yet. Unless a line says otherwise, the figures come from one `.ci/run` on a clean clone of
commit a9350b7 (`signoff run` on 8 cores, started 08:02), which ended in `SIGNOFF OPEN`: every
row that failed is in `signoff/pending`.

| Row | Limit | Source | typ | slow | fast |
|---|---|---|---|---|---|
| `bank_bottom`: code 31 at VCTRL 0.3 V | at most 2.40 GHz | oscillator bench | 2.254 | 2.177 | 2.327 |
| `bank_top`: code 0 at vdd - 0.3 V | at least 2.48 GHz | oscillator bench | 2.639 | 2.565 | 2.712 |
| `bank_overlap` | at least 30% | oscillator bench | 232% | 180% | 285% |
| `bandwidth` (2.40, 2.48 GHz) | 2.5 to 5.5 MHz | model | 3.69, 3.67 | 3.56, 3.69 | 3.81, 3.80 |
| `phase_margin` (2.40, 2.48 GHz) | at least 55° | model | 58.3, 58.3 | 59.6, 59.2 | 56.3, 56.3 |
| `hop` (there, back) | at most 4 µs | model | 0.84, 0.86 | 1.11, 1.11 | 0.74, 0.75 |
| `cold_lock` | at most 100 µs | logic around the model | 72.3 | 73.3 | 72.7 |
| `lock_typ`, `lock` (2.40, 2.48 GHz) | at most 10 ppm | settling run | 0.26, 0.47 | 0.57, 0.98 | 0.034, 0.006 |
| `loop_count` (2.40, 2.48 GHz) | 0 | ten transistor cycles | 0, 0 | 0, 0 | 0, 0 |
| `loop_correction` (2.40, 2.48 GHz) | +1 | ten transistor cycles | +1, +1 | +1, +1 | +1, +1 |
| `power` (2.40, 2.48 GHz) | at most 35 mW at typ | ten transistor cycles | 8.87, 8.96 mW | 7.10, 7.19 mW | 10.96, 11.08 mW |
| `agree_overshoot` (2.40, 2.48 GHz) | at most 20% | model against settling run | 15.1, 13.8 | 32.6, 32.0 (missed) | 13.1, 14.2 |
| `agree_settling` (2.40, 2.48 GHz) | at most 20% | model against settling run | 4.8, 4.8 | 17.5, 9.4 | 9.5, 9.5 |
| `logic_bench`, `logic_reset` | 0, 0 | cocotb and Icarus | 0, 0 | | |
| `static_phase`, `spur`, `jitter`, flow rows | | | not built | | |

`agree_overshoot` is missed at slow and stays in `signoff/pending`, with three recorded attempts in
the design notes. The settling run settled a 0.16 ns step to 2% in 525 ns at typ and fast on both
channels and in 712 and 662 ns at slow, with no PHASE_OK miss over its last 40 cycles.

| Loop figure | typ | slow | fast |
|---|---|---|---|
| lock code and VCTRL, 2.40 GHz (model) | 18, 0.638 V | 11, 0.569 V | 25, 0.605 V |
| lock code and VCTRL, 2.48 GHz (model) | 11, 0.644 V | 5, 0.621 V | 17, 0.614 V |
| Kvco at the lock point (model) | 103, 106 MHz/V | 107, 116 MHz/V | 98, 101 MHz/V |
| VCTRL node at loop frequencies | 1.02 pF | 0.99 pF | 1.06 pF |
| tuning port pole, zero | 7.2, 8.0 MHz | 6.8, 7.5 MHz | 7.5, 8.5 MHz |
| pump current at VHOLD | 0.990 mA | 0.824 mA | 1.193 mA |
| overlap of both pump halves | 0.402 ns | 0.560 ns | 0.296 ns |
| FB delay | 0.97 ns | 1.34 ns | 0.72 ns |

The lock deck gives a systematic static phase error of -3.1 to +1.4 ps and 7 to 13 mV of VCTRL
ripple in lock at every corner and crossing (`benches/pump_lock.sp`). The ten transistor cycles
read -13 to -37 ps over their last five cycles and 51 to 63 mV of ripple, because the 0.1 ns step
has not settled within ten cycles.

### Drawn bank

![Bank layout](doc/layout_bank.png)

`signoff run signoff/bank.toml` on a clean clone of commit 6f2e420 ended in `SIGNOFF PASS`: no DRC
error, LVS matched 128 devices and 9 ports, the wiring adds 685 fF, and the planted layout fault was
caught by LVS. On the extracted bank `bank_dnl` is 0.349, 0.334 and 0.370 LSB at typ, slow and fast
(at most 0.5), and the differential capacitance is 1404 fF at code 0 and 2001 fF at code 31 at typ,
with a Q of 75 at code 31 (no wire resistance, since extraction is capacitance only). The picture
is drawn from the GDS by `layout/plot.py`. The oscillator, model and loop benches still simulate the
schematic bank, which is listed in `signoff/pending`.

### Time

In the run of commit a9350b7 the benches took, in CPU time of their ngspice runs: loop 3,770,
3,389 and 3,816 s at typ, slow and fast, oscillator 1,492, 1,415 and 1,617 s, and model 582, 517
and 593 s. The whole `.ci/run` took 60 minutes of wall time and 293 CPU-minutes on 8 cores, while a
whole transistor loop and the bank's layout work ran beside it, and the planted faults took 128 s.
That is over the 45 minutes and 200 CPU-minutes planned, and it is listed in `signoff/pending`. The
loop bench at fast only starts when the first of eight bench corners ends. A second `.ci/run`, on a
clean clone of commit 6b485b6 with the drawn bank's sign-off and a model bench with two oscillator
runs fewer, gave the same figures but for cold lock (72.2, 73.2 and 72.8 µs), `SIGNOFF PASS` for
the bank and `SIGNOFF OPEN` for the loop, in 59 minutes and 324 CPU-minutes: loop 4,106, 3,642 and 4,410 s, oscillator 1,639, 1,535 and
1,791 s, and model 639, 573 and 664 s with its cold-lock testbench.

![Lock transient at typ](doc/lock_typ.png)

![Tuning curves at typ](doc/tuning_typ.png)

Both plots come from the first closed loop (commit 23bc479) and are written by `doc/plots.py`; they
were not redrawn for the repaired circuits.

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

## Make targets

| Target | What it runs | Time |
|---|---|---|
| `make test` | unit tests, then `signoff run` on each configuration in `signoff/` (what `.ci/run` calls) | see Results |
| `make loop CORNER=typ` | the whole transistor loop at one corner until settled, outside CI | over an hour a corner |
| `make corners` | the whole transistor loop at slow and fast | over two hours |
| `make oscillator CORNER=typ` | the bank sweep at one corner | about 25 CPU-minutes |
| `make model` | the model mode at every corner, the typ fit into `tests/cases/fit_typ.json`, and the comparison with the recorded whole loop | about 70 CPU-minutes |
| `make logic` | the cocotb testbench and the reset test | about 2 minutes |
| `make layout` | draws the bank into `build/layout/bank.gds`, signs it off with `signoff/bank.toml` (DRC, LVS, capacitance extraction, the bank bench at every corner and the layout fault), and redraws `doc/layout_bank.png` with `layout/plot.py` under `$PYTHON_EXE` | about 1 minute |

`make datasheet` and `make sweeps` are not built yet and stop with a message.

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
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, fits in `tests/cases/`, and planted faults in `tests/faults/` |
| `layout/` | the bank's layout script and the script that draws its picture |
| `doc/` | design notes, the design review table and plots |
