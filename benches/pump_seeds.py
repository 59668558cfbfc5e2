#!/usr/bin/env python3
"""Recorded mismatch run of the pump bench."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from kelso.common import spec_limit  # noqa: E402
from kelso.pump_mode import BRACKET_V  # noqa: E402

LIMIT_ROW = "static_phase"
FIGURES = {name: re.compile(rf"^{name}\s*=\s*(\S+)\s*$", re.M)
           for name in ("static_phase_ps", "static_phase_signed_ps", "pump_cpu_s")}


def progress(message):
    print(f"pump_seeds: {message}", file=sys.stderr, flush=True)


def sample_figures(log, points):
    """The signed static phase error at each bracket point, the worse magnitude and the CPU time of one
    sample's log."""
    text = log.read_text() if log.is_file() else ""
    found = {name: [float(value) for value in pattern.findall(text)] for name, pattern in FIGURES.items()}
    counts = {"static_phase_ps": 1, "static_phase_signed_ps": len(points), "pump_cpu_s": 1}
    wrong = [f"{len(found[name])} {name}" for name, count in counts.items() if len(found[name]) != count]
    if wrong:
        raise SystemExit(f"pump_seeds: {log} holds {', '.join(wrong)} lines")
    values = [value for name in FIGURES for value in found[name]]
    if not all(np.isfinite(values)):
        raise SystemExit(f"pump_seeds: {log} holds a non-finite figure")
    worst = max(abs(value) for value in found["static_phase_signed_ps"])
    if abs(found["static_phase_ps"][0] - worst) > 1e-3 * max(1.0, worst):
        raise SystemExit(f"pump_seeds: {log} gives {found['static_phase_ps'][0]} ps as the worse of "
                         f"{found['static_phase_signed_ps']}")
    return found


def failure_reason(log):
    """The bench's own failure line in a sample's log, if it wrote one."""
    text = log.read_text() if log.is_file() else ""
    found = re.search(r"FAILED: (.+)$", text, re.M)
    return found.group(1).strip() if found else ""


def statistics(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SystemExit("pump_seeds: statistics need two samples or more")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, mean + 3 * sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/kelso.toml", help="a configuration with the pump bench")
    parser.add_argument("--corners", default="typ,slow")
    parser.add_argument("--samples", type=int, default=50)
    parser.add_argument("--cores", type=int, default=1, help="samples at once, each on KELSO_WORKERS ngspice runs")
    parser.add_argument("--out", default="build/pump_seeds")
    parser.add_argument("--reuse", action="store_true",
                        help="read the samples already in the output folder instead of running them again")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    limit = spec_limit(LIMIT_ROW)
    points = [f"{volts:.2f}" for volts in BRACKET_V]
    rows = []
    summary = []
    failed = []

    for corner in args.corners.split(","):
        # run every sample through signoff
        folder = out / corner
        command = ["signoff", "sim", args.config, "pump", "--corner", corner, "--samples", str(args.samples),
                   "-j", str(args.cores), "--out", str(folder)]
        if args.reuse:
            progress(f"{corner}: reading the samples already in {folder}")
        else:
            progress(f"{corner}: {args.samples} samples, {args.cores} at once: {' '.join(command)}")
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=os.environ)
            (out / f"{corner}.log").parent.mkdir(parents=True, exist_ok=True)
            (out / f"{corner}.log").write_text(result.stdout + result.stderr)

        # read each sample's figures; a sample that gave none is kept as a failure
        magnitudes = {name: [] for name in points}
        signed = {name: [] for name in points}
        cpu = []
        misses = 0
        for sample in range(1, args.samples + 1):
            log = folder / "spec" / "pump" / f"{corner}_sample_{sample}" / "command.log"
            try:
                found = sample_figures(log, points)
            except SystemExit as error:
                reason = failure_reason(log) or str(error)
                failed.append([corner, sample, reason])
                misses += 1
                progress(f"{corner} sample {sample} failed: {reason}")
                continue
            cpu.append(found["pump_cpu_s"][0])
            for index, name in enumerate(points):
                value = found["static_phase_signed_ps"][index]
                magnitudes[name].append(abs(value))
                signed[name].append(value)
                rows.append([corner, sample, name, value, abs(value)])

        # summarise each bracket point and both together
        groups = {**{name: magnitudes[name] for name in points}, "both": sum(magnitudes.values(), [])}
        # The bound is taken on the signed error, |mean| + 3 sigma, since the error can fall on either side.
        for group, values in groups.items():
            mean, sigma, _ = statistics(values)
            signed_values = sum(signed.values(), []) if group == "both" else signed[group]
            signed_mean, signed_sigma, _ = statistics(signed_values)
            bound = abs(signed_mean) + 3 * signed_sigma
            summary.append([corner, group, len(values), misses, signed_mean, signed_sigma, bound, mean, sigma])
            print(f"{corner} {group}: signed mean {signed_mean:+.2f} ps, sigma {signed_sigma:.2f} ps, "
                  f"|mean| + 3 sigma {bound:.2f} ps (the {LIMIT_ROW} row's limit is {limit:g} ps); magnitude mean {mean:.2f} ps, "
                  f"sigma {sigma:.2f} ps ({len(values)} values)", flush=True)
        print(f"{corner}: {np.mean(cpu):.0f} s of CPU a sample, {np.sum(cpu) / 3600:.2f} CPU-hours", flush=True)

    # write the record
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "static_phase.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "sample", "vctrl_v", "static_phase_signed_ps", "static_phase_ps"])
        writer.writerows(rows)
    with open(out / "static_phase_summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vctrl_v", "values", "failed_samples", "signed_mean_ps", "signed_sigma_ps",
                         "abs_mean_plus_3sigma_ps", "magnitude_mean_ps", "magnitude_sigma_ps"])
        writer.writerows([[f"{v:.4g}" if isinstance(v, float) else v for v in row] for row in summary])
    with open(out / "failed_samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "sample", "reason"])
        writer.writerows(failed)
    progress(f"wrote {out / 'static_phase.csv'}, {out / 'static_phase_summary.csv'} and {out / 'failed_samples.csv'}")
    if failed:
        progress(f"{len(failed)} samples gave no figure, so the run fails")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
