#!/usr/bin/env python3
"""Core bench on the extracted netlist."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kelso.common import cpu_seconds  # noqa: E402
from kelso.spice import ROOT, Environment, SimulationError, run, views  # noqa: E402

# the blocks around the core, from their schematics
BLOCKS = ("bias", "bank", "varactor", "coil", "buffer")
FIGURES = ("amplitude_v", "freq_ghz", "supply_ma")


def core_figures(figures):
    """The amplitude, frequency and supply current of the run, each present and finite."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SimulationError("core deck printed no " + ", ".join(missing))
    garbled = [name for name in FIGURES if not math.isfinite(figures[name]) or figures[name] <= 0]
    if garbled:
        raise SimulationError("core deck printed no positive finite " + ", ".join(garbled))
    return {name: figures[name] for name in FIGURES}


def main():
    try:
        env = Environment()
        folder = env.folder / "core"
        folder.mkdir(parents=True, exist_ok=True)

        # add the schematic blocks to the core that signoff hands over
        core = env.netlist.read_text()
        print(f"core_bench: cells {views(core)}, with {', '.join(BLOCKS)} added from their schematics, "
              f"at {env.corner} in {folder}", file=sys.stderr, flush=True)
        cells = folder / "blocks.spice"
        cells.write_text(core + "".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in BLOCKS))
        env.netlist = cells

        # one start from rest through the handover
        figures, seconds = run(env, folder, "core.sp")
        results = core_figures(figures)
    except SimulationError as error:
        print(f"core_bench: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"core_cpu_s = {cpu_seconds():.4g}")
    print(f"core_bench: done in {seconds:.1f} s, {figures.cpu_seconds:.1f} s of ngspice CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
