"""Spur mode."""

import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import fit, lock, measure
from .common import CHANNELS, REF_PERIOD, Oscillator, figure, progress, workers
from .pump_mode import DECK, SETTLE_CYCLES, SHIFT_LIMIT_PS, TOLERANCE, balance, balance_figures
from .spice import SimulationError, read_raw, run

HOLD_CYCLES = 20
# The hold's balance averages three cycles a run. One cycle carries about 1 fC of numerical noise,
# and at slow on the redrawn pump a one-cycle balance left the hold 0.56 ps off its zero.
HOLD_MEASURE_CYCLES = 3
HARMONICS = 5
# The hold must sit on the zero of the two points, and its own net charge must agree.
HOLD_AGREEMENT_PS = 0.01
HOLD_RESIDUAL_PS = 0.5


def hold_figures(figures, waves, kvco_mhz_per_v, where):
    """Spur of each harmonic in dBc, the worst and its harmonic, and the ripple over the hold."""
    balanced = balance_figures(figures, where)
    missing = [name for name in ("offset_hold_ps", "charge_hold_fc") if name not in figures]
    if missing:
        raise SimulationError(f"balance deck printed no {', '.join(missing)} (see {where})")
    if abs(figures["offset_hold_ps"] - balanced["zero_ps"]) > HOLD_AGREEMENT_PS:
        raise SimulationError(f"hold at {figures['offset_hold_ps']:.3f} ps, not at the zero "
                              f"{balanced['zero_ps']:.3f} ps (see {where})")
    residual = figures["charge_hold_fc"] / balanced["slope"]
    if not abs(residual) < HOLD_RESIDUAL_PS:
        raise SimulationError(f"the hold pumps {figures['charge_hold_fc']:.3f} fC a cycle, "
                              f"{residual:+.2f} ps off its zero (see {where})")

    # tones over whole reference cycles after settling
    start = SETTLE_CYCLES * REF_PERIOD
    stop = start + HOLD_CYCLES * REF_PERIOD
    time, vctrl = waves["time"], waves["v(vctrl)"]
    measure.covers(time, stop, 0.01 * REF_PERIOD)
    amplitudes = measure.harmonic_amplitudes(time, vctrl, REF_PERIOD, start, HOLD_CYCLES, HARMONICS)
    spurs = [measure.spur_dbc(kvco_mhz_per_v * 1e6, amplitude, harmonic, 1 / REF_PERIOD)
             for harmonic, amplitude in enumerate(amplitudes, start=1)]
    worst = measure.worst(spurs, max)
    inside = (time >= start) & (time <= stop)
    return {"zero_ps": balanced["zero_ps"], "static_ps": balanced["static_ps"], "residual_ps": residual, "amplitudes_v": amplitudes,
            "spurs_dbc": spurs, "spur_dbc": worst, "harmonic": spurs.index(worst) + 1,
            "ripple_mv": 1e3 * float(np.ptp(vctrl[inside]))}


def hold(env, name, point):
    folder = env.folder / f"hold_{name.replace('.', '_')}"
    params = {"vlock": f"{point.vctrl:.4f}", "tolerance": f"{TOLERANCE:g}", "settle_cycles": SETTLE_CYCLES,
              "measure_cycles": HOLD_MEASURE_CYCLES, "hold_cycles": HOLD_CYCLES}
    with fit.ngspice_slot():
        figures, seconds = run(env, folder, DECK, params)
    try:
        result = hold_figures(figures, read_raw(folder / "hold.raw"), point.kvco_mhz_per_v, folder / "run.log")
    except measure.MeasureError as error:
        raise SimulationError(f"channel {name}: {error} (see {folder})") from error
    progress(f"spur {name}: held at {result['zero_ps']:+.3f} ps for {HOLD_CYCLES} cycles in {seconds:.0f} s ({folder})")
    return result


def run_mode(env):
    started = clock.monotonic()
    cpu_start = fit.bench_cpu_seconds()
    progress(f"spur: {env.corner}, {workers()} workers")

    # find both lock points
    oscillator = Oscillator(env)
    points = lock.lock_points(env, oscillator)
    search_cpu = fit.bench_cpu_seconds() - cpu_start
    progress(f"spur: {oscillator.runs} oscillator runs and the bench took {search_cpu:.0f} s of CPU")

    # balance and hold both channels, and balance again at half the tolerance
    # The pump bench runs only mismatch samples in a sign-off run, so its deck's tolerance is
    # checked here, at each corner's own point, on the same balance.
    with ThreadPoolExecutor(2 * len(CHANNELS)) as pool:
        futures = {name: pool.submit(hold, env, name, points[name]) for name in CHANNELS}
        halves = {name: pool.submit(balance, env, name, points[name].vctrl, TOLERANCE / 2, "_half_reltol")
                  for name in CHANNELS}
        results = {name: future.result() for name, future in futures.items()}
        shifts = {name: abs(future.result()["static_ps"] - results[name]["static_ps"])
                  for name, future in halves.items()}

    for name in CHANNELS:
        point, result = points[name], results[name]
        tones = ", ".join(f"{1e3 * a:.3f}" for a in result["amplitudes_v"])
        progress(f"spur {name}: code {point.code}, VCTRL {point.vctrl:.4f} V, Kvco {point.kvco_mhz_per_v:.1f} MHz/V, "
                 f"tones {tones} mV, worst at {result['harmonic']} x 80 MHz")
        figure("code", point.code)
        figure("lock_vctrl_v", point.vctrl)
        figure("kvco_mhz_per_v", point.kvco_mhz_per_v)
        figure("spur_dbc", result["spur_dbc"])
        figure("spur_harmonic", result["harmonic"])
        figure("vctrl_ripple_mv", result["ripple_mv"])
        figure("hold_residual_ps", result["residual_ps"])
        figure("static_phase_signed_ps", result["static_ps"])
        figure("reltol_shift_ps", shifts[name])

    figure("lock_search_cpu_s", search_cpu)
    figure("spur_cpu_s", fit.bench_cpu_seconds() - cpu_start)
    progress(f"spur: done in {clock.monotonic() - started:.0f} s")
    moved = [f"{name} GHz by {shift:.2f} ps" for name, shift in shifts.items() if shift >= SHIFT_LIMIT_PS]
    if moved:
        raise SimulationError(f"halving reltol moved the static phase error of {', '.join(moved)}, "
                              f"not under {SHIFT_LIMIT_PS:g} ps")
