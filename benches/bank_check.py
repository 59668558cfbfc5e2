#!/usr/bin/env python3
"""Bank linearity check at one corner."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck import ROOT, DeckEnvironment, corners  # noqa: E402
from kelso import measure  # noqa: E402
from kelso.spice import SimulationError, run  # noqa: E402

CODES = 32
# the drawn bank's own limit, held on the schematic here
DNL_LIMIT_LSB = 0.5
CAPACITANCE = re.compile(r"^cbank\.(\d+)\s*=\s*([-+0-9.eE]+)\s*$")


def capacitances(log_text):
    """Bank capacitance of every code from the deck's log, in code order."""
    found = {}
    for line in log_text.splitlines():
        match = CAPACITANCE.match(line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise SimulationError(f"bank deck gave no capacitance for codes {missing}")
    return [found[code] for code in range(CODES)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args(argv)
    folder = ROOT / "build/bank_check" / args.corner
    env = DeckEnvironment(args.corner, corners()[args.corner], folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        run(env, folder, "bank.sp")
        dnl = measure.bank_dnl(capacitances((folder / "run.log").read_text()))
    except (SimulationError, measure.MeasureError) as error:
        print(f"bank_check: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {dnl:.4g}")
    if dnl > DNL_LIMIT_LSB:
        print(f"bank_check: DNL {dnl:.3f} LSB above {DNL_LIMIT_LSB} LSB at {args.corner}", file=sys.stderr)
        return 1
    print(f"bank_check: DNL {dnl:.3f} LSB at {args.corner}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
