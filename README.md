# KELSO

KELSO is an integer-N charge-pump PLL on IHP SG13G2. It multiplies an 80 MHz reference by 30 or 31
to give the 2.40 or 2.48 GHz sampling clock of a 2.4 GS/s time-interleaved ADC, from 1.2 V ±5% over
-40 to 105 °C. The oscillator is a complementary class-C LC core with capacitive source
degeneration, split PMOS tail sources in subthreshold with RC tail feedback, and an auxiliary NMOS
class-B pair that starts it. Every block is a hand-written SPICE subcircuit on the kit's devices,
simulated in ngspice.

```
REF 80 MHz --> PFD --UP,DN--> PUMP --> FILTER --VCTRL--> VCO core + BANK + VARACTOR + COIL --+--> BUFFER --> CLKOUT
                ^               ^ HOLD   (R, C1, C2)                                         |
                |               |                                                            |
                +---- FB <-- DIVIDER (four TSPC 2/3 cells) <-- BUFFER <----------------------+
BIAS (beta multiplier with start-up, ratiometric pump reference, VHOLD, VVAR) feeds the analog blocks.
```

## Results

Every figure below comes from the schematic (transistors and kit devices, no layout). The bank and
loop figures come from one `.ci/run` on a clean clone of commit 23bc479, whose `signoff run`
ran the oscillator and loop benches at all three corners. The oscillator bench timed out at slow
in that run, in its VCTRL capacitance deck, after it had printed the bank figures shown here. The
next commit mends that deck, and its VCTRL figure at slow comes from a single run of that deck.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| `bank_bottom`: code 31 at VCTRL 0.3 V | at most 2.40 GHz | 2.252 | 2.170 | 2.336 | met at typ and fast; slow printed, not judged |
| `bank_top`: code 0 at vdd - 0.3 V | at least 2.48 GHz | 2.634 | 2.554 | 2.718 | met at typ and fast; slow printed, not judged |
| `bank_overlap`: least overlap of adjacent codes | at least 30% | 198% | 154% | 248% | met at typ and fast; slow printed, not judged |
| `lock_typ` and `lock`: FB frequency error, last 40 cycles | at most 10 ppm | 0.41 | 1.23 | 0.14 | met |
| `power`: whole loop in lock | at most 35 mW at typ | 8.61 | 7.22 | 10.17 | met |
| bandwidth, phase margin, cold lock, hop | | | | | pending: loop model and logic |
| jitter, spur, static phase error | | | | | pending: noise, spur and pump benches |
| model agreement, logic, flow | | | | | pending |

| Loop bench figure | typ | slow | fast |
|---|---|---|---|
| bank code and VCTRL for 2.40 GHz | 17, 0.592 V | 10, 0.550 V | 26, 0.667 V |
| applied phase step | 0.150 ns | 0.149 ns | 0.150 ns |
| settling to 2% of the step | 541 ns | 675 ns | 528 ns |
| largest VCTRL excursion | 0.154 V | 0.135 V | 0.176 V |
| static phase error in lock (FB - REF) | -38.4 ps | -46.3 ps | -29.2 ps |
| VCTRL node capacitance | 1.24 pF | 1.02 pF | 1.09 pF |
| Kvco at VHOLD, least to largest over the codes | 98 to 112 MHz/V | 89 to 106 MHz/V | 101 to 119 MHz/V |
| largest bank step | 14.6 MHz | 14.9 MHz | 14.3 MHz |
| loop bench time on one thread | 63 min | 61 min | 77 min |

![Lock transient at typ](doc/lock_typ.png)

![Tuning curves at typ](doc/tuning_typ.png)

Both plots are written by `doc/plots.py` from the bench folders of that run.

## How the loop is run

The loop bench (`benches/kelso_bench.py loop`) first finds the bank code whose frequency at VHOLD
lies nearest 2.40 GHz, and the VCTRL that puts it on 2.40 GHz, from runs of the oscillator deck.
It then runs the whole transistor deck with the pump disabled to find the divider's phase, corrects
the preset once for the frequency that the loop deck shows, and sets the reference so that FB lags
it by 0.15 ns when the pump is enabled at 30 ns. The settling run goes on for 1,000 ns and 40 more
reference cycles, over which it measures the frequency error of FB and the supply power.

The whole transistor loop takes 61 to 77 minutes a corner on one thread, over the planned
30 minutes, at 16 to 18 ms of CPU per time step. The split into a behavioural settling run and ten reference cycles on transistors comes
with the loop model.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, Python 3 with `venv`, and
the `signoff` command. `signoff` is the project's sign-off tool: only a run whose last line is
`SIGNOFF PASS` is signed off. While rows stay in `signoff/pending`, a run ends in
`SIGNOFF OPEN`.

```
make loop CORNER=typ    # the whole transistor loop at one corner (typ, slow or fast)
make test               # unit tests, then signoff run on each configuration in signoff/
```

`make oscillator CORNER=typ` runs the bank and tuning sweep at one corner, and `make corners`
repeats the loop at the slow and fast corners. The first call of any target builds a Python
virtual environment in `.venv` from `requirements.txt`. `KELSO_WORKERS` sets how many ngspice runs
the oscillator sweep keeps going at once (2 by default), each single-threaded in its own folder.

Each block deck in `benches/` is a plain ngspice deck that includes `header.spice` (models,
temperature and `vdd` of a corner), `cells.spice` (the blocks) and `stdcells.spice` (the kit's
standard cells) from its run folder, whose `.spiceinit` loads the kit's `psp103.osdi`,
`psp103_nqs.osdi` and `r3_cmc.osdi`. `signoff sim` writes such a header for each corner of
`signoff/kelso.limits.toml`.

The model, the control logic, its flow, the drawn bank, the noise, spur and pump benches, and the
`model`, `logic`, `layout`, `datasheet` and `sweeps` targets are not built yet. `signoff/pending`
lists them with every row that is not met.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit per block, and the parent `pll` that the loop decks include |
| `benches/` | one ngspice deck per block, the loop and VCTRL decks, and the command bench `kelso_bench.py` |
| `benches/behavioural/` | stand-ins used to close the loop before the transistor blocks existed; no signed-off deck uses them |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, and planted faults in `tests/faults/` |
| `doc/` | design notes and the design review table |
