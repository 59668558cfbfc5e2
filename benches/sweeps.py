#!/usr/bin/env python3
"""Long sweeps and their record."""

import argparse
import csv
import json
import math
import os
import re
import shutil
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from kelso.common import CHANNELS, WINDOW_MARGIN, revision, spec_limit  # noqa: E402
from model.loop import stored_code  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from model.temperature import Drift, needed_vctrl, ramp, window_exit  # noqa: E402

RECORDS = ROOT / "doc" / "sweeps"
REPORT = ROOT / "doc" / "sweeps.md"
BUILD = ROOT / "build" / "sweeps"
PYTHON = ".venv/bin/python"
CORNERS = ("typ", "slow", "fast")
SIGNOFF_CONFIG = "signoff/kelso.toml"
TEMPERATURE_CONFIG = "benches/temperature.toml"
WHOLE_FOLDER = ROOT / "build" / "signoff" / "whole_loop.sim.whole" / "spec" / "whole"
WHOLE_FIGURES = ("preset_code", "start_vctrl_v", "applied_step_ns", "settling_ns", "final_phase_ps", "lock_ppm",
                 "power_mw", "loop_cpu_s")
PUMP_SUMMARY = ROOT / "build" / "pump_seeds" / "static_phase_summary.csv"
PUMP_COLUMNS = ["corner", "vctrl_v", "values", "failed_samples", "signed_mean_ps", "signed_sigma_ps",
                "abs_mean_plus_3sigma_ps", "magnitude_mean_ps", "magnitude_sigma_ps"]
PUMP_SAMPLE_COLUMNS = ["corner", "sample", "vctrl_v", "static_phase_signed_ps", "static_phase_ps"]
PUMP_FAILED_COLUMNS = ["corner", "sample", "reason"]

# rows of the locked limits that the sweeps are read against
LOCK_ROW = "lock"
STATIC_PHASE_ROW = "static_phase"
COLD_LOCK_ROW = "cold_lock"

COLD_LOCK_SEEDS = 20
TEMPERATURE_STEP_C = 5.0
# 145 C in 40,000 reference periods (0.5 ms) is still quasi-static for a loop of about 4 MHz
RAMP_CYCLES = 40000
LEAD_CYCLES = 2000
SWEEPS = ("whole", "pump-seeds", "cold-lock", "temperature")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)
SEARCH = re.compile(r"channel ([01]): N (\d+), code (\d+) ")


class SweepError(RuntimeError):
    """A run or a record that a sweep cannot use."""


def progress(message):
    print(f"[{clock.strftime('%H:%M:%S')}] sweeps: {message}", file=sys.stderr, flush=True)


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Log figures

def figures(text):
    """Every `name = number` line of a log, as lists of values by name."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(float(value))
    return found


def one_figure(found, name, where):
    values = found.get(name, [])
    if len(values) != 1:
        raise SweepError(f"{where} printed {len(values)} {name} lines, not one")
    if not math.isfinite(values[0]):
        raise SweepError(f"{where} printed {name} = {values[0]}")
    return values[0]


def failure_reason(text, exit_code):
    """The line of a log that says why a run failed."""
    for pattern in (r"AssertionError: (.+)", r"FAILED: (.+)", r"Error: (.+)"):
        found = re.findall(pattern, text)
        if found:
            return found[0].strip().replace(f"{ROOT}/", "")
    return f"exit {exit_code} with no failure line in its log"


def search_codes(text):
    """Codes that the bank search stored, by divide ratio, from a cold-lock log."""
    codes = {}
    for channel, divide, code in SEARCH.findall(text):
        if int(divide) in codes:
            raise SweepError(f"the log gives two stored codes for N = {divide}")
        codes[int(divide)] = int(code)
    wanted = sorted(divide for _, divide in CHANNELS.values())
    if sorted(codes) != wanted:
        raise SweepError(f"the log gives stored codes for N = {sorted(codes)}, not {wanted}")
    return codes


# Runs

def run_command(command, log, environment=None):
    """Run a command from the root, keep its output in log, and return the run's facts."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    progress(f"running {' '.join(command)} (log {relative(log)})")
    started = clock.strftime("%Y-%m-%d %H:%M:%S %Z")
    wall_start = clock.monotonic()

    # Wait for this child alone, so that its CPU time is its own when several run at once.
    with open(log, "w") as handle:
        child = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True,
                                 env={**os.environ, **(environment or {})})
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    facts = {"command": " ".join(f"{name}={value}" for name, value in (environment or {}).items())
                        + (" " if environment else "") + " ".join(command),
             "revision": revision(), "started": started, "wall_s": round(clock.monotonic() - wall_start, 1),
             "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "exit": child.returncode, "log": relative(log)}
    progress(f"exit {child.returncode} after {facts['wall_s']:.0f} s, {facts['cpu_s']:.0f} s of CPU")
    return facts


def fit_file(config, corner):
    return BUILD / "fits" / Path(config).stem / corner / "spec" / "model" / corner / "fit.json"


def fitted(config, corner, refit, workers):
    """Fit the loop model at one corner through signoff, each corner in a folder of its own.

    Without refit, the last fit that this script recorded for the corner is used again.
    """
    record = BUILD / "fits" / f"{Path(config).stem}_{corner}.json"
    if not refit and record.is_file():
        facts = json.loads(record.read_text())
        environment = facts.pop("environment", {})
        if environment:
            facts["command"] = " ".join(f"{name}={value}" for name, value in environment.items()) + " " + facts["command"]
        progress(f"{config} {corner}: the fit of {facts['started']} ({facts['revision']}) is used again")
        return facts
    folder = BUILD / "fits" / Path(config).stem / corner
    command = ["signoff", "sim", config, "model", "--corner", corner, "-j", "1", "--out", relative(folder)]
    facts = run_command(command, record.with_suffix(".log"), {"KELSO_WORKERS": str(workers)})
    facts["fit"] = relative(fit_file(config, corner))
    record.write_text(json.dumps(facts, indent=1) + "\n")
    return facts


def load_fit(facts):
    path = ROOT / facts["fit"]
    # signoff sim also exits 1 for a row that the model bench does not print yet (signoff/pending),
    # so the fit counts when this run wrote it; signoff empties the folder before each run.
    if facts["exit"] != 0 and not path.is_file():
        raise SweepError(f"the model fit failed (exit {facts['exit']}, see {facts['log']})")
    try:
        return Parameters.from_json(path)
    except (OSError, ValueError) as error:
        raise SweepError(f"fit {facts['fit']} cannot be used: {error}") from error


# Measurements

def cold_lock_summary(times, limit_us=None):
    """Seeds locked and within the limit, and the median and worst cold-lock time in us.

    A time of None is a seed that did not lock. Median and worst are None when none locked.
    """
    if not times:
        raise ValueError("no seeds to summarise")
    limit_us = spec_limit(COLD_LOCK_ROW) if limit_us is None else limit_us
    for value in times:
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value) or value <= 0):
            raise ValueError(f"cold-lock time {value!r} is not a positive number or None")
    locked = [float(value) for value in times if value is not None]
    return {"seeds": len(times), "locked": len(locked), "within_limit": sum(value <= limit_us for value in locked),
            "median_us": statistics.median(locked) if locked else None,
            "worst_us": max(locked) if locked else None}


def read_pump_csv(path, columns):
    """The rows under a pump record's header, each of the header's length."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no pump record {relative(path)}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != columns:
        raise SweepError(f"{path.name} has the header {rows[0] if rows else None}, not {columns}")
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise SweepError(f"{path.name} line {line} holds {len(row)} fields")
    return rows[1:]


def read_pump_summary(path):
    """Rows of the pump mismatch summary, with the worst bound over them."""
    path = Path(path)
    table = []
    for line, row in enumerate(read_pump_csv(path, PUMP_COLUMNS), start=2):
        entry = {"corner": row[0], "vctrl_v": row[1]}
        try:
            entry["values"] = int(row[2])
            entry["failed_samples"] = int(row[3])
            for name, value in zip(PUMP_COLUMNS[4:], row[4:]):
                entry[name] = float(value)
        except ValueError as error:
            raise SweepError(f"{path.name} line {line}: {error}") from error
        if not all(math.isfinite(entry[name]) for name in PUMP_COLUMNS[4:]):
            raise SweepError(f"{path.name} line {line} holds a non-finite figure")
        table.append(entry)
    if not table:
        raise SweepError(f"{path.name} holds no rows")
    worst = max(table, key=lambda entry: entry["abs_mean_plus_3sigma_ps"])
    return table, worst


def read_pump_samples(folder):
    """Every sample's signed static phase error at each bracket point, and the samples that gave none."""
    folder = Path(folder)
    samples = []
    for line, row in enumerate(read_pump_csv(folder / "static_phase.csv", PUMP_SAMPLE_COLUMNS), start=2):
        try:
            entry = {"corner": row[0], "sample": int(row[1]), "vctrl_v": row[2],
                     "static_phase_signed_ps": float(row[3]), "static_phase_ps": float(row[4])}
        except ValueError as error:
            raise SweepError(f"static_phase.csv line {line}: {error}") from error
        if not (math.isfinite(entry["static_phase_signed_ps"]) and math.isfinite(entry["static_phase_ps"])):
            raise SweepError(f"static_phase.csv line {line} holds a non-finite figure")
        samples.append(entry)
    try:
        failed = [{"corner": row[0], "sample": int(row[1]), "reason": row[2]}
                  for row in read_pump_csv(folder / "failed_samples.csv", PUMP_FAILED_COLUMNS)]
    except ValueError as error:
        raise SweepError(f"failed_samples.csv: {error}") from error
    return samples, failed


# Whole transistor loop

def whole_run(args, corner, channel):
    """One whole-loop run in a folder of its own, so that several can run at once."""
    out = BUILD / "whole" / f"{corner}_{channel}"
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", "benches/whole_loop.toml", "whole", "--corner", corner, "-j", "1",
               "--out", relative(out)]
    facts = run_command(command, BUILD / "whole" / f"{corner}_{channel}.log",
                        {"KELSO_WORKERS": str(args.workers), "KELSO_CHANNEL": channel})
    row = {"corner": corner, "channel_ghz": channel}
    try:
        row.update(whole_result(corner, facts, channel, out / "spec" / "whole" / corner))
    except SweepError as error:
        row["failure"] = str(error)
    return facts, row


def sweep_whole(args, record):
    record["source"] = "the transistors, schematic blocks with the extracted bank, in benches/kelso/whole.py"
    pairs = [(corner, channel) for corner in CORNERS for channel in ("2.40", "2.48")]
    with ThreadPoolExecutor(args.jobs) as pool:
        done = list(pool.map(lambda pair: whole_run(args, *pair), pairs))
    for facts, row in done:
        record["runs"].append(facts)
        record["results"].append(row)
    limit = spec_limit(LOCK_ROW)
    failed = [row for row in record["results"] if "failure" in row or row.get("lock_ppm", 0) > limit]
    record["status"] = "failed" if failed else "passed"
    record["summary"] = (f"{len(failed)} of {len(pairs)} runs failed or missed the specification's "
                         f"{limit:g} ppm" if failed else
                         f"every corner and channel held lock within the specification's {limit:g} ppm")


def whole_result(corner, facts, channel="2.40", source=None):
    """Keep a corner's log and phase record, and read its figures."""
    source = source or WHOLE_FOLDER / corner
    log = source / "command.log"
    text = log.read_text() if log.is_file() else ""
    if facts["exit"] != 0:
        raise SweepError(f"the whole loop exited with {facts['exit']}: "
                         + failure_reason(text + (ROOT / facts["log"]).read_text(), facts["exit"]))
    if not log.is_file():
        raise SweepError(f"no {relative(log)}")
    found = figures(text)
    result = {name: one_figure(found, name, relative(log)) for name in WHOLE_FIGURES}
    phase = source / "phase_record.csv"
    if not phase.is_file():
        raise SweepError(f"no {relative(phase)}")
    kept = RECORDS / f"whole_{corner}_{channel}_phase.csv"
    RECORDS.mkdir(parents=True, exist_ok=True)
    (BUILD / "whole").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(phase, kept)
    shutil.copyfile(log, BUILD / "whole" / f"{corner}_{channel}_command.log")
    result["phase_record"] = relative(kept)
    return result


# Pump mismatch

def existing_pump_run(checkout):
    """The facts of a pump mismatch run already made in another checkout, from its own log."""
    folder = Path(checkout) / "build" / "pump_seeds"
    log = folder / "run.log"
    if not log.is_file():
        raise SweepError(f"no {log}: keep the output of benches/pump_seeds.py there")
    text = log.read_text()
    command = re.search(r"^command: (.+)$", text, re.M)
    # a corner read twice counts once
    hours = dict(re.findall(r"^(\w+): \d+ s of CPU a sample, ([0-9.]+) CPU-hours$", text, re.M))
    hours = [float(value) for value in hours.values()]
    if command is None or not hours:
        raise SweepError(f"{log} names no command or no CPU time")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=checkout, capture_output=True, text=True)
    if head.returncode != 0:
        raise SweepError(f"{checkout} is no git checkout")

    # take the start from the first sample's command file and the end from the summary
    commands = sorted(folder.glob("*/spec/pump/*/command.log.cmd"), key=lambda path: path.stat().st_mtime)
    summary = folder / "static_phase_summary.csv"
    if not commands or not summary.is_file():
        raise SweepError(f"{folder} holds no sample command files or no summary")
    start, end = commands[0].stat().st_mtime, summary.stat().st_mtime
    exit_line = re.search(r"^exit: (\d+)$", text, re.M)
    return {"command": f"{command.group(1)} (in {checkout})", "revision": f"commit {head.stdout.strip()}",
            "started": clock.strftime("%Y-%m-%d %H:%M:%S UTC", clock.gmtime(start)),
            "wall_s": round(end - start, 1), "cpu_s": round(3600 * sum(hours), 1),
            "exit": int(exit_line.group(1)) if exit_line else 0, "log": str(log)}


def sweep_pump_seeds(args, record):
    record["source"] = "the transistors, schematic blocks with the extracted bank, in the pump bench under mismatch"
    if args.existing:
        facts = existing_pump_run(args.existing)
        summary = Path(args.existing) / "build" / "pump_seeds" / "static_phase_summary.csv"
    else:
        PUMP_SUMMARY.unlink(missing_ok=True)
        facts = run_command(["make", "pump-seeds", f"SEED_CORES={args.seed_cores}"], BUILD / "pump_seeds.log",
                            {"KELSO_WORKERS": str(args.workers)})
        summary = PUMP_SUMMARY
    record["runs"].append(facts)
    if facts["exit"] != 0 and not summary.is_file():
        raise SweepError(f"make pump-seeds exited with {facts['exit']}: "
                         + failure_reason((ROOT / facts["log"]).read_text(), facts["exit"]))
    table, worst = read_pump_summary(summary)
    record["results"] = table
    record["samples"], record["failed"] = read_pump_samples(summary.parent)
    bound = worst["abs_mean_plus_3sigma_ps"]
    misses = {row["corner"]: row["failed_samples"] for row in table if row["failed_samples"]}
    limit = spec_limit(STATIC_PHASE_ROW)
    record["status"] = "passed" if bound <= limit and not misses else "failed"
    record["summary"] = (f"the worst |mean| + 3 sigma of the signed static phase error is {bound:.2f} ps "
                         f"({worst['corner']}, VCTRL {worst['vctrl_v']} V) against the specification's "
                         f"{limit:g} ps")
    if misses:
        record["summary"] += ", over the samples that gave a figure; " + ", ".join(
            f"{count} sample{'s' if count > 1 else ''} at {corner}" for corner, count in misses.items()) + \
            " gave none, so the sweep failed"


# Cold lock over seeds

def sweep_cold_lock(args, record):
    record["source"] = ("the RTL of the logic closed around the loop model, which is fitted to the schematic "
                        "blocks with the extracted core, varactor and bank at each corner")
    failed = []
    for corner in CORNERS:
        fit_run = fitted(SIGNOFF_CONFIG, corner, args.refit, args.workers)
        record["runs"].append(fit_run)
        row = {"corner": corner, "fit": fit_run["fit"]}
        record["results"].append(row)
        try:
            params = load_fit(fit_run)
        except SweepError as error:
            row["failure"] = str(error)
            failed.append(corner)
            continue
        row["fit_origin"] = params.origin
        own = ROOT / Path(fit_run["fit"]).parent / "command.log"
        found = figures(own.read_text()) if own.is_file() else {}
        if len(found.get("cold_lock_us", [])) == 1:
            row["unseeded_us"] = found["cold_lock_us"][0]

        # Run each seed on its own
        seeds, wall, cpu = [], 0.0, 0.0
        started = clock.strftime("%Y-%m-%d %H:%M:%S %Z")
        for seed in range(args.seeds):
            command = [PYTHON, "logic/bench.py", "cold-lock", "--fit", fit_run["fit"], "--seed", str(seed)]
            facts = run_command(command, BUILD / "cold_lock" / corner / f"seed{seed:02d}.log")
            wall, cpu = wall + facts["wall_s"], cpu + facts["cpu_s"]
            text = (ROOT / facts["log"]).read_text()
            entry = {"seed": seed, "exit": facts["exit"], "wall_s": facts["wall_s"], "cpu_s": facts["cpu_s"]}
            try:
                if facts["exit"] != 0:
                    raise SweepError(failure_reason(text, facts["exit"]))
                entry["cold_lock_us"] = one_figure(figures(text), "cold_lock_us", facts["log"])
            except SweepError as error:
                entry["failure"] = str(error)
            seeds.append(entry)
        record["runs"].append({"command": f"{PYTHON} logic/bench.py cold-lock --fit {fit_run['fit']} "
                                          f"--seed SEED, for SEED from 0 to {args.seeds - 1}, one after another",
                               "revision": revision(), "started": started, "wall_s": round(wall, 1),
                               "cpu_s": round(cpu, 1), "exit": max(entry["exit"] for entry in seeds),
                               "log": relative(BUILD / "cold_lock" / corner)})
        row.update(cold_lock_summary([entry.get("cold_lock_us") for entry in seeds]))
        row["seed_results"] = seeds
        if row["within_limit"] < row["seeds"]:
            failed.append(corner)
        progress(f"{corner}: {row['locked']} of {row['seeds']} seeds locked, {row['within_limit']} within "
                 f"{spec_limit(COLD_LOCK_ROW):g} us, median {row['median_us']}, worst {row['worst_us']} us")
    record["status"] = "failed" if failed else "passed"
    record["summary"] = (f"at {', '.join(failed)} a fit failed or a seed did not lock within the specification's "
                         f"{spec_limit(COLD_LOCK_ROW):g} us" if failed else
                         f"every seed at every corner locked within the specification's {spec_limit(COLD_LOCK_ROW):g} us")


# Temperature ramp

def temperature_corners():
    """Process, supply and temperature of each corner of the temperature configuration."""
    with open(ROOT / TEMPERATURE_CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = {entry["name"]: (entry["process"], float(entry["vdd"]), float(entry["temp"]))
               for entry in config.get("corner", [])}
    if not corners:
        raise SweepError(f"{TEMPERATURE_CONFIG} lists no corners")
    return corners


def sweep_temperature(args, record):
    record["source"] = ("the loop model, fitted to the schematic blocks with the extracted bank at each "
                        "temperature corner of benches/temperature.toml")
    corners = temperature_corners()
    fits, runs, failed = {}, {}, []
    for name in corners:
        runs[name] = fitted(TEMPERATURE_CONFIG, name, args.refit, args.workers)
        record["runs"].append(runs[name])
        try:
            fits[name] = load_fit(runs[name])
        except SweepError as error:
            failed.append(name)
            progress(f"{name}: {error}")
    record["ramp_cycles"] = args.ramp_cycles
    record["lead_cycles"] = LEAD_CYCLES
    record["fits"] = {name: {"process": process, "vdd": vdd, "temp_c": temp,
                             "origin": fits[name].origin if name in fits else None,
                             "measured_codes": sorted(fits[name].tuning) if name in fits else None,
                             "failure": None if name in fits else failure_reason(
                                 (ROOT / runs[name]["log"]).read_text(), runs[name]["exit"])}
                      for name, (process, vdd, temp) in corners.items()}

    # Interpolate each process between the temperatures that were fitted
    processes = {}
    for name, (process, vdd, temp) in corners.items():
        processes.setdefault(process, {"all": [], "fitted": {}})["all"].append(temp)
        if name in fits:
            processes[process]["fitted"][temp] = name
    missed = []
    started = clock.strftime("%Y-%m-%d %H:%M:%S %Z")
    wall, cpu = clock.monotonic(), clock.process_time()
    for process, group in processes.items():
        names = group["fitted"]
        if not names or min(names) > min(group["all"]) or max(names) < max(group["all"]):
            progress(f"{process}: no fit at one end of the range, so no ramp")
            continue
        drift = Drift({temp: fits[name] for temp, name in names.items()})
        low, high = min(names), max(names)
        window = (WINDOW_MARGIN, drift.vdd - WINDOW_MARGIN)
        for calibrated, other in ((low, high), (high, low)):
            calibration = names[calibrated]
            log = ROOT / Path(runs[calibration]["fit"]).parent / "cold_lock.log"
            if not log.is_file():
                raise SweepError(f"no search log {relative(log)} of the fit at {calibration}")
            codes = search_codes(log.read_text())
            for channel, (_, divide) in CHANNELS.items():
                row = ramp_row(drift, process, calibrated, other, channel, divide, codes[divide], names, fits,
                               window, args.ramp_cycles)
                row["interpolated_from_c"] = sorted(names)
                record["results"].append(row)
                if row["window_exit_c"] is not None or row["lost_at_c"] is not None:
                    missed.append(row)
    record["runs"].append({"command": f"{PYTHON} benches/sweeps.py temperature, its ramps in the model",
                           "revision": revision(), "started": started, "wall_s": round(clock.monotonic() - wall, 1),
                           "cpu_s": round(clock.process_time() - cpu, 1), "exit": 0})
    parts = []
    if failed:
        parts.append(f"the fits at {', '.join(failed)} failed")
    if missed:
        parts.append(f"{len(missed)} of {len(record['results'])} held codes leave the control window or lose lock "
                     f"within -40 to 105 C")
    elif record["results"]:
        parts.append("every held code stays within the control window and in lock from -40 to 105 C")
    record["status"] = "failed" if failed or missed or not record["results"] else "passed"
    record["summary"] = ", and ".join(parts) if parts else "no ramp was run"


def ramp_row(drift, process, calibrated, other, channel, divide, code, names, fits, window, cycles):
    """Needed VCTRL across the range and the ramp of one stored code, with its check at twice the rate."""
    started, cpu = clock.monotonic(), clock.process_time()
    drift.set(calibrated)
    row = {"process": process, "vdd": drift.vdd, "calibrated_c": calibrated, "channel_ghz": channel,
           "divide": divide, "code": code, "model_code": stored_code(drift, divide),
           "curve_measured_at_c": sorted(temp for temp, name in names.items() if code in fits[name].tuning)}
    count = int(round(abs(other - calibrated) / TEMPERATURE_STEP_C))
    grid = [float(t) for t in np.linspace(calibrated, other, count + 1)]
    volts = [needed_vctrl(drift, code, divide, temperature) for temperature in grid]
    row["needed_vctrl"] = [[t, None if v is None else round(v, 4)] for t, v in zip(grid, volts)]
    crossing = window_exit(grid, volts, *window)
    row["window_exit_c"], row["window_exit_side"] = (None, None) if crossing is None else crossing
    progress(f"{process} {channel} GHz, code {code} stored at {calibrated:g} C: VCTRL "
             + ", ".join("past the rails" if v is None else f"{v:.3f}" for v in (volts[0], volts[-1]))
             + f" V from {calibrated:g} to {other:g} C, window left at {row['window_exit_c']}")
    for label, length in (("ramp", cycles), ("check", cycles // 2)):
        result = ramp(drift, code, divide, calibrated, other, length, LEAD_CYCLES)
        errors = result.errors[np.isfinite(result.errors)]
        outcome = {"cycles": length, "rate_c_per_us": abs(other - calibrated) / (length * drift.ref_period_s * 1e6),
                   "lost_at_c": result.lost_at, "rule": None if result.loss is None else result.loss[1],
                   "vctrl_at_end": round(float(result.vctrl[-1]), 4),
                   "worst_error_ps": round(float(np.max(np.abs(errors))) * 1e12, 2) if errors.size else None}
        row[label] = outcome
        progress(f"  {label} over {length} periods: " + ("stays in lock" if result.loss is None else
                 f"{result.loss[1]} rule fires at {result.lost_at:.1f} C, VCTRL {result.vctrl[-1]:.3f} V"))
    row["lost_at_c"] = row["ramp"]["lost_at_c"]
    row["wall_s"] = round(clock.monotonic() - started, 1)
    row["cpu_s"] = round(clock.process_time() - cpu, 1)
    return row


# Records

def record_path(sweep):
    return RECORDS / f"{sweep.replace('-', '_')}.json"


def run_sweep(sweep, args):
    """Run one sweep and write its record, a failure too."""
    record = {"generator": f"benches/sweeps.py {sweep}", "status": "failed", "summary": "", "runs": [],
              "results": []}
    progress(f"sweep {sweep}")
    try:
        SWEEP_FUNCTIONS[sweep](args, record)
    except (SweepError, ValueError, OSError) as error:
        record["status"] = "failed"
        record["summary"] = f"the sweep stopped: {error}"
        progress(f"sweep {sweep} FAILED: {error}")
    RECORDS.mkdir(parents=True, exist_ok=True)
    record_path(sweep).write_text(json.dumps(record, indent=1) + "\n")
    progress(f"sweep {sweep}: {record['status']}, {record['summary']}; wrote {relative(record_path(sweep))}")
    return record["status"] == "passed"


def read_record(sweep):
    """A sweep's record, None when it is missing; a garbled one raises SweepError."""
    path = record_path(sweep)
    if not path.is_file():
        return None
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{relative(path)} is not valid JSON: {error}") from error
    if not isinstance(record, dict):
        raise SweepError(f"{relative(path)} holds no record")
    missing = [key for key in ("generator", "status", "summary", "runs", "results") if key not in record]
    if missing:
        raise SweepError(f"{relative(path)} lacks {', '.join(missing)}")
    if record["generator"] != f"benches/sweeps.py {sweep}":
        raise SweepError(f"{relative(path)} was written by {record['generator']!r}")
    if record["status"] not in ("passed", "failed"):
        raise SweepError(f"{relative(path)} has the status {record['status']!r}")
    if not isinstance(record["runs"], list) or not isinstance(record["results"], list):
        raise SweepError(f"{relative(path)} holds runs or results that are not lists")
    for run in record["runs"]:
        absent = [key for key in ("command", "revision", "started", "wall_s", "cpu_s", "exit") if key not in run]
        if absent:
            raise SweepError(f"{relative(path)} has a run without {', '.join(absent)}")
    return record


SWEEP_FUNCTIONS = {"whole": sweep_whole, "pump-seeds": sweep_pump_seeds, "cold-lock": sweep_cold_lock,
                   "temperature": sweep_temperature}


# Report

TITLES = {
    "whole": "Whole transistor loop at the three corners",
    "pump-seeds": "Pump mismatch over 50 seeds",
    "cold-lock": "Cold lock over 20 seeds",
    "temperature": "Temperature ramp after calibration",
}
MAKES = {
    "whole": "the whole transistor loop (the whole bench of `make loop`) at typ, slow and fast on both "
             "channels, 60 to 100 minutes a run",
    "pump-seeds": "the pump bench over 50 fixed mismatch seeds at typ and slow (`make pump-seeds`)",
    "cold-lock": "the cold-lock cases of the logic bench over 20 fixed seeds of bank spread and start phase, "
                 "around the model fitted at each corner",
    "temperature": "the model's loop with the codes stored at -40 and 105 C, each held across -40 to 105 C",
}


def number(value, digits=2):
    return "not run" if value is None else f"{value:.{digits}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def runs_table(record):
    rows = [[f"`{run['command']}`", run["revision"], run["started"], f"{run['wall_s']:.0f}", f"{run['cpu_s']:.0f}",
             run["exit"]] for run in record["runs"]]
    return table(["Command", "Commit", "Started", "Wall (s)", "CPU (s)", "Exit"], rows) if rows else []


def whole_lines(record):
    limit = spec_limit(LOCK_ROW)
    rows = []
    for row in record["results"]:
        if "not_run" in row:
            rows.append([row["corner"], row["channel_ghz"]] + ["not run"] * 6 + [row["not_run"]])
        elif "failure" in row:
            rows.append([row["corner"], row["channel_ghz"]] + [""] * 6 + [f"failed: {row['failure']}"])
        else:
            locked = row["lock_ppm"] <= limit
            rows.append([row["corner"], row["channel_ghz"], f"{int(row['preset_code'])}, {row['start_vctrl_v']:.3f}",
                         number(row["applied_step_ns"], 3), number(row["settling_ns"], 0),
                         number(row["final_phase_ps"], 1), number(row["lock_ppm"], 3), number(row["power_mw"], 2),
                         "locked" if locked else f"over {limit:g} ppm"])
    return table(["Corner", "Channel (GHz)", "Code, start VCTRL (V)", "Step (ns)", "Settling (ns)",
                  "Final phase (ps)", "Lock (ppm)", "Power (mW)", "Result"], rows)


def pump_lines(record):
    rows = [[row["corner"], row["vctrl_v"], row["values"], row["failed_samples"], number(row["signed_mean_ps"]),
             number(row["signed_sigma_ps"]), number(row["abs_mean_plus_3sigma_ps"])] for row in record["results"]]
    lines = table(["Corner", "VCTRL (V)", "Values", "Failed samples", "Signed mean (ps)", "Sigma (ps)",
                   "abs(mean) + 3 sigma (ps)"], rows)
    if record.get("failed"):
        lines += ["", "These samples gave no figure, so the sweep fails:", ""]
        lines += table(["Corner", "Sample", "Reason"], [[row["corner"], row["sample"], row["reason"]]
                                                        for row in record["failed"]])
    if record.get("samples"):
        points = sorted({row["vctrl_v"] for row in record["samples"]}, key=float)
        signed = {(row["corner"], row["sample"], row["vctrl_v"]): row["static_phase_signed_ps"]
                  for row in record["samples"]}
        keys = sorted({(row["corner"], row["sample"]) for row in record["samples"]},
                      key=lambda key: (CORNERS.index(key[0]) if key[0] in CORNERS else len(CORNERS), key[0], key[1]))
        rows = []
        for corner, sample in keys:
            values = [signed.get((corner, sample, volts)) for volts in points]
            found = [abs(value) for value in values if value is not None]
            rows.append([corner, sample] + [number(value) for value in values] + [number(max(found))])
        lines += ["", "Each sample's signed static phase error at the pins, in ps:", ""]
        lines += table(["Corner", "Sample"] + [f"At {volts} V" for volts in points] + ["Worse magnitude"], rows)
    return lines


def cold_lock_lines(record):
    rows = []
    for row in record["results"]:
        if "failure" in row:
            rows.append([row["corner"]] + [""] * 5 + [f"failed: {row['failure']}"])
            continue
        rows.append([row["corner"], f"{row['locked']} of {row['seeds']}", row["within_limit"],
                     number(row["median_us"]), number(row["worst_us"]), number(row.get("unseeded_us")),
                     row["fit_origin"]])
    limit = spec_limit(COLD_LOCK_ROW)
    lines = table(["Corner", "Seeds locked", f"Within {limit:g} us", "Median (us)", "Worst (us)",
                   "Without a seed (us)", "Fit"], rows)
    failures = [(row["corner"], entry) for row in record["results"] for entry in row.get("seed_results", [])
                if "failure" in entry or entry.get("cold_lock_us", 0) > limit]
    if failures:
        lines += ["", "These seeds failed or missed the limit:", ""]
        lines += table(["Corner", "Seed", "Result"], [
            [corner, entry["seed"], entry.get("failure") or f"{entry['cold_lock_us']:.2f} us"]
            for corner, entry in failures])
    return lines


def temperature_lines(record):
    fits = [[name, f"{fit['process']}, {fit['vdd']:g} V, {fit['temp_c']:g} C",
             "failed: " + fit["failure"] if fit["failure"] else ", ".join(str(code) for code in fit["measured_codes"]),
             fit["origin"] or ""] for name, fit in record.get("fits", {}).items()]
    lines = table(["Corner", "Process, supply, temperature", "Codes with a measured tuning curve", "Fit"], fits)
    cycles = record.get("ramp_cycles", 0)
    rates = sorted({round(row["ramp"]["rate_c_per_us"], 3) for row in record["results"]})
    lines += ["", "Each process is read between the temperatures at which its fit succeeded, linearly, tuning "
              "curves and pump table included. Where a held code's tuning curve was not measured at a "
              "temperature, the fit scales the nearest measured code's curve to that code's frequency at VHOLD.", "",
              f"Each ramp starts in lock at the temperature of storage, runs {record.get('lead_cycles', 0):,} "
              "reference periods "
              "there, and then "
              f"moves the temperature by an equal step every period, 145 C over {cycles:,} periods "
              f"({' and '.join(f'{rate:g}' for rate in rates)} C/us). "
              "A die drifts about a million times slower, and the loop of about 4 MHz follows a change within a "
              "microsecond, so the ramp is quasi-static. The check at twice the rate shows whether a result "
              "depends on the rate, and the worst FB - REF error shows the lag against the PHASE_OK window of "
              "about 0.5 ns. The loss-of-lock "
              "rules are those of the logic: the FB count since lock off by two from the REF count, or PHASE_OK "
              "failing four cycles in a row.", "",
              "The table gives the codes that the bank search stored in each fit's cold-lock case (with the "
              "model's nearest code at VHOLD in brackets), the VCTRL that lock needs at the temperature of "
              "storage and at the far end, where that leaves the control window of 0.3 V to vdd - 0.3 V, and "
              "where a loss-of-lock rule fires in the ramp. Past the control window the model extends the "
              "tuning curves straight and holds the pump current of the window's ends, so a loss of lock "
              "there is only as good as that extension.", ""]
    rows = []
    for row in record["results"]:
        ends = row["needed_vctrl"][0][1], row["needed_vctrl"][-1][1]
        leaves = ("stays inside" if row["window_exit_c"] is None else
                  f"{row['window_exit_side']} side at {row['window_exit_c']:.1f} C")
        outcome = ("stays in lock" if row["ramp"]["lost_at_c"] is None else
                   f"{row['ramp']['rule']} rule at {row['ramp']['lost_at_c']:.1f} C")
        check = ("stays in lock" if row["check"]["lost_at_c"] is None else
                 f"{row['check']['rule']} rule at {row['check']['lost_at_c']:.1f} C")
        measured = ", ".join(f"{t:g}" for t in row["curve_measured_at_c"]) or "none"
        rows.append([f"{row['process']}, {row['vdd']:g} V", f"{row['calibrated_c']:g}", row["channel_ghz"],
                     f"{row['code']} ({row['model_code']})", measured,
                     " to ".join("past a rail" if v is None else f"{v:.3f}" for v in ends), leaves, outcome, check,
                     f"{number(row['ramp']['worst_error_ps'])}, {number(row['check']['worst_error_ps'])}"])
    lines += table(["Process", "Stored at (C)", "Channel (GHz)", "Code (model's choice)", "Curve measured at (C)",
                   "VCTRL needed, stored to far end (V)", "Control window", "Ramp", "Ramp at twice the rate",
                   "Worst FB - REF, ramp and check (ps)"], rows)
    lines += ["", "VCTRL that lock needs, in volts, every 5 C from the temperature at which the code was stored:", ""]
    for row in record["results"]:
        points = ", ".join(f"{t:g} C: {'past a rail' if v is None else f'{v:.3f}'}" for t, v in row["needed_vctrl"])
        lines.append(f"- {row['process']}, code {row['code']} for {row['channel_ghz']} GHz stored at "
                     f"{row['calibrated_c']:g} C: {points}.")
    return lines


def report():
    """Write doc/sweeps.md from the records; an unreadable record fails the report after it is written."""
    lines = ["# Long sweeps", "",
             "`benches/sweeps.py report` wrote this file from the records in `doc/sweeps/`, so edit neither by hand. "
             "`make sweeps` runs every sweep and then this report. Each sweep lists the commands that made its "
             "record, the commit as they saw it, when they started by the machine's clock, and their wall and CPU "
             "time. A sweep with no record is marked as not run.", ""]
    unreadable = []
    for sweep in SWEEPS:
        lines += [f"## {TITLES[sweep]}", ""]
        try:
            record = read_record(sweep)
        except SweepError as error:
            unreadable.append(str(error))
            lines += [f"The record cannot be read ({error}), so this sweep's result is unknown.", ""]
            continue
        if record is None:
            lines += [f"Not run. This sweep has written no record (`{relative(record_path(sweep))}`) yet. It runs "
                      f"{MAKES[sweep]}. Type `make sweeps` or `benches/sweeps.py {sweep}` to run it.", ""]
            continue
        lines += [f"This sweep runs {MAKES[sweep]}. Its figures come from {record.get('source', 'an unnamed source')}. "
                  f"Result: {record['status']}, {record['summary']}.", ""]
        lines += runs_table(record) + [""]
        if record["results"]:
            lines += SECTION_LINES[sweep](record) + [""]
    REPORT.write_text("\n".join(lines).rstrip("\n") + "\n")
    progress(f"wrote {relative(REPORT)}")
    for message in unreadable:
        progress(f"FAILED: {message}")
    return not unreadable


SECTION_LINES = {"whole": whole_lines, "pump-seeds": pump_lines, "cold-lock": cold_lock_lines,
                 "temperature": temperature_lines}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="sweep", required=True)
    for sweep in SWEEPS + ("all",):
        command = commands.add_parser(sweep)
        command.add_argument("--workers", type=int, default=2, help="KELSO_WORKERS for each bench")
        if sweep in ("pump-seeds", "all"):
            command.add_argument("--seed-cores", type=int, default=1, help="pump samples at once")
        if sweep in ("whole", "all"):
            command.add_argument("--jobs", type=int, default=1, help="whole-loop runs at once, one core each")
        if sweep == "pump-seeds":
            command.add_argument("--existing", metavar="CHECKOUT",
                                 help="record the run that benches/pump_seeds.py made in that checkout, "
                                      "whose output and run.log lie in its build/pump_seeds")
        if sweep in ("cold-lock", "temperature", "all"):
            command.add_argument("--reuse-fits", dest="refit", action="store_false",
                                 help="use the last fits that this script recorded instead of fitting again")
        if sweep in ("cold-lock", "all"):
            command.add_argument("--seeds", type=int, default=COLD_LOCK_SEEDS)
        if sweep in ("temperature", "all"):
            command.add_argument("--ramp-cycles", type=int, default=RAMP_CYCLES)
    commands.add_parser("report")
    args = parser.parse_args(argv)
    if args.sweep == "report":
        return 0 if report() else 1
    if args.workers not in (1, 2):
        parser.error("--workers is 1 or 2")
    passed = True
    for sweep in SWEEPS if args.sweep == "all" else (args.sweep,):
        passed = run_sweep(sweep, args) and passed
    readable = report()
    return 0 if passed and readable else 1


if __name__ == "__main__":
    sys.exit(main())
