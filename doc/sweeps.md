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

This sweep runs the pump bench over 50 fixed mismatch seeds at typ and slow (`make pump-seeds`). Its figures come from the transistors, schematic blocks with the extracted bank, in the pump bench under mismatch. Result: failed, the worst |mean| + 3 sigma of the signed static phase error is 59.02 ps (slow, VCTRL 0.75 V) against the specification's 50 ps.

| Command | Commit | Started | Wall (s) | CPU (s) | Exit |
|---|---|---|---|---|---|
| `KELSO_WORKERS=1 .venv/bin/python benches/pump_seeds.py --corners typ,slow --samples 50 --cores 3 (in /work/main)` | commit 1238c60 | 2026-12-22 05:25:22 UTC | 2133 | 6048 | 0 |

| Corner | VCTRL (V) | Values | Failed samples | Signed mean (ps) | Sigma (ps) | abs(mean) + 3 sigma (ps) |
|---|---|---|---|---|---|---|
| typ | 0.45 | 50 | 0 | -4.71 | 8.38 | 29.87 |
| typ | 0.75 | 50 | 0 | 3.91 | 10.38 | 35.05 |
| typ | both | 100 | 0 | -0.40 | 10.34 | 31.42 |
| slow | 0.45 | 50 | 0 | -8.16 | 12.30 | 45.06 |
| slow | 0.75 | 50 | 0 | 7.80 | 17.07 | 59.02 |
| slow | both | 100 | 0 | -0.18 | 16.84 | 50.69 |

Each sample's signed static phase error at the pins, in ps:

| Corner | Sample | At 0.45 V | At 0.75 V | Worse magnitude |
|---|---|---|---|---|
| typ | 1 | 1.31 | 18.56 | 18.56 |
| typ | 2 | -3.22 | 2.02 | 3.22 |
| typ | 3 | 0.25 | 11.78 | 11.78 |
| typ | 4 | 2.32 | 10.48 | 10.48 |
| typ | 5 | 2.15 | 9.18 | 9.18 |
| typ | 6 | -5.42 | 4.52 | 5.42 |
| typ | 7 | 4.99 | 12.30 | 12.30 |
| typ | 8 | 4.50 | 15.27 | 15.27 |
| typ | 9 | -3.78 | 0.97 | 3.78 |
| typ | 10 | -6.55 | 0.95 | 6.55 |
| typ | 11 | -5.76 | 3.60 | 5.76 |
| typ | 12 | -10.33 | -3.93 | 10.33 |
| typ | 13 | -1.17 | 8.17 | 8.17 |
| typ | 14 | -19.40 | -13.84 | 19.40 |
| typ | 15 | -2.38 | 8.37 | 8.37 |
| typ | 16 | -5.49 | 1.96 | 5.49 |
| typ | 17 | -11.80 | -2.84 | 11.80 |
| typ | 18 | 6.59 | 21.06 | 21.06 |
| typ | 19 | -11.57 | -1.73 | 11.57 |
| typ | 20 | -25.18 | -20.19 | 25.18 |
| typ | 21 | -22.00 | -13.74 | 22.00 |
| typ | 22 | 1.39 | 11.75 | 11.75 |
| typ | 23 | -5.81 | 1.48 | 5.81 |
| typ | 24 | -8.63 | -4.45 | 8.63 |
| typ | 25 | -6.82 | 2.07 | 6.82 |
| typ | 26 | -4.77 | -2.10 | 4.77 |
| typ | 27 | 2.14 | 9.08 | 9.08 |
| typ | 28 | -4.80 | 2.13 | 4.80 |
| typ | 29 | 1.98 | 14.58 | 14.58 |
| typ | 30 | -8.17 | -2.44 | 8.17 |
| typ | 31 | -12.75 | -7.96 | 12.75 |
| typ | 32 | -0.18 | 13.27 | 13.27 |
| typ | 33 | 2.93 | 14.12 | 14.12 |
| typ | 34 | -12.69 | -8.61 | 12.69 |
| typ | 35 | -14.96 | -7.43 | 14.96 |
| typ | 36 | -9.74 | 1.13 | 9.74 |
| typ | 37 | 0.72 | 6.35 | 6.35 |
| typ | 38 | -0.28 | 7.41 | 7.41 |
| typ | 39 | -14.38 | -5.84 | 14.38 |
| typ | 40 | 5.54 | 16.72 | 16.72 |
| typ | 41 | 3.13 | 13.56 | 13.56 |
| typ | 42 | 14.63 | 28.49 | 28.49 |
| typ | 43 | -7.41 | 2.59 | 7.41 |
| typ | 44 | -8.59 | 1.06 | 8.59 |
| typ | 45 | -10.41 | 2.19 | 10.41 |
| typ | 46 | -19.28 | -13.64 | 19.28 |
| typ | 47 | -4.72 | 1.73 | 4.72 |
| typ | 48 | 0.64 | 8.41 | 8.41 |
| typ | 49 | -15.21 | -9.96 | 15.21 |
| typ | 50 | 12.69 | 26.91 | 26.91 |
| slow | 1 | -0.52 | 30.91 | 30.91 |
| slow | 2 | -8.27 | 4.47 | 8.27 |
| slow | 3 | -0.89 | 17.59 | 17.59 |
| slow | 4 | -1.60 | 12.19 | 12.19 |
| slow | 5 | 2.63 | 17.11 | 17.11 |
| slow | 6 | -3.50 | 17.68 | 17.68 |
| slow | 7 | 6.64 | 24.36 | 24.36 |
| slow | 8 | 6.10 | 25.20 | 25.20 |
| slow | 9 | -6.49 | 4.74 | 6.49 |
| slow | 10 | -10.91 | 4.95 | 10.91 |
| slow | 11 | -10.63 | 9.13 | 10.63 |
| slow | 12 | -18.23 | -11.96 | 18.23 |
| slow | 13 | -7.83 | 7.30 | 7.83 |
| slow | 14 | -27.55 | -17.94 | 27.55 |
| slow | 15 | -6.43 | 13.92 | 13.92 |
| slow | 16 | -5.89 | 7.86 | 7.86 |
| slow | 17 | -18.88 | -5.11 | 18.88 |
| slow | 18 | 9.03 | 35.37 | 35.37 |
| slow | 19 | -15.29 | 1.02 | 15.29 |
| slow | 20 | -35.97 | -29.01 | 35.97 |
| slow | 21 | -33.26 | -19.00 | 33.26 |
| slow | 22 | -0.26 | 22.29 | 22.29 |
| slow | 23 | -13.40 | -0.22 | 13.40 |
| slow | 24 | -19.78 | -12.91 | 19.78 |
| slow | 25 | -14.87 | -1.21 | 14.87 |
| slow | 26 | -11.25 | -4.74 | 11.25 |
| slow | 27 | 0.74 | 15.17 | 15.17 |
| slow | 28 | -7.79 | 5.40 | 7.79 |
| slow | 29 | 1.54 | 21.25 | 21.25 |
| slow | 30 | -6.27 | 4.73 | 6.27 |
| slow | 31 | -15.99 | -6.42 | 15.99 |
| slow | 32 | 0.42 | 30.21 | 30.21 |
| slow | 33 | 3.54 | 25.89 | 25.89 |
| slow | 34 | -19.61 | -13.44 | 19.61 |
| slow | 35 | -24.10 | -9.98 | 24.10 |
| slow | 36 | -14.07 | 5.99 | 14.07 |
| slow | 37 | 1.23 | 18.48 | 18.48 |
| slow | 38 | -3.92 | 10.75 | 10.75 |
| slow | 39 | -21.76 | -8.43 | 21.76 |
| slow | 40 | 12.06 | 34.70 | 34.70 |
| slow | 41 | 6.35 | 26.10 | 26.10 |
| slow | 42 | 19.35 | 45.01 | 45.01 |
| slow | 43 | -13.95 | 4.01 | 13.95 |
| slow | 44 | -11.65 | 7.48 | 11.65 |
| slow | 45 | -19.20 | 2.82 | 19.20 |
| slow | 46 | -28.98 | -22.18 | 28.98 |
| slow | 47 | -9.10 | -0.81 | 9.10 |
| slow | 48 | -1.03 | 14.16 | 14.16 |
| slow | 49 | -24.72 | -17.34 | 24.72 |
| slow | 50 | 16.09 | 42.40 | 42.40 |

## Cold lock over 20 seeds

This sweep runs the cold-lock cases of the logic bench over 20 fixed seeds of bank spread and start phase, around the model fitted at each corner. Its figures come from the RTL of the logic closed around the loop model, which is fitted to the schematic blocks with the extracted bank at each corner. Result: passed, every seed at every corner locked within the specification's 100 us.

| Command | Commit | Started | Wall (s) | CPU (s) | Exit |
|---|---|---|---|---|---|
| `KELSO_WORKERS=2 signoff sim signoff/kelso.toml model --corner typ -j 1 --out build/sweeps/fits/kelso/typ` | commit 77e530e with local changes | 2026-12-23 20:35:52 UTC | 264 | 482 | 1 |
| `.venv/bin/python logic/bench.py cold-lock --fit build/sweeps/fits/kelso/typ/spec/model/typ/fit.json --seed SEED, for SEED from 0 to 19, one after another` | commit ddf5d72 with local changes | 2026-12-23 20:42:52 UTC | 301 | 339 | 0 |
| `KELSO_WORKERS=2 signoff sim signoff/kelso.toml model --corner slow -j 1 --out build/sweeps/fits/kelso/slow` | commit 877f8bc | 2026-12-23 20:47:53 UTC | 227 | 418 | 1 |
| `.venv/bin/python logic/bench.py cold-lock --fit build/sweeps/fits/kelso/slow/spec/model/slow/fit.json --seed SEED, for SEED from 0 to 19, one after another` | commit 877f8bc | 2026-12-23 20:51:40 UTC | 330 | 370 | 0 |
| `KELSO_WORKERS=2 signoff sim signoff/kelso.toml model --corner fast -j 1 --out build/sweeps/fits/kelso/fast` | commit 877f8bc | 2026-12-23 20:57:10 UTC | 229 | 416 | 1 |
| `.venv/bin/python logic/bench.py cold-lock --fit build/sweeps/fits/kelso/fast/spec/model/fast/fit.json --seed SEED, for SEED from 0 to 19, one after another` | commit 3e4b971 | 2026-12-23 21:00:59 UTC | 298 | 336 | 0 |

| Corner | Seeds locked | Within 100 us | Median (us) | Worst (us) | Without a seed (us) | Fit |
|---|---|---|---|---|---|---|
| typ | 20 of 20 | 20 | 91.58 | 91.58 | 91.58 | benches/kelso_bench.py model at typ on commit 77e530e with local changes, from the schematic with the extracted vco, varactor, bank |
| slow | 20 of 20 | 20 | 91.56 | 91.56 | 91.56 | benches/kelso_bench.py model at slow on commit 877f8bc, from the schematic with the extracted vco, varactor, bank |
| fast | 20 of 20 | 20 | 91.58 | 91.58 | 91.58 | benches/kelso_bench.py model at fast on commit 877f8bc, from the schematic with the extracted vco, varactor, bank |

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
