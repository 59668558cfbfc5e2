#!/usr/bin/env python3
"""Plots for the datasheet from a sign-off run's bench folders."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from deck import corners  # noqa: E402
from kelso import loop, measure  # noqa: E402
from kelso.common import CHANNELS, CODES, REF_PERIOD, revision  # noqa: E402
from kelso.spice import SimulationError, read_raw  # noqa: E402

FOLDER = re.compile(r"code(\d+)_v([0-9.]+)$")
FREQUENCY = re.compile(r"^freq_ghz = ([0-9.eE+-]+)", re.M)
SOURCE = "Schematic with the extracted bank"
CORNERS = ("typ", "slow", "fast")
DPI = 100
LARGEST_BYTES = 100_000


def note(figure, words):
    figure.text(0.01, 0.01, words + " Drawn by doc/plots.py.", fontsize=6)


def save(figure, output):
    figure.savefig(output, dpi=DPI)
    plt.close(figure)

    # Store the picture with a palette of its own colours, which keeps it to about a third of the size.
    with Image.open(output) as picture:
        small = picture.convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    small.save(output, optimize=True)
    size = output.stat().st_size
    print(f"plots: wrote {output} ({size // 1024} kB)", file=sys.stderr, flush=True)
    if size > LARGEST_BYTES:
        raise SimulationError(f"{output} is {size} bytes, over the {LARGEST_BYTES} of a datasheet plot")


def tuning_points(folder):
    """{code: [(VCTRL, GHz)]} from the oscillator runs in one bench folder."""
    points = {}
    for run in sorted((folder / "oscillator").glob("code*_v*")):
        match = FOLDER.search(run.name)
        log = (run / "run.log").read_text() if (run / "run.log").is_file() else ""
        value = FREQUENCY.search(log)
        if not match or not value:
            raise SimulationError(f"{run} holds no oscillator run with a frequency")
        points.setdefault(int(match[1]), []).append((float(match[2]), float(value[1])))
    if len(points) != CODES:
        raise SimulationError(f"{folder}/oscillator holds {len(points)} of the bank's {CODES} codes")
    return points


def tuning(spec, name, output):
    figure, panels = plt.subplots(1, len(CORNERS), figsize=(9.5, 3.6), sharey=True)
    for axes, corner in zip(panels, CORNERS):
        for code, curve in sorted(tuning_points(spec / "oscillator" / corner).items()):
            volts, ghz = zip(*sorted(curve))
            axes.plot(volts, ghz, color=plt.cm.viridis(code / (CODES - 1)), linewidth=0.7, marker=".", markersize=2)
        for channel in (2.40, 2.48):
            axes.axhline(channel, color="black", linestyle=":", linewidth=0.8)
        axes.set_title(f"{corner}, codes 0 (top) to 31", fontsize=9)
        axes.set_xlabel("VCTRL (V)")
    panels[0].set_ylabel("frequency (GHz)")
    note(figure, f"{SOURCE}, oscillator bench of the sign-off run of {name}.")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, output)


def settling(spec, corner, name, output):
    vdd = float(corners()[corner]["vdd"])
    first = (loop.REF_START_NS + 2 * REF_PERIOD * 1e9) * 1e-9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.5, 5), sharex=True)
    for channel in (loop.LOOP_CHANNEL,):
        waves = read_raw(spec / "loop" / corner / f"settle_{channel.replace('.', '_')}" / "settle.raw")
        found = loop.settle_figures(waves, float(waves["v(vctrl)"][0]), vdd, first, waves["time"][-1],
                                    loop.MEASURE_CYCLES)
        upper.plot(found["times"] * 1e9, found["errors"] * 1e12, marker=".", markersize=2, linewidth=0.7,
                   label=f"{channel} GHz, settles in {found['settling'] * 1e9:.0f} ns")
        step = max(1, waves["time"].size // 20000)
        lower.plot(waves["time"][::step] * 1e9, waves["v(vctrl)"][::step], linewidth=0.6, label=f"{channel} GHz")
    upper.set_ylabel("FB - REF (ps)")
    upper.set_title(f"Settling run from a phase step, {corner} corner", fontsize=10)
    upper.legend(fontsize=7)
    lower.set_ylabel("VCTRL (V)")
    lower.set_xlabel("time (ns)")
    lower.legend(fontsize=7)
    note(figure, f"{SOURCE}; fitted oscillator and divider. Loop bench of the sign-off run of {name}.")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, output)


def cycles(spec, corner, name, output):
    vdd = float(corners()[corner]["vdd"])
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6.5, 6.5), sharex=True)
    for channel in (loop.LOOP_CHANNEL,):
        folder = spec / "loop" / corner / f"cycles_{channel.replace('.', '_')}"
        log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
        lead = {key: float(value) for key, value in loop.LEAD.findall(log)}
        if "first_compared_s" not in lead:
            raise SimulationError(f"{folder}/run.log names no first compared edge")
        waves = read_raw(folder / "cycles.raw")
        time, first = waves["time"], lead["first_compared_s"]
        ref_edges = loop.edges(waves, "v(ref)", vdd)
        times, errors = measure.phase_errors(ref_edges[ref_edges > first - REF_PERIOD / 2],
                                             loop.edges(waves, "v(fb)", vdd))
        upper.plot(times * 1e9, errors * 1e12, marker="o", markersize=3, linewidth=0.8, label=f"{channel} GHz")
        shown = time > first - REF_PERIOD
        step = max(1, int(shown.sum()) // 3000)
        middle.plot(time[shown][::step] * 1e9, waves["v(vctrl)"][shown][::step], linewidth=0.4,
                    label=f"{channel} GHz")
        vc1 = waves["v(xpll.vc1)"][shown]
        lower.plot(time[shown][::step] * 1e9, (vc1[::step] - vc1[0]) * 1e3, linewidth=0.8, label=f"{channel} GHz")
    upper.set_ylabel("FB - REF (ps)")
    upper.set_title(f"Ten cycles of the whole transistor loop, {corner} corner", fontsize=10)
    upper.legend(fontsize=7)
    middle.set_ylabel("VCTRL (V)")
    lower.set_ylabel("C1 change (mV)")
    lower.set_xlabel("time (ns)")
    note(figure, f"{SOURCE}. Loop bench of the sign-off run of {name}.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "build/signoff/kelso",
                        help="the sign-off run folder of signoff/kelso.toml")
    parser.add_argument("name", nargs="?", help="the run's name, such as its commit (default: the tree's revision)")
    parser.add_argument("--corner", default="typ", help="corner of the loop plots")
    args = parser.parse_args(argv)
    name = args.name or revision()
    name = f"commit {name}" if re.fullmatch(r"[0-9a-f]{7,40}", name) else name
    spec, here = args.folder / "spec", Path(__file__).resolve().parent
    try:
        tuning(spec, name, here / "tuning_corners.png")
        settling(spec, args.corner, name, here / f"lock_settle_{args.corner}.png")
        cycles(spec, args.corner, name, here / f"lock_cycles_{args.corner}.png")
    except (SimulationError, measure.MeasureError, OSError) as error:
        print(f"plots: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
