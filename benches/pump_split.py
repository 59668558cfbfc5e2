#!/usr/bin/env python3
"""Pump static phase by mismatch source."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from deck import DeckEnvironment, corners  # noqa: E402
from kelso.pump_mode import BRACKET_V, balance_figures  # noqa: E402
from kelso.spice import STDCELLS, SimulationError, run  # noqa: E402
from pump_seeds import statistics  # noqa: E402

DEVICE = re.compile(r"^(x\S+ .* sg13_lv_[np]mos .*)$", re.M | re.I)
HELD = ("none", "pump", "detector", "cells")
CELL = re.compile(r"\b(sg13g2_\w+)$", re.M)
# an instance of one of the project's subcircuits: a name that is neither a kit cell nor a device
OWN = re.compile(r"^x\S+ [^=\n]* (?!sg13)([a-z]\w*)$", re.M)


def progress(message):
    print(f"pump_split: {message}", file=sys.stderr, flush=True)


def mismatch_header(text, seed):
    """A corner header that draws the kit's mismatch with an ngspice seed of its own."""
    libraries = re.findall(r"^\.lib \S+cornerMOS[lh]v\.lib mos_(\w+)$", text, re.M)
    if len(libraries) != 2 or ".option seed=1\n" not in text:
        raise SimulationError("the corner header has no pair of MOS libraries or no seed line")
    text = re.sub(r"^(\.lib \S+cornerMOS[lh]v\.lib mos_\w+)$", r"\1_mismatch", text, flags=re.M)
    return text.replace(".option seed=1\n", f".option seed={seed}\n")


def held_at_nominal(text):
    """Every kit transistor of a netlist with its mismatch draw switched off."""
    held, count = DEVICE.subn(r"\1 mm_ok=0", text)
    if count == 0:
        raise SimulationError("no kit transistor to hold at nominal")
    return held


def detector_held(netlist, cells):
    """The netlist with the detector's kit cells swapped for copies held at nominal, and the
    detector's own transistors, and those of the project's subcircuits inside it, held too."""
    detector = re.search(r"^\.subckt pfd .*?^\.ends pfd$", netlist, re.M | re.S)
    if detector is None:
        raise SimulationError("the netlist has no detector")
    names = sorted(set(CELL.findall(detector.group(0))))
    copies = []
    for name in names:
        body = re.search(rf"^\.subckt {name} .*?^\.ends\b[^\n]*", cells, re.M | re.S | re.I)
        if body is None:
            raise SimulationError(f"the kit has no cell {name}")
        copies.append(held_at_nominal(body.group(0)).replace(f".subckt {name} ", f".subckt {name}_held ", 1))
    swapped = CELL.sub(r"\1_held", detector.group(0))
    if DEVICE.search(swapped):
        swapped = held_at_nominal(swapped)
    held = netlist.replace(detector.group(0), swapped)
    for name in sorted(set(OWN.findall(detector.group(0)))):
        body = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", held, re.M | re.S)
        if body is None:
            raise SimulationError(f"the netlist has no subcircuit {name}, which the detector holds")
        held = held.replace(body.group(0), held_at_nominal(body.group(0)))
    return held + "\n" + "\n".join(copies) + "\n"


def balance(corner, seed, volts, held, out):
    # lay out the run with the chosen devices held at nominal
    folder = out / f"{corner}_{held}_seed{seed}_{volts:.2f}V"
    env = DeckEnvironment(corner, corners()[corner], folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    env.header.write_text(mismatch_header(env.header.read_text(), seed))
    if held == "pump":
        text = env.netlist.read_text()
        pump = re.search(r"^\.subckt pump .*?^\.ends pump$", text, re.M | re.S)
        if pump is None:
            raise SimulationError("the netlist has no pump")
        env.netlist.write_text(text.replace(pump.group(0), held_at_nominal(pump.group(0))))
    if held == "detector":
        env.netlist.write_text(detector_held(env.netlist.read_text(), STDCELLS.read_text()))
    if held == "cells":
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "stdcells.spice").write_text(held_at_nominal(STDCELLS.read_text()))

    # balance at this control voltage
    params = {"vlock": f"{volts:.4f}", "tolerance": "0.001", "settle_cycles": 2, "measure_cycles": 1,
              "hold_cycles": 0}
    figures, seconds = run(env, folder, "pump_balance.sp", params)
    static = balance_figures(figures, folder / "run.log")["static_ps"]
    progress(f"{corner}, {held} held, seed {seed}, {volts:.2f} V: {static:+.2f} ps in {seconds:.0f} s")
    return static


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--seeds", type=int, default=10, help="ngspice seeds 1 to SEEDS")
    parser.add_argument("--held", default="none", choices=HELD,
                        help="devices held at nominal: none, the pump's transistors, the detector's cells or every kit cell")
    parser.add_argument("--cores", type=int, default=1)
    parser.add_argument("--out", default="build/pump_split")
    args = parser.parse_args(argv)
    jobs = [(seed, volts) for seed in range(1, args.seeds + 1) for volts in BRACKET_V]

    # balance every seed at both ends of the bracket
    with ThreadPoolExecutor(args.cores) as pool:
        results = list(pool.map(lambda job: balance(args.corner, *job, args.held, ROOT / args.out), jobs))
    found = dict(zip(jobs, results))

    # summarise each end
    for volts in BRACKET_V:
        values = [found[(seed, volts)] for seed in range(1, args.seeds + 1)]
        mean, sigma, _ = statistics(values)
        print(f"{args.corner} {volts:.2f} V, {args.held} held: signed mean {mean:+.2f} ps, sigma {sigma:.2f} ps, "
              f"|mean| + 3 sigma {abs(mean) + 3 * sigma:.2f} ps ({len(values)} seeds)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
