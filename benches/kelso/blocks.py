"""Oscillator-side deck runs."""

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import lock
from .common import CODES, WINDOW_MARGIN
from .spice import SimulationError, run

# The settling run's oscillator is a spline through these points. Five put 0.15 V between them,
# about the settling run's largest VCTRL excursion.
TUNING_POINTS = 5
DIVIDER_PERIODS = 1
# the codes with one bit on, and code 0, from which bank_from_bits builds every code
BIT_CODES = tuple([0] + [1 << bit for bit in range(5)])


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

    # place the code between both ends of the bank, then walk to the nearest one at VHOLD
    first, last, accept = lock.bank_ends(oscillator, vhold)
    start = lock.predicted_code(first, last, target_ghz)
    code, at_hold = lock.nearest_code(oscillator, vhold, start, target_ghz, accept)

    # take the nearest code, or its neighbour on the target's side if the target lies outside its window
    neighbour = code + (1 if at_hold > target_ghz else -1)
    volts = window_points(env.vdd, count)
    for candidate in [code] + ([neighbour] if 0 <= neighbour < CODES else []):
        known = {vhold: at_hold} if candidate == code else {}
        frequencies = tuning_curve(env, oscillator, candidate, volts, known)
        if frequencies[0] <= target_ghz <= frequencies[-1]:
            vctrl = float(PchipInterpolator(frequencies, volts)(target_ghz))
            return candidate, vctrl, volts, frequencies
    raise SimulationError(f"{target_ghz} GHz lies in neither window of codes {code} and {neighbour}")


def bank_from_bits(measured_ghz, codes=CODES):
    """Every code's frequency in GHz at one VCTRL from code 0 and the codes with one bit on.

    The tank's 1/f^2 is 4 pi^2 L C, and the bank's bits add their capacitance to C, so a code's
    1/f^2 is that of code 0 plus the increase that each of its bits gives alone. measured_ghz
    maps a code to its measured frequency and must hold BIT_CODES. A code measured as well is
    returned as predicted, so that the caller can compare the two.
    """
    missing = [code for code in BIT_CODES if code not in measured_ghz]
    if missing:
        raise SimulationError(f"bank fit needs codes {', '.join(map(str, missing))}")
    values = {code: float(measured_ghz[code]) for code in BIT_CODES}
    if not all(np.isfinite(f) and f > 0 for f in values.values()):
        raise SimulationError(f"bank fit got frequencies {values}")
    base = values[0] ** -2
    increase = [values[1 << bit] ** -2 - base for bit in range(5)]
    if min(increase) <= 0:
        raise SimulationError("a bank bit does not lower the frequency")
    return [float((base + sum(step for bit, step in enumerate(increase) if code >> bit & 1)) ** -0.5)
            for code in range(codes)]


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
    # One FB period after the power-up transient gives the delay and the ratio; the delay
    # read the same to 0.01 ps as with three periods at typ, at 57% of the CPU time.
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
