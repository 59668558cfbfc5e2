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

RESULTS_TABLE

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
virtual environment in `.venv` from `requirements.txt`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit per block, and the parent `pll` that the loop decks include |
| `benches/` | one ngspice deck per block, the loop and VCTRL decks, and the command bench `kelso_bench.py` |
| `benches/behavioural/` | stand-ins used to close the loop before the transistor blocks existed; no signed-off deck uses them |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, and planted faults in `tests/faults/` |
| `doc/` | design notes and the design review table |
