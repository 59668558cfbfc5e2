"""Schematic bank linearity mode."""

from . import measure
from .common import cpu_seconds, figure, progress, revision
from .spice import ROOT, SimulationError, run

DECK = "bank.sp"
SCHEMATIC = ROOT / "circuits" / "bank.sp"


def run_mode(env):
    cpu_start = cpu_seconds()

    # Swap in the schematic bank, because the netlist carries the drawn one and this row names
    # the schematic
    if not SCHEMATIC.is_file():
        raise SimulationError(f"missing file: {SCHEMATIC}")
    env.replacements = {**env.replacements, "bank": SCHEMATIC.read_text()}
    progress(f"bankcheck: AC deck over 32 codes at {env.corner}, {revision()}, schematic bank")

    folder = env.folder / "bank"
    _, seconds = run(env, folder, DECK)
    capacitances = measure.bank_capacitances((folder / "run.log").read_text())
    dnl = measure.bank_dnl(capacitances)
    progress(f"bankcheck: deck in {seconds:.0f} s, codes 0 and 31 at {capacitances[0]:.1f} and "
             f"{capacitances[-1]:.1f} fF")

    figure("dnl_lsb", dnl)
    figure("bankcheck_cpu_s", cpu_seconds() - cpu_start)
