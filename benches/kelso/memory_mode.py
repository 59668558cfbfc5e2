"""Pump memory mode."""

import time as clock

import numpy as np

from . import measure
from .common import cpu_seconds, figure, progress, revision
from .spice import SimulationError, run, views

DECK = "pump_memory.sp"
LATE_PS = 200
LATE_CYCLES = 10
ON_CYCLES = 5
TOLERANCE = 1e-3
STEP = "200p"
FC_PER_VOLT = 1e3


def charge_names(run_name, cycles):
    return [f"{run_name}_charge_{boundary}" for boundary in range(cycles + 1)]


def memory_figures(figures, where):
    """Cycle charges (fC) of both runs and the largest difference over the on-time cycles.

    The first run prints its integrated charge at every mid-cycle point of its late and on-time
    cycles, the second at every mid-cycle point of its on-time cycles.
    """
    first_names = charge_names("first", LATE_CYCLES + ON_CYCLES)
    second_names = charge_names("second", ON_CYCLES)
    carried_names = ["vctrl_carried_v", "c1_carried_v", "vctrl_second_v", "c1_second_v"]
    missing = [name for name in first_names + second_names + carried_names if name not in figures]
    if missing:
        raise SimulationError(f"memory deck printed no {', '.join(missing)} (see {where})")
    try:
        first = measure.cycle_charges([figures[name] * FC_PER_VOLT for name in first_names])
        second = measure.cycle_charges([figures[name] * FC_PER_VOLT for name in second_names])
        difference = measure.largest_difference(first[LATE_CYCLES:], second)
    except measure.MeasureError as error:
        raise SimulationError(f"{error} (see {where})") from error
    carried = {name: figures[name] for name in carried_names}
    if not all(np.isfinite(list(carried.values()))):
        raise SimulationError(f"memory deck carried {carried} (see {where})")
    return {"late_fc": first[:LATE_CYCLES].tolist(), "first_fc": first[LATE_CYCLES:].tolist(),
            "second_fc": second.tolist(), "charge_fc": difference, **carried}


def run_mode(env):
    started = clock.monotonic()
    cpu_start = cpu_seconds()
    progress(f"memory: {env.corner}, {revision()}, cells {views(env.netlist.read_text())}, "
             f"{LATE_CYCLES} cycles {LATE_PS} ps late, then {ON_CYCLES} on time")

    folder = env.folder / "memory"
    params = {"late_ps": LATE_PS, "late_cycles": LATE_CYCLES, "on_cycles": ON_CYCLES,
              "tolerance": f"{TOLERANCE:g}", "step": STEP}
    figures, seconds = run(env, folder, DECK, params)
    result = memory_figures(figures, folder / "run.log")

    # per-cycle log of both runs
    late = ", ".join(f"{charge:+.2f}" for charge in result["late_fc"])
    progress(f"memory: late cycles {late} fC")
    progress(f"memory: carried VCTRL {result['vctrl_carried_v']:.5f} V, C1 {result['c1_carried_v']:.5f} V; "
             f"second run starts at VCTRL {result['vctrl_second_v']:.5f} V, C1 {result['c1_second_v']:.5f} V")
    for index, (first, second) in enumerate(zip(result["first_fc"], result["second_fc"]), start=1):
        progress(f"memory: on-time cycle {index}: {first:+.3f} fC after the late cycles, "
                 f"{second:+.3f} fC from the carried state, difference {first - second:+.3f} fC")
    progress(f"memory: deck in {seconds:.0f} s, {figures.cpu_seconds:.1f} s of CPU ({folder})")

    figure("vctrl_carried_v", result["vctrl_carried_v"])
    figure("c1_carried_v", result["c1_carried_v"])
    figure("charge_fc", result["charge_fc"])
    figure("memory_cpu_s", cpu_seconds() - cpu_start)
    progress(f"memory: done in {clock.monotonic() - started:.0f} s")
