"""Schematic bank linearity mode."""

import re

from . import measure
from .common import cpu_seconds, figure, progress, revision
from .spice import ROOT, SimulationError, run

DECK = "bank.sp"
SCHEMATIC = ROOT / "circuits" / "bank.sp"
BANK = re.compile(r"^\.subckt\s+bank\b", re.M | re.I)


def run_mode(env):
    cpu_start = cpu_seconds()

    # The row names the schematic bank, so the bench reads it from its file. signoff's netlist
    # holds no bank here, because the bench names no cell: a drawn bank in it would be checked
    # against the schematic, and a planted fault in the schematic alone would stop the bench
    # instead of moving its figure.
    if not SCHEMATIC.is_file():
        raise SimulationError(f"missing file: {SCHEMATIC}")
    netlist = env.netlist.read_text() if env.netlist.is_file() else ""
    if BANK.search(netlist):
        env.replacements = {**env.replacements, "bank": SCHEMATIC.read_text()}
    else:
        env.folder.mkdir(parents=True, exist_ok=True)
        joined = env.folder / "netlist_with_bank.spice"
        joined.write_text(netlist + "\n" + SCHEMATIC.read_text())
        env.netlist = joined
    progress(f"bankcheck: AC deck over 32 codes at {env.corner}, {revision()}, schematic bank")

    folder = env.folder / "bank"
    _, seconds = run(env, folder, DECK)
    capacitances = measure.bank_capacitances((folder / "run.log").read_text())
    dnl = measure.bank_dnl(capacitances)
    progress(f"bankcheck: deck in {seconds:.0f} s, codes 0 and 31 at {capacitances[0]:.1f} and "
             f"{capacitances[-1]:.1f} fF")

    figure("dnl_lsb", dnl)
    figure("bankcheck_cpu_s", cpu_seconds() - cpu_start)
