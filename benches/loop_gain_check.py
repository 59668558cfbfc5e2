#!/usr/bin/env python3
"""Loop gain check with the filter as drawn."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck import ROOT, DeckEnvironment, corners  # noqa: E402
from kelso import blocks  # noqa: E402
from kelso.common import CHANNELS  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import linear, loop  # noqa: E402
from model.parameters import Parameters  # noqa: E402

# the bandwidth and phase margin rows of the specification
BANDWIDTH_MHZ = (2.5, 5.5)
MARGIN_DEG = 55.0


def judge(params, filter_values):
    """Bandwidth and margin of each channel with the filter's R and C1 put into the fit.

    Returns a list of (channel, MHz, degrees, met)."""
    drawn = dataclasses.replace(params, r_ohm=filter_values["r_ohm"], c1_f=filter_values["c1_f"])
    results = []
    for name, (_, divide) in CHANNELS.items():
        code = loop.stored_code(drawn, divide)
        bandwidth, margin = linear.loop_gain(drawn, code, divide, loop.lock_vctrl(drawn, code, divide))
        met = BANDWIDTH_MHZ[0] <= bandwidth / 1e6 <= BANDWIDTH_MHZ[1] and margin >= MARGIN_DEG
        results.append((name, bandwidth / 1e6, margin, met))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", default=str(ROOT / "tests/cases/fit_typ.json"))
    args = parser.parse_args(argv)
    try:
        params = Parameters.from_json(args.fit)
        folder = ROOT / "build/loop_gain_check" / params.corner
        env = DeckEnvironment(params.corner, corners()[params.corner], folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
        results = judge(params, blocks.drawn_filter(env))
    except (OSError, ValueError, SimulationError) as error:
        print(f"loop_gain_check: FAILED: {error}", file=sys.stderr)
        return 1
    missed = 0
    for name, bandwidth, margin, met in results:
        state = "met" if met else "missed"
        print(f"loop_gain_check: {name} GHz {bandwidth:.2f} MHz, {margin:.1f} deg, {state}", file=sys.stderr)
        missed += not met
    if missed:
        print(f"loop_gain_check: {missed} channels outside the bandwidth or margin row", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
