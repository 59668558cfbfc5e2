"""Loop model fit from the block decks."""

import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks
from .common import REF_PERIOD, WINDOW_MARGIN, cpu_seconds, progress, workers
from .spice import ROOT, SimulationError, run

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model.parameters import Parameters  # noqa: E402

PUMP_POINTS = 3
# Each pfd.sp run costs about half a minute of CPU, so the PHASE_OK window is only probed at these
# errors (ns) on each side, and its ends are taken at the largest one that reads ok.
WINDOW_PROBES_NS = (0.5, 0.35, 0.2)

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


def window_end(env, sign):
    """Largest probed error on one side that reads ok, and the figures of the first probe.

    Probes run from the outside in. The window's true end lies between the probe
    returned and the next larger one, so the window taken is never too wide.
    """
    first = None
    for probe in WINDOW_PROBES_NS:
        figures, ok = detector_run(env, sign * probe)
        first = first or figures
        if ok:
            return sign * probe * 1e-9, first
    raise SimulationError(f"PHASE_OK reads not ok at {sign * WINDOW_PROBES_NS[-1]:+.2f} ns of error")


def detector(env):
    """Overlap of both pump halves and the PHASE_OK window [early, late] in s."""
    progress(f"fit: detector and PHASE_OK at +-{WINDOW_PROBES_NS[0]:g} ns")
    with ThreadPoolExecutor(2) as pool:
        late = pool.submit(window_end, env, +1)
        early = pool.submit(window_end, env, -1)
        (late_end, figures), (early_end, _) = late.result(), early.result()
    overlap = _figure(figures, "overlap_ns", "pfd.sp", env.folder / "pfd")
    if not 0 <= overlap < 5:
        raise SimulationError(f"pfd.sp overlap of {overlap} ns is not credible")
    return 1e-9 * overlap, [early_end, late_end]


def block_figures(env):
    """Pump table and gain, overlap, PHASE_OK window and filter values at the corner."""
    with ThreadPoolExecutor(3) as pool:
        pump = pool.submit(pump_table, env)
        detected = pool.submit(detector, env)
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
