#!/usr/bin/env python3
"""Varactor bench on the extracted netlist: the varactor alone at 2.44 GHz, its gates at VVAR
from the bias block, at VCTRL 0.3 V, VHOLD and vdd - 0.3 V."""

import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kelso import measure  # noqa: E402
from kelso.common import cpu_seconds, figure  # noqa: E402
from kelso.spice import ROOT, Environment, SimulationError, run  # noqa: E402

FREQUENCY = 2.44e9
DECK = "varactor_ac.sp"
# The bias block is not drawn, so its schematic comes with the deck, as pll.sp does for the loop decks.
BIAS = ROOT / "circuits" / "bias.sp"
POINTS = ("low", "hold", "high")


def varactor_figures(printed, frequency=FREQUENCY):
    """The differential capacitance (fF) and Q at each point, and the span: the fall of the
    capacitance from VCTRL 0.3 V (low) to vdd - 0.3 V (high)."""
    figures = {}
    for point in POINTS:
        farads, q = measure.capacitance_q(measure.printed_admittance(printed, point), frequency)
        figures[f"c_{point}_ff"] = farads * 1e15
        figures[f"q_{point}"] = q
    figures["span_ff"] = figures["c_low_ff"] - figures["c_high_ff"]
    return figures


def main():
    start = cpu_seconds()
    try:
        env = Environment()
        folder = env.folder / "varactor"
        print(f"varactor_bench: AC deck at {env.corner} in {folder}", file=sys.stderr)
        if not BIAS.is_file():
            raise SimulationError(f"missing file: {BIAS}")
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(BIAS, folder / "bias.sp")
        printed, seconds = run(env, folder, DECK)
        figures = varactor_figures(printed)
        bias = {name: printed[name] for name in ("vhold_v", "vvar_v") if name in printed}
        if len(bias) < 2:
            raise SimulationError("the deck printed no vhold_v or vvar_v")
    except (SimulationError, measure.MeasureError) as error:
        print(f"varactor_bench: FAILED: {error}", file=sys.stderr)
        return 1
    figure("span_ff", figures["span_ff"])
    for point in POINTS:
        figure(f"c_{point}_ff", figures[f"c_{point}_ff"])
        figure(f"q_{point}", figures[f"q_{point}"])
    for name, value in bias.items():
        figure(name, value)
    figure("varactor_cpu_s", cpu_seconds() - start)
    print(f"varactor_bench: done in {seconds:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
