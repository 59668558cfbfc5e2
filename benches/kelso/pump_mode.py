"""Pump mode."""

import os
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import fit, measure
from .common import figure, progress, workers
from .spice import SimulationError, run

DECK = "pump_balance.sp"
TOLERANCE = 1e-3
SETTLE_CYCLES = 2
MEASURE_CYCLES = 1
LEAST_SLOPE_FC_PER_PS = 0.3
SHIFT_LIMIT_PS = 2.0
# Control voltages either side of every lock point of both channels at the corners and crossings
# (design notes, Pump and spur benches). The mismatch sample does not move the lock point.
BRACKET_V = (0.45, 0.75)
RUNS = ("first", "second", "third")
POINT_NAMES = tuple(f"{quantity}_{run}_{unit}" for run in RUNS
                    for quantity, unit in (("offset", "ps"), ("charge", "fc"), ("skew", "ps"), ("ripple", "mv")))


def nominal():
    """True for the corner's own run, false for a mismatch sample."""
    return not os.environ.get("SIGNOFF_SEED", "").strip()


def balance_figures(figures, where):
    """Static phase error at the detector pins from the three runs of the balance deck.

    The zero of the net charge lies at a source offset; the skew of the two clock buffers,
    measured in every run, moves it to the pins. The ripple is interpolated to the zero
    between the runs.
    """
    missing = [name for name in POINT_NAMES if name not in figures]
    if missing:
        raise SimulationError(f"balance deck printed no {', '.join(missing)} (see {where})")
    values = {name: figures[name] for name in POINT_NAMES}
    if not all(np.isfinite(list(values.values()))):
        raise SimulationError(f"balance deck gave {values} (see {where})")
    offsets = np.array([values[f"offset_{run}_ps"] for run in RUNS])
    charges = [values[f"charge_{run}_fc"] for run in RUNS]
    try:
        zero, slope = measure.zero_charge_fit(offsets, charges, LEAST_SLOPE_FC_PER_PS)
    except measure.MeasureError as error:
        raise SimulationError(f"{error} (see {where})") from error
    skew = float(np.mean([values[f"skew_{run}_ps"] for run in RUNS]))
    order = np.argsort(offsets)
    ripples = np.array([values[f"ripple_{run}_mv"] for run in RUNS])
    ripple = float(np.interp(zero, offsets[order], ripples[order]))
    return {"zero_ps": zero, "static_ps": zero + skew, "slope": slope, "skew_ps": skew, "ripple_mv": ripple,
            "offsets_ps": offsets.tolist(), "charges_fc": charges}


def balance(env, name, vctrl, tolerance=TOLERANCE, suffix=""):
    folder = env.folder / f"balance_{name.replace('.', '_')}{suffix}"
    params = {"vlock": f"{vctrl:.4f}", "tolerance": f"{tolerance:g}", "settle_cycles": SETTLE_CYCLES,
              "measure_cycles": MEASURE_CYCLES, "hold_cycles": 0}
    with fit.ngspice_slot():
        figures, seconds = run(env, folder, DECK, params)
    result = balance_figures(figures, folder / "run.log")
    points = ", ".join(f"{charge:+.2f} fC at {offset:+.2f} ps"
                       for offset, charge in zip(result["offsets_ps"], result["charges_fc"]))
    progress(f"pump {name}: reltol {tolerance:g}, {points}: zero charge at {result['zero_ps']:+.3f} ps, "
             f"{result['slope']:.3f} fC/ps, in {seconds:.0f} s ({folder})")
    return result


def run_mode(env):
    started = clock.monotonic()
    cpu_start = fit.bench_cpu_seconds()
    check = nominal()
    progress(f"pump: {env.corner}, {'nominal' if check else 'sample ' + os.environ['SIGNOFF_SEED']}, "
             f"VCTRL {' and '.join(f'{volts:g}' for volts in BRACKET_V)} V, {workers()} workers")

    # balance at both ends of the bracket, and at half the tolerance on the nominal run
    tolerances = [TOLERANCE, TOLERANCE / 2] if check else [TOLERANCE]
    jobs = [(volts, tolerance) for volts in BRACKET_V for tolerance in tolerances]
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {job: pool.submit(balance, env, f"{job[0]:.2f}V", job[0], job[1],
                                    "" if job[1] == TOLERANCE else "_half_reltol")
                   for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    shifts = []
    for volts in BRACKET_V:
        result = results[(volts, TOLERANCE)]
        progress(f"pump at {volts:.2f} V: static phase {result['static_ps']:+.3f} ps at the pins "
                 f"(buffer skew {result['skew_ps']:+.3f} ps), VCTRL ripple {result['ripple_mv']:.1f} mV")
        figure("vctrl_v", volts)
        figure("static_phase_signed_ps", result["static_ps"])
        figure("vctrl_ripple_mv", result["ripple_mv"])
        if check:
            shift = abs(results[(volts, TOLERANCE / 2)]["static_ps"] - result["static_ps"])
            figure("reltol_shift_ps", shift)
            shifts.append((volts, shift))

    # judge the worse end
    worst = measure.worst([abs(results[(volts, TOLERANCE)]["static_ps"]) for volts in BRACKET_V], max)
    figure("static_phase_ps", worst)
    figure("pump_cpu_s", fit.bench_cpu_seconds() - cpu_start)
    progress(f"pump: done in {clock.monotonic() - started:.0f} s")
    moved = [f"at {volts:.2f} V by {shift:.2f} ps" for volts, shift in shifts if shift >= SHIFT_LIMIT_PS]
    if moved:
        raise SimulationError(f"halving reltol moved the static phase error {', '.join(moved)}, "
                              f"not under {SHIFT_LIMIT_PS:g} ps")
