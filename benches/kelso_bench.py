#!/usr/bin/env python3
"""KELSO command bench."""

import argparse
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kelso import measure  # noqa: E402
from kelso.spice import Environment, SimulationError  # noqa: E402

# mode name and the module under kelso/ that holds its run_mode
MODES = {
    "oscillator": "oscillator",
    "model": "model_mode",
    "whole": "whole",
    "loop": "loop",
    "pump": "pump_mode",
    "spur": "spur_mode",
    "noise": "noise_mode",
    "memory": "memory_mode",
    "start": "start_mode",
    "crossings": "crossings",
    "bankcheck": "bankcheck_mode",
    "loopgain": "loopgain_mode",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--behavioural", metavar="DIR",
                        help="replace the cells that DIR holds with its stand-ins (development only)")
    args = parser.parse_args(argv)
    try:
        module = importlib.import_module(f"kelso.{MODES[args.mode]}")
        env = Environment()
        if args.behavioural:
            env.replace_cells(args.behavioural)
        module.run_mode(env)
    except (SimulationError, measure.MeasureError) as error:
        print(f"kelso_bench {args.mode}: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
