"""Loop model fit from the block decks."""

import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, measure
from .common import REF_PERIOD, WINDOW_MARGIN, cpu_seconds, progress, workers
from .spice import ROOT, SimulationError, read_raw, run

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model.parameters import Parameters  # noqa: E402

# The down half's current falls off below about 0.45 V at slow, and three points (0.30 V, mid
# supply, vdd - 0.30 V) put a straight line across that knee: at slow and 0.54 V the table read
# 6 uA of mismatch against 0.8 uA from the pump deck there, and the model settled 5.8 ps early
# against about 2 ps in the settling run. Five points put the lock points between measured
# ones, at 3.4 s of CPU a run.
PUMP_POINTS = 5
# PHASE_OK window sweeps on each side (ns, ps): a coarse one outward from the centre to 1.5 ns, then
# a fine one across the coarse step where PHASE_OK fails. A cycle of pfd_window.sp costs about 1.5 s
# of CPU, so the two passes take 21 cycles a side, against 70 at the fine step alone.
WINDOW_START_NS = 0.1
WINDOW_COARSE_PS = 140
WINDOW_COARSE_CYCLES = 11
WINDOW_FINE_PS = 20
# a measured error may lie this far from the one the deck programs (crossings read between time points)
WINDOW_ERROR_TOLERANCE_S = 8e-12
# overlap is read with FB this late, as the noise mode reads it
OVERLAP_ERROR_NS = 0.2

_slots = {}
_lock = threading.Lock()


def ngspice_slot():
    """A share of KELSO_WORKERS, held for the length of one ngspice run."""
    count = workers()
    with _lock:
        return _slots.setdefault(count, threading.BoundedSemaphore(count))


def _run(env, folder, deck, params):
    with ngspice_slot():
        return run(env, folder, deck, params)


# bench CPU, its own and its finished ngspice runs
bench_cpu_seconds = cpu_seconds


def _figure(figures, name, deck, folder):
    if name not in figures:
        raise SimulationError(f"{deck} printed no {name} (see {folder}/run.log)")
    value = figures[name]
    if not np.isfinite(value):
        raise SimulationError(f"{deck} printed {name} = {value} (see {folder}/run.log)")
    return value


def pump_currents(env, vctrl):
    folder = env.folder / "pump" / f"v{vctrl:.3f}"
    figures, _ = _run(env, folder, "pump.sp", {"vout": f"{vctrl:.4f}"})
    up = _figure(figures, "iup_ma", "pump.sp", folder)
    down = _figure(figures, "idn_ma", "pump.sp", folder)
    if up <= 0 or down <= 0:
        raise SimulationError(f"pump at {vctrl:.3f} V gives up {up:.3f} mA, down {down:.3f} mA")
    return 1e-3 * up, 1e-3 * down


def pump_table(env, points=PUMP_POINTS):
    volts = [round(v, 4) for v in np.linspace(WINDOW_MARGIN, env.vdd - WINDOW_MARGIN, points)]
    progress(f"fit: pump at {', '.join(f'{v:.2f}' for v in volts)} V")
    with ThreadPoolExecutor(len(volts)) as pool:
        currents = list(pool.map(lambda v: pump_currents(env, v), volts))
    return volts, [c[0] for c in currents], [c[1] for c in currents]


def pump_gain(env):
    """Up and down currents (A) that the pump delivers per unit of one-sided pulse in a step's
    first cycle at VHOLD, from one transient of three copies with FB late, on time and early."""
    folder = env.folder / "pump_gain"
    figures, _ = _run(env, folder, "pump_gain.sp", {"vlock": f"{env.vdd / 2:.4f}"})
    up = _figure(figures, "up_gain_ma", "pump_gain.sp", folder)
    down = _figure(figures, "down_gain_ma", "pump_gain.sp", folder)
    return 1e-3 * up, 1e-3 * down


def gain_fractions(vdd, volts, up, down, gains):
    """Each half's small-signal gain as a fraction of its DC current at VHOLD."""
    vhold = vdd / 2
    return {"pump_gain_up": gains[0] / float(np.interp(vhold, volts, up)),
            "pump_gain_down": gains[1] / float(np.interp(vhold, volts, down))}


def detector_run(env, error_ns):
    folder = env.folder / "pfd" / f"e{error_ns:+.3f}"
    figures, _ = _run(env, folder, "pfd.sp", {"error_ns": f"{error_ns:.4f}"})
    ok = _figure(figures, "phase_ok", "pfd.sp", folder)
    if ok not in (0.0, 1.0):
        raise SimulationError(f"pfd.sp printed phase_ok = {ok} (see {folder}/run.log)")
    return figures, ok == 1.0


def window_sweep(env, sign, start_ns, step_ps, cycles, name):
    """Phase errors (s) and PHASE_OK readings of a sweep outward from sign * start_ns in steps of
    step_ps, one a cycle. The deck runs one more cycle ahead of the sweep, whose reading is dropped
    because it follows the operating point."""
    folder = env.folder / "pfd_window" / name
    step_ns = sign * step_ps * 1e-3
    params = {"start_ns": f"{sign * start_ns - step_ns:.4f}", "step_ps": f"{sign * step_ps:g}", "cycles": cycles + 1}
    _run(env, folder, "pfd_window.sp", params)
    waves = read_raw(folder / "window.raw")
    try:
        vdd = float(np.median(waves["v(vdd)"]))
        errors, ok = measure.phase_ok_cycles(waves["time"], waves["v(ref)"], waves["v(fb)"], waves["v(phase_ok)"],
                                             0.5 * vdd, 0.8 * REF_PERIOD)
    except (KeyError, measure.MeasureError) as error:
        raise SimulationError(f"pfd_window.sp: {error} (see {folder})") from error
    programmed = 1e-9 * (sign * start_ns + step_ns * np.arange(-1, cycles))
    if errors.size != programmed.size or np.max(np.abs(errors - programmed)) > WINDOW_ERROR_TOLERANCE_S:
        raise SimulationError(f"pfd_window.sp read {errors.size} cycles that do not follow the {programmed.size} "
                              f"it programs (see {folder})")
    return programmed[1:], ok[1:]


def window_end(env, sign):
    """One end of the PHASE_OK window (s), halfway between the outermost fine step that reads ok
    and the next one."""
    side = "late" if sign > 0 else "early"
    try:
        coarse = window_sweep(env, sign, WINDOW_START_NS, WINDOW_COARSE_PS, WINDOW_COARSE_CYCLES, f"{side}_coarse")
        inside, outside = measure.window_end(*coarse)
        # The fine sweep starts half a coarse step inside the last coarse reading that was ok,
        # because a reading within a time step of the end can differ between two sweeps: the
        # fine sweep of the project's detector at fast read not ok where the coarse had read ok.
        start_ns = max(WINDOW_START_NS, abs(inside) * 1e9 - 0.5e-3 * WINDOW_COARSE_PS)
        cycles = int(round((abs(outside) * 1e9 - start_ns) / (WINDOW_FINE_PS * 1e-3))) + 1
        fine = window_sweep(env, sign, start_ns, WINDOW_FINE_PS, cycles, f"{side}_fine")
        inside, outside = measure.window_end(*fine)
    except measure.MeasureError as error:
        raise SimulationError(f"PHASE_OK window, {side} side: {error} (see {env.folder}/pfd_window)") from error
    return 0.5 * (inside + outside)


def detector(env, sweep=True):
    """Overlap of both pump halves and the PHASE_OK window [early, late] in s, or None for the
    window without the sweep."""
    window = None
    if not sweep:
        progress("fit: detector overlap")
        figures, _ = detector_run(env, OVERLAP_ERROR_NS)
    else:
        reach = WINDOW_START_NS + 1e-3 * WINDOW_COARSE_PS * (WINDOW_COARSE_CYCLES - 1)
        progress(f"fit: detector overlap, and PHASE_OK swept out to +-{reach:g} ns")
        with ThreadPoolExecutor(3) as pool:
            late = pool.submit(window_end, env, +1)
            early = pool.submit(window_end, env, -1)
            figures, _ = detector_run(env, OVERLAP_ERROR_NS)
            window = [early.result(), late.result()]
    overlap = _figure(figures, "overlap_ns", "pfd.sp", env.folder / "pfd")
    if not 0 <= overlap < 5:
        raise SimulationError(f"pfd.sp overlap of {overlap} ns is not credible")
    return 1e-9 * overlap, window


def block_figures(env, window=True):
    """Pump table and gain, overlap, PHASE_OK window and filter values at the corner. Without
    window the PHASE_OK sweeps are left out and the window is None, for a bench whose model
    runs no PHASE_OK."""
    with ThreadPoolExecutor(3) as pool:
        pump = pool.submit(pump_table, env)
        detected = pool.submit(detector, env, window)
        gain = pool.submit(pump_gain, env)
        with ngspice_slot():
            drawn = blocks.drawn_filter(env)
        volts, up, down = pump.result()
        overlap, window = detected.result()
        gains = gain.result()
    return {"r_ohm": drawn["r_ohm"], "c1_f": drawn["c1_f"], "c2_drawn_f": drawn["c2_f"],
            "pump_volts": volts, "pump_up_a": up, "pump_down_a": down, "overlap_s": overlap,
            "phase_ok_window_s": window, **gain_fractions(env.vdd, volts, up, down, gains)}


def parameters(env, figures, tuning, feedback_delay_s, node_f, codes_vhold_ghz=None, pole_zero=None,
               origin=""):
    """Parameters from the block figures and the oscillator-side figures that the caller measured.

    tuning maps code -> [volts, GHz], node_f is the whole VCTRL node capacitance, and
    pole_zero is (pole_hz, zero_hz) of the tuning port, or None for a static port.
    """
    pole, zero = pole_zero if pole_zero else (None, None)
    missing = [name for name in ("pump_gain_up", "pump_gain_down") if name not in figures]
    if missing:
        raise SimulationError(f"the fit at {env.corner} has no {' or '.join(missing)}")
    if node_f < figures["c2_drawn_f"]:
        raise SimulationError(f"VCTRL node of {node_f * 1e12:.3f} pF is below the drawn C2 "
                              f"of {figures['c2_drawn_f'] * 1e12:.3f} pF")
    try:
        return Parameters(
            corner=env.corner, vdd=env.vdd, ref_period_s=REF_PERIOD, r_ohm=figures["r_ohm"],
            c1_f=figures["c1_f"], c2_f=node_f, pump_volts=figures["pump_volts"],
            pump_up_a=figures["pump_up_a"], pump_down_a=figures["pump_down_a"],
            pump_gain_up=figures["pump_gain_up"], pump_gain_down=figures["pump_gain_down"],
            overlap_s=figures["overlap_s"], feedback_delay_s=feedback_delay_s, tuning=tuning,
            codes_vhold_ghz=codes_vhold_ghz, tuning_pole_hz=pole, tuning_zero_hz=zero,
            phase_ok_window_s=figures["phase_ok_window_s"], origin=origin).validate()
    except ValueError as error:
        raise SimulationError(f"the fit at {env.corner} is not usable: {error}") from error


def assemble(env, tuning, feedback_delay_s, node_f, codes_vhold_ghz=None, pole_zero=None, origin=""):
    """Run the pump, detector and filter decks and build the corner's Parameters."""
    figures = block_figures(env)
    return parameters(env, figures, tuning, feedback_delay_s, node_f, codes_vhold_ghz, pole_zero, origin)
