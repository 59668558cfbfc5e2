#!/usr/bin/env python3
"""PHASE_OK window at corners and crossings, outside signoff."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
from kelso import fit  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", help="corners of the limits or crossings: " + ", ".join(deck.CROSSINGS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "decks" / "pfd_window"), help="run folder")
    args = parser.parse_args(argv)
    table = deck.corners()
    unknown = [name for name in args.corners if name not in table]
    if unknown:
        print(f"pfd_window: unknown corner {', '.join(unknown)}", file=sys.stderr)
        return 2

    # both ends of each corner, one side a worker
    for name in args.corners:
        env = deck.DeckEnvironment(name, table[name], Path(args.folder) / name, os.environ.get("PDK_ROOT", "/opt/pdk"))
        cpu = fit.bench_cpu_seconds()
        try:
            with ThreadPoolExecutor(2) as pool:
                early, late = pool.map(lambda sign: fit.window_end(env, sign), (-1, +1))
        except SimulationError as error:
            print(f"pfd_window: {name}: FAILED: {error}", file=sys.stderr)
            return 1
        print(f"{name}: phase_ok_early_ns = {early * 1e9:+.3f}, phase_ok_late_ns = {late * 1e9:+.3f}, "
              f"width {(late - early) * 1e9:.3f} ns, {fit.bench_cpu_seconds() - cpu:.0f} s of CPU", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
