#!/usr/bin/env python3
"""Run one block deck at a corner or crossing, outside signoff."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kelso.spice import SimulationError, prepare, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODELS = "/ihp-sg13g2/libs.tech/ngspice/models"

# crossings of the specification's ranges that are no corner of the sign-off configuration
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "fast_hot_low": {"process": "ff", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "slow_bcs": {"process": "ss", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "fast_wcs": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}


def corners():
    limits = tomllib.loads((ROOT / "signoff/kelso.limits.toml").read_text())
    table = {corner["name"]: corner for corner in limits["corner"]}
    table.update(CROSSINGS)
    return table


def header(name, corner, pdk_root):
    process = corner["process"]
    passives = {key: {"wcs": "wcs", "bcs": "bcs"}.get(corner.get(key), "typ") for key in ("res", "cap", "hbt")}
    models = f"{pdk_root}{MODELS}"
    return "\n".join([
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives['res']}",
        f".lib {models}/cornerCAP.lib cap_{passives['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{passives['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ])


class DeckEnvironment:
    """The corner for a hand run, laid out as signoff lays out its own."""

    def __init__(self, name, corner, folder, pdk_root):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = name
        self.vdd = float(corner["vdd"])
        self.header = self.folder / "corner.spice"
        self.header.write_text(header(name, corner, pdk_root))
        self.netlist = self.folder / "circuits.spice"
        self.netlist.write_text("".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp"))
                                        if path.stem != "pll"))
        self.replacements = {}


def subcircuits(text):
    """Each subcircuit of a netlist by name."""
    found = re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text, re.S | re.M | re.I)
    return {match.group(1): match.group(0) for match in found}


def main(argv=None):
    import os
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="a deck in benches/, such as pump.sp")
    parser.add_argument("--corner", default="typ", help="a corner of the limits or a crossing: "
                        + ", ".join(CROSSINGS))
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--folder", help="run folder (default build/decks/DECK.CORNER)")
    parser.add_argument("--prepare", action="store_true",
                        help="write the run folder and stop, for a deck run by hand with ngspice -b run.sp")
    parser.add_argument("--cells", metavar="FILE",
                        help="subcircuits that replace the schematic's own, such as an extracted bank")
    args = parser.parse_args(argv)
    table = corners()
    if args.corner not in table:
        print(f"deck: unknown corner {args.corner!r}; known: {', '.join(table)}", file=sys.stderr)
        return 2
    params = dict(item.split("=", 1) for item in args.param)
    folder = Path(args.folder or ROOT / "build/decks" / f"{Path(args.deck).stem}.{args.corner}")
    env = DeckEnvironment(args.corner, table[args.corner], folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    if args.cells:
        env.replacements = subcircuits(Path(args.cells).read_text())
        if not env.replacements:
            print(f"deck: no subcircuit in {args.cells}", file=sys.stderr)
            return 2
    if args.prepare:
        prepare(env, folder, args.deck, params)
        print(f"deck: {args.deck} at {args.corner} ready in {folder}", file=sys.stderr)
        return 0
    try:
        figures, seconds = run(env, folder, args.deck, params)
    except SimulationError as error:
        print(f"deck: FAILED: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"deck: {args.deck} at {args.corner} in {seconds:.1f} s, {figures.cpu_seconds:.1f} s of CPU ({folder})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
