"""Oscillator-side deck runs."""

import numpy as np
from scipy.interpolate import PchipInterpolator

from .common import CODES, WINDOW_MARGIN
from .spice import SimulationError, run

TUNING_POINTS = 7
DIVIDER_PERIODS = 3


def window_points(vdd, count=TUNING_POINTS):
    """VCTRL points across the control window, VHOLD among them for an odd count."""
    return [float(v) for v in np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, count)]


def tuning_curve(env, oscillator, code, volts, known=None):
    """Frequencies in GHz of one code at the given VCTRL points, which must rise.

    known maps VCTRL to a frequency already measured for this code, which is not run again.
    """
    volts = [float(v) for v in volts]
    if len(volts) < 2 or np.any(np.diff(volts) <= 0):
        raise SimulationError("tuning points must rise")
    known = known or {}
    reuse = {v: next((f for k, f in known.items() if abs(k - v) < 1e-9), None) for v in volts}
    table = oscillator.table([(code, v) for v in volts if reuse[v] is None])
    frequencies = np.array([reuse[v] if reuse[v] is not None else table[(code, v)] for v in volts])
    if np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"code {code}: frequency does not rise with VCTRL")
    return frequencies


def lock_point(env, oscillator, target_ghz, count=TUNING_POINTS):
    """Bank code nearest the target at VHOLD, its tuning curve and the VCTRL on target."""
    vhold = env.vdd / 2
    at_hold = {}

    # search the bank at VHOLD
    low, high = 0, CODES - 1
    while high - low > 1:
        middle = (low + high) // 2
        at_hold[middle] = oscillator.frequency(middle, vhold)
        if at_hold[middle] > target_ghz:
            low = middle
        else:
            high = middle
    for code in (low, high):
        if code not in at_hold:
            at_hold[code] = oscillator.frequency(code, vhold)

    # take the nearer code first, the other if the target lies outside its window
    order = sorted((low, high), key=lambda code: abs(at_hold[code] - target_ghz))
    volts = window_points(env.vdd, count)
    for code in order:
        frequencies = tuning_curve(env, oscillator, code, volts, {vhold: at_hold[code]})
        if frequencies[0] <= target_ghz <= frequencies[-1]:
            vctrl = float(PchipInterpolator(frequencies, volts)(target_ghz))
            return code, vctrl, volts, frequencies
    raise SimulationError(f"{target_ghz} GHz lies in neither window of codes {low} and {high}")


def drawn_filter(env):
    """R in ohms, C1 and the drawn C2 in F, from the filter deck."""
    folder = env.folder / "filter"
    figures, _ = run(env, folder, "filter.sp", {})
    missing = [name for name in ("r_kohm", "c1_pf", "c2_pf") if name not in figures]
    if missing:
        raise SimulationError(f"filter deck printed no {', '.join(missing)} (see {folder}/run.log)")
    values = {"r_ohm": figures["r_kohm"] * 1e3, "c1_f": figures["c1_pf"] * 1e-12, "c2_f": figures["c2_pf"] * 1e-12}
    if not all(np.isfinite(v) and v > 0 for v in values.values()):
        raise SimulationError(f"filter deck gave {values}")
    return values


def divider_delay(env, ratio, frequency_ghz):
    """Delay in s from the tank's zero crossing to FB, from the divider deck."""
    folder = env.folder / "divider" / f"ratio{ratio:02d}"
    # Three FB periods give the delay and the ratio, at a third of the deck's default length.
    figures, _ = run(env, folder, "divider.sp", {"ratio": ratio, "freq_ghz": f"{frequency_ghz:.4f}",
                                                 "periods": DIVIDER_PERIODS})
    divide = ratio + 16
    if "fb_delay_ps" not in figures or "ratio" not in figures:
        raise SimulationError(f"divider deck printed no fb_delay_ps (see {folder}/run.log)")
    if abs(figures["ratio"] - divide) > 1e-3:
        raise SimulationError(f"divider divides by {figures['ratio']:.3f}, not {divide}")
    return figures["fb_delay_ps"] * 1e-12


def feedback_buffer_delay(env):
    """Delay in s of the kit buffer that drives FB into the detector."""
    folder = env.folder / "feedback_buffer"
    figures, _ = run(env, folder, "loop_edge.sp", {})
    if "buffer_delay_ps" not in figures:
        raise SimulationError(f"buffer deck printed no buffer_delay_ps (see {folder}/run.log)")
    return figures["buffer_delay_ps"] * 1e-12


def tuning_port(env, code):
    """Pole and zero in Hz from VCTRL to frequency and the VCTRL capacitance in F at loop
    frequencies, from the tuning deck."""
    folder = env.folder / "tuning" / f"code{code:02d}"
    figures, _ = run(env, folder, "tuning.sp", {"code": code})
    names = ("tuning_pole_mhz", "tuning_zero_mhz", "vctrl_cap_loop_pf")
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"tuning deck printed no {', '.join(missing)} (see {folder}/run.log)")
    return {"pole_hz": figures["tuning_pole_mhz"] * 1e6, "zero_hz": figures["tuning_zero_mhz"] * 1e6,
            "vctrl_cap_f": figures["vctrl_cap_loop_pf"] * 1e-12}


def pump_side_capacitance(env):
    """VCTRL capacitance in F of the pump, filter and wire alone, probed as the VCTRL deck does."""
    folder = env.folder / "pump_side"
    figures, _ = run(env, folder, "loop_pump_cap.sp", {})
    if "pump_side_cap_pf" not in figures:
        raise SimulationError(f"pump side deck printed no pump_side_cap_pf (see {folder}/run.log)")
    return figures["pump_side_cap_pf"] * 1e-12
