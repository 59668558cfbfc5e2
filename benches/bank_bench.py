#!/usr/bin/env python3
"""Bank bench on the extracted netlist."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kelso import measure  # noqa: E402
from kelso.spice import Environment, SimulationError, run  # noqa: E402

ENDS = ("cbank0_ff", "cbank31_ff", "qbank31")


def end_figures(figures):
    """The capacitance at codes 0 and 31 and the Q at code 31, each present and finite."""
    missing = [name for name in ENDS if name not in figures]
    if missing:
        raise SimulationError("bank deck printed no " + ", ".join(missing))
    garbled = [name for name in ENDS if not math.isfinite(figures[name]) or figures[name] <= 0]
    if garbled:
        raise SimulationError("bank deck printed no positive finite " + ", ".join(garbled))
    return {name: figures[name] for name in ENDS}


def main():
    try:
        env = Environment()
        folder = env.folder / "bank"
        print(f"bank_bench: AC deck over 32 codes at {env.corner} in {folder}", file=sys.stderr)
        figures, seconds = run(env, folder, "bank.sp")
        dnl = measure.bank_dnl(measure.bank_capacitances((folder / "run.log").read_text()))
        ends = end_figures(figures)
    except (SimulationError, measure.MeasureError) as error:
        print(f"bank_bench: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {dnl:.4g}")
    for name, value in ends.items():
        print(f"{name} = {value:.6g}")
    print(f"bank_bench: done in {seconds:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
