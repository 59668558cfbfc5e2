#!/usr/bin/env python3
"""Copy a corner's fit into tests/cases with its origin."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.parameters import Parameters  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="fit.json that the model bench saved in its run folder")
    parser.add_argument("destination", help="for example tests/cases/fit_typ.json")
    args = parser.parse_args(argv)

    print(f"write_fit: reading {args.source}", file=sys.stderr)
    try:
        params = Parameters.from_json(args.source)
    except (OSError, ValueError) as error:
        print(f"write_fit: FAILED: {error}", file=sys.stderr)
        return 1
    params.origin = f"Copied by model/write_fit.py from the fit of {params.origin}"
    params.to_json(args.destination)
    print(f"write_fit: wrote {args.destination} ({params.corner})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
