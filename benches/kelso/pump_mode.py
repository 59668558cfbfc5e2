"""Pump mode."""

import os
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import fit, lock, measure
from .common import CHANNELS, Oscillator, figure, progress, workers
from .spice import SimulationError, run

DECK = "pump_balance.sp"
TOLERANCE = 1e-3
SETTLE_CYCLES = 2
MEASURE_CYCLES = 1
LEAST_SLOPE_FC_PER_PS = 0.3
SHIFT_LIMIT_PS = 2.0
POINT_NAMES = ("offset_first_ps", "charge_first_fc", "skew_first_ps", "ripple_first_mv",
               "offset_second_ps", "charge_second_fc", "skew_second_ps", "ripple_second_mv")


def nominal():
    """True for the corner's own run, false for a mismatch sample."""
    return not os.environ.get("SIGNOFF_SEED", "").strip()


def balance_figures(figures, where):
    """Static phase error at the detector pins from the two points of the balance deck.

    The zero of the net charge lies at a source offset; the skew of the two clock buffers,
    measured in both runs, moves it to the pins. The ripple is interpolated to the zero
    between the two runs, which lie a few picoseconds apart.
    """
    missing = [name for name in POINT_NAMES if name not in figures]
    if missing:
        raise SimulationError(f"balance deck printed no {', '.join(missing)} (see {where})")
    values = {name: figures[name] for name in POINT_NAMES}
    if not all(np.isfinite(list(values.values()))):
        raise SimulationError(f"balance deck gave {values} (see {where})")
    offsets = [values["offset_first_ps"], values["offset_second_ps"]]
    charges = [values["charge_first_fc"], values["charge_second_fc"]]
    try:
        zero, slope = measure.zero_charge_offset(offsets, charges, LEAST_SLOPE_FC_PER_PS)
    except measure.MeasureError as error:
        raise SimulationError(f"{error} (see {where})") from error
    skew = 0.5 * (values["skew_first_ps"] + values["skew_second_ps"])
    ripples = [values["ripple_first_mv"], values["ripple_second_mv"]]
    ripple = ripples[0] + (ripples[1] - ripples[0]) * (zero - offsets[0]) / (offsets[1] - offsets[0])
    return {"zero_ps": zero, "static_ps": zero + skew, "slope": slope, "skew_ps": skew, "ripple_mv": ripple}


def balance(env, name, point, tolerance=TOLERANCE, suffix=""):
    folder = env.folder / f"balance_{name.replace('.', '_')}{suffix}"
    params = {"vlock": f"{point.vctrl:.4f}", "tolerance": f"{tolerance:g}", "settle_cycles": SETTLE_CYCLES,
              "measure_cycles": MEASURE_CYCLES, "hold_cycles": 0}
    with fit.ngspice_slot():
        figures, seconds = run(env, folder, DECK, params)
    result = balance_figures(figures, folder / "run.log")
    progress(f"pump {name}: reltol {tolerance:g}, zero charge at {result['zero_ps']:+.3f} ps, "
             f"{result['slope']:.3f} fC/ps, in {seconds:.0f} s ({folder})")
    return result


def run_mode(env):
    started = clock.monotonic()
    cpu_start = fit.bench_cpu_seconds()
    check = nominal()
    progress(f"pump: {env.corner}, {'nominal' if check else 'sample ' + os.environ['SIGNOFF_SEED']}, "
             f"{workers()} workers")

    # find both lock points
    oscillator = Oscillator(env)
    points = lock.lock_points(env, oscillator)
    search_cpu = fit.bench_cpu_seconds() - cpu_start
    progress(f"pump: {oscillator.runs} oscillator runs and the bench took {search_cpu:.0f} s of CPU")

    # balance both channels, and at half the tolerance on the nominal run
    tolerances = [TOLERANCE, TOLERANCE / 2] if check else [TOLERANCE]
    jobs = [(name, tolerance) for name in CHANNELS for tolerance in tolerances]
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {job: pool.submit(balance, env, job[0], points[job[0]], job[1],
                                    "" if job[1] == TOLERANCE else "_half_reltol")
                   for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    shifts = []
    for name in CHANNELS:
        point = points[name]
        result = results[(name, TOLERANCE)]
        progress(f"pump {name}: code {point.code}, VCTRL {point.vctrl:.4f} V, static phase "
                 f"{result['static_ps']:+.3f} ps at the pins (buffer skew {result['skew_ps']:+.3f} ps)")
        figure("code", point.code)
        figure("lock_vctrl_v", point.vctrl)
        figure("kvco_mhz_per_v", point.kvco_mhz_per_v)
        figure("static_phase_ps", abs(result["static_ps"]))
        figure("static_phase_signed_ps", result["static_ps"])
        figure("vctrl_ripple_mv", result["ripple_mv"])
        if check:
            shift = abs(results[(name, TOLERANCE / 2)]["static_ps"] - result["static_ps"])
            figure("reltol_shift_ps", shift)
            shifts.append((name, shift))

    figure("lock_search_cpu_s", search_cpu)
    figure("pump_cpu_s", fit.bench_cpu_seconds() - cpu_start)
    progress(f"pump: done in {clock.monotonic() - started:.0f} s")
    moved = [f"{name} GHz by {shift:.2f} ps" for name, shift in shifts if shift >= SHIFT_LIMIT_PS]
    if moved:
        raise SimulationError(f"halving reltol moved the static phase error of {', '.join(moved)}, "
                              f"not under {SHIFT_LIMIT_PS:g} ps")
