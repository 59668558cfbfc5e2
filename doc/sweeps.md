# Long sweeps

`benches/sweeps.py report` wrote this file from the records in `doc/sweeps/`, so edit neither by hand. `make sweeps` runs every sweep and then this report. Each sweep lists the commands that made its record, the commit as they saw it, when they started by the machine's clock, and their wall and CPU time. A sweep with no record is marked as not run.

## Whole transistor loop at the three corners

This sweep runs the whole transistor loop (the whole bench of `make loop`) at typ, slow and fast on both channels, 60 to 100 minutes a run. Its figures come from the transistors, schematic blocks with the extracted bank, in benches/kelso/whole.py. Result: passed, every corner and channel held lock within the specification's 10 ppm.

| Command | Commit | Started | Wall (s) | CPU (s) | Exit |
|---|---|---|---|---|---|
| `KELSO_WORKERS=1 KELSO_CHANNEL=2.40 signoff sim benches/whole_loop.toml whole --corner typ -j 1 --out build/sweeps/whole/typ_2.40` | commit 42ac7c3 | 2026-12-21 16:07:56 UTC | 6443 | 4849 | 0 |
| `KELSO_WORKERS=1 KELSO_CHANNEL=2.48 signoff sim benches/whole_loop.toml whole --corner typ -j 1 --out build/sweeps/whole/typ_2.48` | commit 42ac7c3 | 2026-12-21 16:07:56 UTC | 6690 | 5099 | 0 |
| `KELSO_WORKERS=1 KELSO_CHANNEL=2.40 signoff sim benches/whole_loop.toml whole --corner slow -j 1 --out build/sweeps/whole/slow_2.40` | commit 42ac7c3 | 2026-12-21 16:07:56 UTC | 5998 | 4408 | 0 |
| `KELSO_WORKERS=1 KELSO_CHANNEL=2.48 signoff sim benches/whole_loop.toml whole --corner slow -j 1 --out build/sweeps/whole/slow_2.48` | commit 42ac7c3 | 2026-12-21 16:07:56 UTC | 5965 | 4372 | 0 |
| `KELSO_WORKERS=1 KELSO_CHANNEL=2.40 signoff sim benches/whole_loop.toml whole --corner fast -j 1 --out build/sweeps/whole/fast_2.40` | commit 42ac7c3 | 2026-12-21 16:07:56 UTC | 7056 | 5468 | 0 |
| `KELSO_WORKERS=1 KELSO_CHANNEL=2.48 signoff sim benches/whole_loop.toml whole --corner fast -j 1 --out build/sweeps/whole/fast_2.48` | commit 42ac7c3 | 2026-12-21 16:07:56 UTC | 7014 | 5426 | 0 |

| Corner | Channel (GHz) | Code, start VCTRL (V) | Step (ns) | Settling (ns) | Final phase (ps) | Lock (ppm) | Power (mW) | Result |
|---|---|---|---|---|---|---|---|---|
| typ | 2.40 | 18, 0.596 | 0.150 | 453 | -5.0 | 0.261 | 8.87 | locked |
| typ | 2.48 | 10, 0.553 | 0.150 | 422 | -8.7 | 0.093 | 8.98 | locked |
| slow | 2.40 | 11, 0.539 | 0.150 | 679 | -12.7 | 1.353 | 7.10 | locked |
| slow | 2.48 | 4, 0.520 | 0.150 | 579 | -9.8 | 0.803 | 7.21 | locked |
| fast | 2.40 | 26, 0.667 | 0.149 | 462 | -3.2 | 0.035 | 10.96 | locked |
| fast | 2.48 | 17, 0.619 | 0.149 | 425 | -3.2 | 0.111 | 11.08 | locked |

## Pump mismatch over 50 seeds

This sweep runs the pump bench over 50 fixed mismatch seeds at typ and slow (`make pump-seeds`). Its figures come from the transistors, schematic blocks with the extracted bank, in the pump bench under mismatch. Result: passed, the worst |mean| + 3 sigma of the signed static phase error is 41.76 ps (slow, VCTRL 0.75 V) against the specification's 50 ps.

| Command | Commit | Started | Wall (s) | CPU (s) | Exit |
|---|---|---|---|---|---|
| `KELSO_WORKERS=1 .venv/bin/python benches/pump_seeds.py --corners typ,slow --samples 50 --cores 3 (in /work/wt/pump)` | commit 80b410e | 2026-12-21 22:57:32 UTC | 2183 | 5040 | 0 |

| Corner | VCTRL (V) | Values | Failed samples | Signed mean (ps) | Sigma (ps) | abs(mean) + 3 sigma (ps) |
|---|---|---|---|---|---|---|
| typ | 0.45 | 50 | 0 | -1.88 | 8.62 | 27.74 |
| typ | 0.75 | 50 | 0 | 2.83 | 8.33 | 27.81 |
| typ | both | 100 | 0 | 0.48 | 8.76 | 26.75 |
| slow | 0.45 | 50 | 0 | -2.28 | 11.61 | 37.12 |
| slow | 0.75 | 50 | 0 | 3.72 | 12.68 | 41.76 |
| slow | both | 100 | 0 | 0.72 | 12.47 | 38.12 |

Each sample's signed static phase error at the pins, in ps:

| Corner | Sample | At 0.45 V | At 0.75 V | Worse magnitude |
|---|---|---|---|---|
| typ | 1 | 5.03 | 12.41 | 12.41 |
| typ | 2 | 2.05 | 4.73 | 4.73 |
| typ | 3 | 2.33 | 8.46 | 8.46 |
| typ | 4 | 1.67 | 7.48 | 7.48 |
| typ | 5 | 4.45 | 10.03 | 10.03 |
| typ | 6 | 5.97 | 9.19 | 9.19 |
| typ | 7 | 9.98 | 12.04 | 12.04 |
| typ | 8 | 8.43 | 14.40 | 14.40 |
| typ | 9 | -0.12 | 2.60 | 2.60 |
| typ | 10 | -0.44 | 1.47 | 1.47 |
| typ | 11 | -1.75 | 2.95 | 2.95 |
| typ | 12 | -8.89 | -2.62 | 8.89 |
| typ | 13 | 0.75 | 6.28 | 6.28 |
| typ | 14 | -19.87 | -13.35 | 19.87 |
| typ | 15 | 1.25 | 4.38 | 4.38 |
| typ | 16 | 4.42 | 7.39 | 7.39 |
| typ | 17 | -3.52 | 0.53 | 3.52 |
| typ | 18 | 6.02 | 10.69 | 10.69 |
| typ | 19 | -12.85 | -6.90 | 12.85 |
| typ | 20 | -22.65 | -15.98 | 22.65 |
| typ | 21 | -14.39 | -9.01 | 14.39 |
| typ | 22 | 7.32 | 12.92 | 12.92 |
| typ | 23 | -9.77 | -3.98 | 9.77 |
| typ | 24 | -8.44 | -6.29 | 8.44 |
| typ | 25 | -2.60 | 1.82 | 2.60 |
| typ | 26 | -3.39 | 0.53 | 3.39 |
| typ | 27 | 1.21 | 5.88 | 5.88 |
| typ | 28 | -3.37 | 0.15 | 3.37 |
| typ | 29 | 0.38 | 8.94 | 8.94 |
| typ | 30 | -2.67 | 1.56 | 2.67 |
| typ | 31 | -10.09 | -3.75 | 10.09 |
| typ | 32 | 3.88 | 8.85 | 8.85 |
| typ | 33 | 5.38 | 11.32 | 11.32 |
| typ | 34 | -13.84 | -10.26 | 13.84 |
| typ | 35 | -9.39 | -4.04 | 9.39 |
| typ | 36 | 3.38 | 7.92 | 7.92 |
| typ | 37 | 5.68 | 9.21 | 9.21 |
| typ | 38 | 0.09 | 5.14 | 5.14 |
| typ | 39 | -12.91 | -8.69 | 12.91 |
| typ | 40 | 11.48 | 14.80 | 14.80 |
| typ | 41 | 1.04 | 5.96 | 5.96 |
| typ | 42 | 8.66 | 14.01 | 14.01 |
| typ | 43 | -0.41 | 3.34 | 3.34 |
| typ | 44 | -0.56 | 2.58 | 2.58 |
| typ | 45 | -12.34 | -5.39 | 12.34 |
| typ | 46 | -24.17 | -18.60 | 24.17 |
| typ | 47 | -0.32 | 3.95 | 3.95 |
| typ | 48 | -2.09 | 3.56 | 3.56 |
| typ | 49 | -8.38 | -4.78 | 8.38 |
| typ | 50 | 14.41 | 17.70 | 17.70 |
| slow | 1 | 8.29 | 20.86 | 20.86 |
| slow | 2 | 1.64 | 6.56 | 6.56 |
| slow | 3 | 5.41 | 12.62 | 12.62 |
| slow | 4 | 2.68 | 9.25 | 9.25 |
| slow | 5 | 5.63 | 13.58 | 13.58 |
| slow | 6 | 11.09 | 16.30 | 16.30 |
| slow | 7 | 13.37 | 18.70 | 18.70 |
| slow | 8 | 14.26 | 20.84 | 20.84 |
| slow | 9 | -1.01 | 4.05 | 4.05 |
| slow | 10 | -2.43 | 2.47 | 2.47 |
| slow | 11 | -3.28 | 4.93 | 4.93 |
| slow | 12 | -12.95 | -6.97 | 12.95 |
| slow | 13 | -0.97 | 6.97 | 6.97 |
| slow | 14 | -25.32 | -19.19 | 25.32 |
| slow | 15 | -2.41 | 4.89 | 4.89 |
| slow | 16 | 4.75 | 10.62 | 10.62 |
| slow | 17 | -5.28 | 0.22 | 5.28 |
| slow | 18 | 10.69 | 17.43 | 17.43 |
| slow | 19 | -14.71 | -7.35 | 14.71 |
| slow | 20 | -27.26 | -23.55 | 27.26 |
| slow | 21 | -21.55 | -16.63 | 21.55 |
| slow | 22 | 9.68 | 16.92 | 16.92 |
| slow | 23 | -13.21 | -8.31 | 13.21 |
| slow | 24 | -13.47 | -13.00 | 13.47 |
| slow | 25 | -5.50 | -0.66 | 5.50 |
| slow | 26 | -6.31 | -3.50 | 6.31 |
| slow | 27 | 1.96 | 8.24 | 8.24 |
| slow | 28 | -5.86 | -1.40 | 5.86 |
| slow | 29 | 1.23 | 12.78 | 12.78 |
| slow | 30 | -0.02 | 4.69 | 4.69 |
| slow | 31 | -8.39 | -2.78 | 8.39 |
| slow | 32 | 3.52 | 14.76 | 14.76 |
| slow | 33 | 7.86 | 16.26 | 16.26 |
| slow | 34 | -17.96 | -16.03 | 17.96 |
| slow | 35 | -13.02 | -8.14 | 13.02 |
| slow | 36 | 3.82 | 11.12 | 11.12 |
| slow | 37 | 9.89 | 15.38 | 15.38 |
| slow | 38 | -0.06 | 4.76 | 4.76 |
| slow | 39 | -16.82 | -13.23 | 16.82 |
| slow | 40 | 15.59 | 23.32 | 23.32 |
| slow | 41 | 5.77 | 11.20 | 11.20 |
| slow | 42 | 11.91 | 18.85 | 18.85 |
| slow | 43 | -1.30 | 5.87 | 5.87 |
| slow | 44 | 0.70 | 7.02 | 7.02 |
| slow | 45 | -18.82 | -8.11 | 18.82 |
| slow | 46 | -31.25 | -28.29 | 31.25 |
| slow | 47 | -1.91 | 1.81 | 1.91 |
| slow | 48 | -1.55 | 4.39 | 4.39 |
| slow | 49 | -9.86 | -7.97 | 9.86 |
| slow | 50 | 18.91 | 23.43 | 23.43 |

## Cold lock over 20 seeds

This sweep runs the cold-lock cases of the logic bench over 20 fixed seeds of bank spread and start phase, around the model fitted at each corner. Its figures come from the RTL of the logic closed around the loop model, which is fitted to the schematic blocks with the extracted bank at each corner. Result: passed, every seed at every corner locked within the specification's 100 us.

| Command | Commit | Started | Wall (s) | CPU (s) | Exit |
|---|---|---|---|---|---|
| `KELSO_WORKERS=2 signoff sim signoff/kelso.toml model --corner typ -j 1 --out build/sweeps/fits/kelso/typ` | commit 4ba84d2 with local changes | 2026-12-21 13:29:10 UTC | 183 | 316 | 0 |
| `.venv/bin/python logic/bench.py cold-lock --fit build/sweeps/fits/kelso/typ/spec/model/typ/fit.json --seed SEED, for SEED from 0 to 19, one after another` | commit e9c872d with local changes | 2026-12-21 14:40:31 UTC | 244 | 261 | 0 |
| `KELSO_WORKERS=2 signoff sim signoff/kelso.toml model --corner slow -j 1 --out build/sweeps/fits/kelso/slow` | commit 4ba84d2 with local changes | 2026-12-21 13:32:12 UTC | 155 | 273 | 0 |
| `.venv/bin/python logic/bench.py cold-lock --fit build/sweeps/fits/kelso/slow/spec/model/slow/fit.json --seed SEED, for SEED from 0 to 19, one after another` | commit e9c872d with local changes | 2026-12-21 14:44:35 UTC | 194 | 213 | 0 |
| `KELSO_WORKERS=2 signoff sim signoff/kelso.toml model --corner fast -j 1 --out build/sweeps/fits/kelso/fast` | commit 4ba84d2 with local changes | 2026-12-21 13:34:47 UTC | 181 | 339 | 0 |
| `.venv/bin/python logic/bench.py cold-lock --fit build/sweeps/fits/kelso/fast/spec/model/fast/fit.json --seed SEED, for SEED from 0 to 19, one after another` | commit e9c872d with local changes | 2026-12-21 14:47:50 UTC | 271 | 288 | 0 |

| Corner | Seeds locked | Within 100 us | Median (us) | Worst (us) | Without a seed (us) | Fit |
|---|---|---|---|---|---|---|
| typ | 20 of 20 | 20 | 72.83 | 73.43 | 72.89 | benches/kelso_bench.py model at typ on commit 4ba84d2 with local changes, from the schematic with the extracted bank |
| slow | 20 of 20 | 20 | 73.18 | 73.69 | 73.24 | benches/kelso_bench.py model at slow on commit 4ba84d2 with local changes, from the schematic with the extracted bank |
| fast | 20 of 20 | 20 | 72.80 | 73.03 | 72.76 | benches/kelso_bench.py model at fast on commit 4ba84d2 with local changes, from the schematic with the extracted bank |

## Temperature ramp after calibration

This sweep runs the model's loop with the codes stored at -40 and 105 C, each held across -40 to 105 C. Its figures come from the loop model, fitted to the schematic blocks with the extracted bank at each temperature corner of benches/temperature.toml. Result: passed, every held code stays within the control window and in lock from -40 to 105 C.

| Command | Commit | Started | Wall (s) | CPU (s) | Exit |
|---|---|---|---|---|---|
| `KELSO_WORKERS=2 signoff sim benches/temperature.toml model --corner slow_cold -j 1 --out build/sweeps/fits/temperature/slow_cold` | commit 4ba84d2 with local changes | 2026-12-21 13:37:54 UTC | 135 | 248 | 0 |
| `KELSO_WORKERS=2 signoff sim benches/temperature.toml model --corner slow_cool -j 1 --out build/sweeps/fits/temperature/slow_cool` | commit 15c60d7 with local changes | 2026-12-21 14:56:19 UTC | 367 | 432 | 0 |
| `KELSO_WORKERS=2 signoff sim benches/temperature.toml model --corner slow_mid -j 1 --out build/sweeps/fits/temperature/slow_mid` | commit 15c60d7 with local changes | 2026-12-21 15:02:26 UTC | 232 | 376 | 0 |
| `KELSO_WORKERS=1 signoff sim benches/temperature.toml model --corner slow_warm -j 1 --out build/sweeps/fits/temperature/slow_warm` | commit f16c624 with local changes | 2026-12-21 14:09:17 UTC | 333 | 331 | 0 |
| `KELSO_WORKERS=2 signoff sim benches/temperature.toml model --corner slow_hot -j 1 --out build/sweeps/fits/temperature/slow_hot` | commit 4ba84d2 with local changes | 2026-12-21 13:42:40 UTC | 171 | 302 | 0 |
| `KELSO_WORKERS=2 signoff sim benches/temperature.toml model --corner fast_cold -j 1 --out build/sweeps/fits/temperature/fast_cold` | commit 4ba84d2 with local changes | 2026-12-21 13:45:31 UTC | 192 | 355 | 0 |
| `KELSO_WORKERS=1 signoff sim benches/temperature.toml model --corner fast_cool -j 1 --out build/sweeps/fits/temperature/fast_cool` | commit e9c872d with local changes | 2026-12-21 14:14:50 UTC | 396 | 396 | 0 |
| `KELSO_WORKERS=2 signoff sim benches/temperature.toml model --corner fast_mid -j 1 --out build/sweeps/fits/temperature/fast_mid` | commit 4ba84d2 with local changes | 2026-12-21 13:48:43 UTC | 244 | 450 | 0 |
| `KELSO_WORKERS=1 signoff sim benches/temperature.toml model --corner fast_warm -j 1 --out build/sweeps/fits/temperature/fast_warm` | commit e9c872d with local changes | 2026-12-21 14:21:27 UTC | 317 | 317 | 0 |
| `KELSO_WORKERS=2 signoff sim benches/temperature.toml model --corner fast_hot -j 1 --out build/sweeps/fits/temperature/fast_hot` | commit f16c624 with local changes | 2026-12-21 13:52:47 UTC | 204 | 382 | 0 |
| `.venv/bin/python benches/sweeps.py temperature, its ramps in the model` | commit 81de65f | 2026-12-21 15:06:18 UTC | 858 | 846 | 0 |

| Corner | Process, supply, temperature | Codes with a measured tuning curve | Fit |
|---|---|---|---|
| slow_cold | ss, 1.14 V, -40 C | 4, 11 | benches/kelso_bench.py model at slow_cold on commit 4ba84d2 with local changes, from the schematic with the extracted bank |
| slow_cool | ss, 1.14 V, 0 C | 5, 11 | benches/kelso_bench.py model at slow_cool on commit 15c60d7 with local changes, from the schematic with the extracted bank |
| slow_mid | ss, 1.14 V, 32 C | 5, 11 | benches/kelso_bench.py model at slow_mid on commit 15c60d7 with local changes, from the schematic with the extracted bank |
| slow_warm | ss, 1.14 V, 70 C | 5, 11 | benches/kelso_bench.py model at slow_warm on commit f16c624 with local changes, from the schematic with the extracted bank |
| slow_hot | ss, 1.14 V, 105 C | 4, 11 | benches/kelso_bench.py model at slow_hot on commit 4ba84d2 with local changes, from the schematic with the extracted bank |
| fast_cold | ff, 1.26 V, -40 C | 17, 26 | benches/kelso_bench.py model at fast_cold on commit 4ba84d2 with local changes, from the schematic with the extracted bank |
| fast_cool | ff, 1.26 V, 0 C | 17, 26 | benches/kelso_bench.py model at fast_cool on commit e9c872d with local changes, from the schematic with the extracted bank |
| fast_mid | ff, 1.26 V, 32 C | 17, 26 | benches/kelso_bench.py model at fast_mid on commit 4ba84d2 with local changes, from the schematic with the extracted bank |
| fast_warm | ff, 1.26 V, 70 C | 17, 25 | benches/kelso_bench.py model at fast_warm on commit e9c872d with local changes, from the schematic with the extracted bank |
| fast_hot | ff, 1.26 V, 105 C | 17, 25 | benches/kelso_bench.py model at fast_hot on commit f16c624 with local changes, from the schematic with the extracted bank |

Each process is read between the temperatures at which its fit succeeded, linearly, tuning curves and pump table included. Where a held code's tuning curve was not measured at a temperature, the fit scales the nearest measured code's curve to that code's frequency at VHOLD.

Each ramp starts in lock at the temperature of storage, runs 2,000 reference periods there, and then moves the temperature by an equal step every period, 145 C over 40,000 periods (0.29 C/us). A die drifts about a million times slower, and the loop of about 4 MHz follows a change within a microsecond, so the ramp is quasi-static. The check at twice the rate shows whether a result depends on the rate, and the worst FB - REF error shows the lag against the PHASE_OK window of about 0.5 ns. The loss-of-lock rules are those of the logic: the FB count since lock off by two from the REF count, or PHASE_OK failing four cycles in a row.

The table gives the codes that the bank search stored in each fit's cold-lock case (with the model's nearest code at VHOLD in brackets), the VCTRL that lock needs at the temperature of storage and at the far end, where that leaves the control window of 0.3 V to vdd - 0.3 V, and where a loss-of-lock rule fires in the ramp. Past the control window the model extends the tuning curves straight and holds the pump current of the window's ends, so a loss of lock there is only as good as that extension.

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

VCTRL that lock needs, in volts, every 5 C from the temperature at which the code was stored:

- ss, code 11 for 2.40 GHz stored at -40 C: -40 C: 0.562, -35 C: 0.560, -30 C: 0.558, -25 C: 0.556, -20 C: 0.554, -15 C: 0.552, -10 C: 0.550, -5 C: 0.548, 0 C: 0.546, 5 C: 0.545, 10 C: 0.544, 15 C: 0.543, 20 C: 0.542, 25 C: 0.541, 30 C: 0.540, 35 C: 0.540, 40 C: 0.540, 45 C: 0.540, 50 C: 0.540, 55 C: 0.540, 60 C: 0.540, 65 C: 0.540, 70 C: 0.540, 75 C: 0.541, 80 C: 0.542, 85 C: 0.543, 90 C: 0.544, 95 C: 0.545, 100 C: 0.546, 105 C: 0.547.
- ss, code 4 for 2.48 GHz stored at -40 C: -40 C: 0.530, -35 C: 0.528, -30 C: 0.527, -25 C: 0.525, -20 C: 0.524, -15 C: 0.522, -10 C: 0.521, -5 C: 0.519, 0 C: 0.517, 5 C: 0.517, 10 C: 0.516, 15 C: 0.516, 20 C: 0.515, 25 C: 0.515, 30 C: 0.515, 35 C: 0.515, 40 C: 0.515, 45 C: 0.515, 50 C: 0.516, 55 C: 0.516, 60 C: 0.517, 65 C: 0.517, 70 C: 0.518, 75 C: 0.519, 80 C: 0.520, 85 C: 0.522, 90 C: 0.523, 95 C: 0.524, 100 C: 0.526, 105 C: 0.527.
- ss, code 11 for 2.40 GHz stored at 105 C: 105 C: 0.547, 100 C: 0.546, 95 C: 0.545, 90 C: 0.544, 85 C: 0.543, 80 C: 0.542, 75 C: 0.541, 70 C: 0.540, 65 C: 0.540, 60 C: 0.540, 55 C: 0.540, 50 C: 0.540, 45 C: 0.540, 40 C: 0.540, 35 C: 0.540, 30 C: 0.540, 25 C: 0.541, 20 C: 0.542, 15 C: 0.543, 10 C: 0.544, 5 C: 0.545, 0 C: 0.546, -5 C: 0.548, -10 C: 0.550, -15 C: 0.552, -20 C: 0.554, -25 C: 0.556, -30 C: 0.558, -35 C: 0.560, -40 C: 0.562.
- ss, code 4 for 2.48 GHz stored at 105 C: 105 C: 0.527, 100 C: 0.526, 95 C: 0.524, 90 C: 0.523, 85 C: 0.522, 80 C: 0.520, 75 C: 0.519, 70 C: 0.518, 65 C: 0.517, 60 C: 0.517, 55 C: 0.516, 50 C: 0.516, 45 C: 0.515, 40 C: 0.515, 35 C: 0.515, 30 C: 0.515, 25 C: 0.515, 20 C: 0.515, 15 C: 0.516, 10 C: 0.516, 5 C: 0.517, 0 C: 0.517, -5 C: 0.519, -10 C: 0.521, -15 C: 0.522, -20 C: 0.524, -25 C: 0.525, -30 C: 0.527, -35 C: 0.528, -40 C: 0.530.
- ff, code 26 for 2.40 GHz stored at -40 C: -40 C: 0.667, -35 C: 0.666, -30 C: 0.666, -25 C: 0.665, -20 C: 0.665, -15 C: 0.664, -10 C: 0.664, -5 C: 0.663, 0 C: 0.663, 5 C: 0.663, 10 C: 0.664, 15 C: 0.665, 20 C: 0.666, 25 C: 0.666, 30 C: 0.667, 35 C: 0.668, 40 C: 0.670, 45 C: 0.672, 50 C: 0.674, 55 C: 0.675, 60 C: 0.677, 65 C: 0.679, 70 C: 0.681, 75 C: 0.683, 80 C: 0.686, 85 C: 0.689, 90 C: 0.691, 95 C: 0.694, 100 C: 0.697, 105 C: 0.699.
- ff, code 17 for 2.48 GHz stored at -40 C: -40 C: 0.619, -35 C: 0.618, -30 C: 0.617, -25 C: 0.616, -20 C: 0.616, -15 C: 0.615, -10 C: 0.614, -5 C: 0.613, 0 C: 0.613, 5 C: 0.613, 10 C: 0.614, 15 C: 0.614, 20 C: 0.615, 25 C: 0.616, 30 C: 0.616, 35 C: 0.618, 40 C: 0.619, 45 C: 0.621, 50 C: 0.623, 55 C: 0.625, 60 C: 0.626, 65 C: 0.628, 70 C: 0.630, 75 C: 0.632, 80 C: 0.635, 85 C: 0.638, 90 C: 0.641, 95 C: 0.643, 100 C: 0.646, 105 C: 0.649.
- ff, code 25 for 2.40 GHz stored at 105 C: 105 C: 0.605, 100 C: 0.603, 95 C: 0.600, 90 C: 0.597, 85 C: 0.595, 80 C: 0.592, 75 C: 0.589, 70 C: 0.587, 65 C: 0.585, 60 C: 0.583, 55 C: 0.581, 50 C: 0.580, 45 C: 0.578, 40 C: 0.576, 35 C: 0.575, 30 C: 0.573, 25 C: 0.573, 20 C: 0.572, 15 C: 0.571, 10 C: 0.571, 5 C: 0.570, 0 C: 0.569, -5 C: 0.570, -10 C: 0.570, -15 C: 0.571, -20 C: 0.571, -25 C: 0.572, -30 C: 0.572, -35 C: 0.573, -40 C: 0.573.
- ff, code 17 for 2.48 GHz stored at 105 C: 105 C: 0.649, 100 C: 0.646, 95 C: 0.643, 90 C: 0.641, 85 C: 0.638, 80 C: 0.635, 75 C: 0.632, 70 C: 0.630, 65 C: 0.628, 60 C: 0.626, 55 C: 0.625, 50 C: 0.623, 45 C: 0.621, 40 C: 0.619, 35 C: 0.618, 30 C: 0.616, 25 C: 0.616, 20 C: 0.615, 15 C: 0.614, 10 C: 0.614, 5 C: 0.613, 0 C: 0.613, -5 C: 0.613, -10 C: 0.614, -15 C: 0.615, -20 C: 0.616, -25 C: 0.616, -30 C: 0.617, -35 C: 0.618, -40 C: 0.619.
