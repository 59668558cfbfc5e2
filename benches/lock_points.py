#!/usr/bin/env python3
"""Lock points at a corner or crossing, outside signoff."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck import CROSSINGS, ROOT, DeckEnvironment, corners, subcircuits  # noqa: E402
from kelso import lock  # noqa: E402
from kelso.common import Oscillator, progress  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ", help="a corner of the limits or a crossing: " + ", ".join(CROSSINGS))
    parser.add_argument("--cells", metavar="FILE", required=True,
                        help="subcircuits that replace the schematic's own, such as the extracted bank")
    parser.add_argument("--folder", help="run folder (default build/lock_points/CORNER)")
    args = parser.parse_args(argv)
    table = corners()
    if args.corner not in table:
        print(f"lock_points: unknown corner {args.corner!r}", file=sys.stderr)
        return 2

    # lay out the corner with the given cells
    folder = Path(args.folder or ROOT / "build/lock_points" / args.corner)
    env = DeckEnvironment(args.corner, table[args.corner], folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    env.replacements = subcircuits(Path(args.cells).read_text())
    if "bank" not in env.replacements:
        print(f"lock_points: no bank subcircuit in {args.cells}", file=sys.stderr)
        return 2

    # search both lock points
    oscillator = Oscillator(env)
    try:
        points = lock.lock_points(env, oscillator)
    except SimulationError as error:
        print(f"lock_points: FAILED: {error}", file=sys.stderr)
        return 1
    for name, point in points.items():
        print(f"{args.corner} {name}: code {point.code}, VCTRL {point.vctrl:.4f} V, Kvco {point.kvco_mhz_per_v:.1f} MHz/V")
    progress(f"lock_points: {oscillator.runs} oscillator runs in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
