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

This sweep runs the pump bench over 50 fixed mismatch seeds at typ and slow (`make pump-seeds`). Its figures come from the transistors, schematic blocks with the extracted bank, in the pump bench under mismatch. Result: passed, the worst |mean| + 3 sigma of the signed static phase error is 32.04 ps (slow, VCTRL 0.45 V) against the specification's 50 ps.

| Command | Commit | Started | Wall (s) | CPU (s) | Exit |
|---|---|---|---|---|---|
| `KELSO_WORKERS=1 taskset -c 2,3,6,7 .venv/bin/python benches/pump_seeds.py --corners typ,slow --samples 50 --cores 4 (in .)` | commit 3bcccd5 | 2026-12-24 00:55:55 UTC | 1266 | 4824 | 0 |

| Corner | VCTRL (V) | Values | Failed samples | Signed mean (ps) | Sigma (ps) | abs(mean) + 3 sigma (ps) |
|---|---|---|---|---|---|---|
| typ | 0.45 | 50 | 0 | -4.33 | 6.75 | 24.58 |
| typ | 0.75 | 50 | 0 | -3.28 | 7.02 | 24.33 |
| typ | both | 100 | 0 | -3.80 | 6.87 | 24.41 |
| slow | 0.45 | 50 | 0 | -5.95 | 8.70 | 32.04 |
| slow | 0.75 | 50 | 0 | -2.06 | 9.44 | 30.38 |
| slow | both | 100 | 0 | -4.01 | 9.24 | 31.72 |

Each sample's signed static phase error at the pins, in ps:

| Corner | Sample | At 0.45 V | At 0.75 V | Worse magnitude |
|---|---|---|---|---|
| typ | 1 | -10.22 | -9.69 | 10.22 |
| typ | 2 | -2.18 | -1.58 | 2.18 |
| typ | 3 | 6.43 | 6.93 | 6.93 |
| typ | 4 | -0.26 | 1.18 | 1.18 |
| typ | 5 | -12.56 | -11.28 | 12.56 |
| typ | 6 | -9.64 | -10.79 | 10.79 |
| typ | 7 | -9.80 | -8.44 | 9.80 |
| typ | 8 | -15.79 | -15.53 | 15.79 |
| typ | 9 | -7.30 | -6.30 | 7.30 |
| typ | 10 | -8.35 | -7.53 | 8.35 |
| typ | 11 | -8.51 | -6.96 | 8.51 |
| typ | 12 | 8.08 | 8.50 | 8.50 |
| typ | 13 | -10.16 | -8.77 | 10.16 |
| typ | 14 | -4.72 | -3.71 | 4.72 |
| typ | 15 | 2.56 | 3.49 | 3.49 |
| typ | 16 | -14.19 | -12.76 | 14.19 |
| typ | 17 | -3.62 | -2.18 | 3.62 |
| typ | 18 | 1.18 | 2.46 | 2.46 |
| typ | 19 | -2.20 | 0.64 | 2.20 |
| typ | 20 | 3.07 | 3.59 | 3.59 |
| typ | 21 | -13.09 | -12.25 | 13.09 |
| typ | 22 | -8.97 | -8.78 | 8.97 |
| typ | 23 | 1.24 | 0.51 | 1.24 |
| typ | 24 | -10.24 | -10.77 | 10.77 |
| typ | 25 | 0.60 | 1.23 | 1.23 |
| typ | 26 | 6.62 | 8.47 | 8.47 |
| typ | 27 | 5.17 | 6.95 | 6.95 |
| typ | 28 | 3.95 | 7.38 | 7.38 |
| typ | 29 | -3.77 | -2.55 | 3.77 |
| typ | 30 | -12.84 | -11.40 | 12.84 |
| typ | 31 | 9.21 | 9.76 | 9.76 |
| typ | 32 | -6.85 | -5.64 | 6.85 |
| typ | 33 | -1.43 | -0.94 | 1.43 |
| typ | 34 | -7.21 | -6.61 | 7.21 |
| typ | 35 | 3.87 | 5.47 | 5.47 |
| typ | 36 | -3.26 | -2.83 | 3.26 |
| typ | 37 | -11.84 | -12.12 | 12.12 |
| typ | 38 | -18.08 | -17.69 | 18.08 |
| typ | 39 | -3.73 | -3.90 | 3.90 |
| typ | 40 | -12.61 | -12.50 | 12.61 |
| typ | 41 | 3.59 | 4.74 | 4.74 |
| typ | 42 | -9.43 | -9.46 | 9.46 |
| typ | 43 | -0.95 | 0.77 | 0.95 |
| typ | 44 | -8.25 | -6.68 | 8.25 |
| typ | 45 | -5.81 | -2.70 | 5.81 |
| typ | 46 | 2.65 | 4.98 | 4.98 |
| typ | 47 | 1.38 | 3.07 | 3.07 |
| typ | 48 | -5.83 | -3.96 | 5.83 |
| typ | 49 | -6.50 | -3.52 | 6.50 |
| typ | 50 | -5.88 | -4.18 | 5.88 |
| slow | 1 | -11.69 | -9.31 | 11.69 |
| slow | 2 | -4.89 | -2.25 | 4.89 |
| slow | 3 | 8.39 | 13.32 | 13.32 |
| slow | 4 | 0.71 | 6.18 | 6.18 |
| slow | 5 | -19.34 | -15.11 | 19.34 |
| slow | 6 | -11.17 | -10.96 | 11.17 |
| slow | 7 | -11.75 | -7.06 | 11.75 |
| slow | 8 | -20.64 | -17.92 | 20.64 |
| slow | 9 | -6.66 | -2.34 | 6.66 |
| slow | 10 | -11.89 | -7.79 | 11.89 |
| slow | 11 | -10.31 | -5.38 | 10.31 |
| slow | 12 | 10.65 | 13.95 | 13.95 |
| slow | 13 | -15.07 | -10.72 | 15.07 |
| slow | 14 | -8.46 | -4.74 | 8.46 |
| slow | 15 | 3.65 | 7.21 | 7.21 |
| slow | 16 | -20.01 | -17.63 | 20.01 |
| slow | 17 | -5.11 | -0.56 | 5.11 |
| slow | 18 | 1.69 | 5.53 | 5.53 |
| slow | 19 | -1.93 | 3.81 | 3.81 |
| slow | 20 | 4.02 | 7.09 | 7.09 |
| slow | 21 | -18.07 | -16.81 | 18.07 |
| slow | 22 | -10.53 | -7.41 | 10.53 |
| slow | 23 | -1.46 | 1.23 | 1.46 |
| slow | 24 | -15.71 | -12.57 | 15.71 |
| slow | 25 | 0.92 | 5.18 | 5.18 |
| slow | 26 | 6.81 | 12.12 | 12.12 |
| slow | 27 | 6.84 | 12.14 | 12.14 |
| slow | 28 | 3.22 | 10.46 | 10.46 |
| slow | 29 | -8.30 | -4.49 | 8.30 |
| slow | 30 | -17.27 | -14.62 | 17.27 |
| slow | 31 | 9.63 | 15.19 | 15.19 |
| slow | 32 | -7.31 | -3.15 | 7.31 |
| slow | 33 | -1.22 | 2.95 | 2.95 |
| slow | 34 | -11.82 | -8.39 | 11.82 |
| slow | 35 | 2.78 | 6.96 | 6.96 |
| slow | 36 | -4.32 | 0.41 | 4.32 |
| slow | 37 | -14.00 | -10.75 | 14.00 |
| slow | 38 | -24.44 | -21.60 | 24.44 |
| slow | 39 | -7.00 | -5.45 | 7.00 |
| slow | 40 | -14.44 | -12.38 | 14.44 |
| slow | 41 | 5.94 | 11.16 | 11.16 |
| slow | 42 | -11.45 | -8.90 | 11.45 |
| slow | 43 | -1.84 | 2.04 | 2.04 |
| slow | 44 | -9.14 | -6.09 | 9.14 |
| slow | 45 | -6.14 | 0.66 | 6.14 |
| slow | 46 | 2.89 | 7.51 | 7.51 |
| slow | 47 | 1.36 | 5.77 | 5.77 |
| slow | 48 | -6.53 | -1.86 | 6.53 |
| slow | 49 | -8.33 | -2.99 | 8.33 |
| slow | 50 | -8.93 | -4.84 | 8.93 |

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
