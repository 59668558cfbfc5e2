#!/usr/bin/env python3
"""Model against a recorded transistor loop on a phase step."""

import argparse
import csv
import math
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kelso import measure  # noqa: E402
from model import loop  # noqa: E402
from model.parameters import Parameters  # noqa: E402

SETTLING_SHARE = 0.02
SETTLING_FLOOR_S = 2e-12
NOTES_BEGIN = ".. model comparison, written by model/compare.py"
NOTES_END = ".. end of the model comparison"


def read_record(path):
    """Reference-edge times and FB - REF, both in seconds, from a two-column CSV.

    Lines starting with # and one header line of names are skipped. Every other
    line must hold two finite numbers, and times must rise.
    """
    times, errors = [], []
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.reader(handle), 1):
            if not row or row[0].lstrip().startswith("#"):
                continue
            if not times and not any(_is_number(cell) for cell in row):
                continue
            try:
                time, error = (float(cell) for cell in row)
            except ValueError as failure:
                raise ValueError(f"{path}:{number}: not two numbers: {row}") from failure
            if not (math.isfinite(time) and math.isfinite(error)):
                raise ValueError(f"{path}:{number}: non-finite value")
            times.append(time)
            errors.append(error)
    if len(times) < 16:
        raise ValueError(f"{path} holds {len(times)} reference edges, fewer than 16")
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: times do not rise")
    return times - times[0], np.array(errors)


def record_header(path):
    """The record's '# name = value' lines, such as the code and VCTRL that the run started from."""
    header = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") and "=" in line:
            name, _, value = line[1:].partition("=")
            header[name.strip()] = value.strip()
    return header


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def overshoot_pct(errors):
    """Largest swing past the final value, against the step, as a percentage of the step."""
    errors = np.asarray(errors, dtype=float)
    step = errors[0]
    if step == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("the step must be non-zero and every error finite")
    final = errors[-max(errors.size // 4, 2):].mean()
    beyond = -(errors - final) * np.sign(step)
    return 100.0 * max(float(beyond.max()), 0.0) / abs(step)


def settling_s(times, errors):
    band = max(SETTLING_SHARE * abs(errors[0]), SETTLING_FLOOR_S)
    return measure.settling_time(times, errors, 0.0, band)


def paragraph(fit_origin, record_origin, results, errors):
    """One comparison as a sentence group of the design notes."""
    (record_overshoot, record_settling), (model_overshoot, model_settling) = results["record"], results["model"]
    return (f"The model ran the recorded whole transistor loop's phase step ({record_origin}) with the fit "
            f"whose origin reads: {fit_origin.rstrip('.')}. It overshot by {model_overshoot:.1f}% against the "
            f"record's {record_overshoot:.1f}%, {errors['overshoot']:.1f}% apart, and settled to 2% in "
            f"{model_settling * 1e9:.1f} ns against {record_settling * 1e9:.1f} ns, {errors['settling']:.1f}% "
            f"apart.")


def notes_block(paragraphs):
    """The comparisons as design notes between their two markers, a paragraph each."""
    paragraphs = list(paragraphs) + ["``make model`` rewrites these paragraphs."]
    body = "\n\n".join(textwrap.fill(text, width=100, initial_indent="   ", subsequent_indent="   ")
                        for text in paragraphs)
    return "\n".join([NOTES_BEGIN, "", "Model against the recorded whole loop", body, "", NOTES_END]) + "\n"


def write_notes(path, block):
    """Replace the marked comparison in the notes, or add it at their end."""
    text = Path(path).read_text()
    begin, end = text.find(NOTES_BEGIN), text.find(NOTES_END)
    if (begin < 0) != (end < 0) or end < begin:
        raise ValueError(f"{path} holds only one of the comparison's markers, or them in the wrong order")
    if begin < 0:
        text = text.rstrip("\n") + "\n\n" + block
    else:
        text = text[:begin] + block + text[end + len(NOTES_END) + 1:]
    Path(path).write_text(text)


def compare(fit_path, record_path, divide=30, code=None, vctrl=None):
    """Overshoot (%) and settling (s) of the record and the model, and their errors in %."""
    params = Parameters.from_json(fit_path)
    times, errors = read_record(record_path)
    header = record_header(record_path)
    divide = int(header.get("divide", divide))
    code = code if code is not None else header.get("code")
    code = int(code) if code is not None else loop.stored_code(params, divide)
    # Start the model in its own lock, as the record starts in the transistor loop's. The
    # record's VCTRL lies where the transistor oscillator is on frequency, which is a few
    # hundred ppm off the model's curve, so starting the model there adds a ramp to its step.
    vctrl = vctrl if vctrl is not None else loop.lock_vctrl(params, code, divide)
    print(f"compare: {record_path} at {params.corner}: {len(times)} edges, step {errors[0] * 1e9:.3f} ns, "
          f"code {code}, model from VCTRL {vctrl:.4f} V, record from {header.get('vctrl', 'an unstated VCTRL')}",
          file=sys.stderr)
    model = loop.step_response(params, code, divide, vctrl, vctrl, errors[0], len(times))
    results = {}
    for name, (t, e) in (("record", (times, errors)), ("model", (model.times, model.errors))):
        results[name] = (overshoot_pct(e), settling_s(t, e))
    (record_overshoot, record_settling), (model_overshoot, model_settling) = results["record"], results["model"]
    apart = {}
    if record_overshoot > 0:
        apart["overshoot"] = 100 * abs(model_overshoot - record_overshoot) / record_overshoot
    if record_settling > 0:
        apart["settling"] = 100 * abs(model_settling - record_settling) / record_settling
    return params.origin, header.get("run", str(record_path)), results, apart


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", metavar="FIT RECORD",
                        help="a corner's fit, such as tests/cases/fit_typ.json, then a CSV of reference-edge time (s) "
                             "and FB - REF (s); more pairs may follow")
    parser.add_argument("--divide", type=int, default=30)
    parser.add_argument("--code", type=int, help="bank code (default: nearest the channel at VHOLD)")
    parser.add_argument("--vctrl", type=float, help="the model's VCTRL and C1 at the start (default: its lock point)")
    parser.add_argument("--notes", help="design notes to write the comparisons into, for example doc/design_notes.rst")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        print("compare: FAILED: give the fits and records in pairs, each fit followed by its record", file=sys.stderr)
        return 1

    # every pair must compare before the notes change
    paragraphs = []
    for fit_path, record_path in zip(args.pairs[::2], args.pairs[1::2]):
        try:
            fit_origin, record_origin, results, errors = compare(fit_path, record_path, args.divide, args.code,
                                                                 args.vctrl)
        except (OSError, ValueError, measure.MeasureError) as error:
            print(f"compare: FAILED on {fit_path} and {record_path}: {error}", file=sys.stderr)
            return 1
        for name, (overshoot, settling) in results.items():
            print(f"{name}_overshoot_pct = {overshoot:.4g}")
            print(f"{name}_settling_ns = {settling * 1e9:.4g}")
        for name, value in errors.items():
            print(f"{name}_error_pct = {value:.4g}")
        if len(errors) != 2:
            print(f"compare: FAILED: {record_path} has no overshoot or settling to compare with", file=sys.stderr)
            return 1
        paragraphs.append(paragraph(fit_origin, record_origin, results, errors))

    if args.notes:
        try:
            write_notes(args.notes, notes_block(paragraphs))
        except (OSError, ValueError) as error:
            print(f"compare: FAILED: {error}", file=sys.stderr)
            return 1
        print(f"compare: wrote the comparisons into {args.notes}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
