"""Lock point of each channel."""

from dataclasses import dataclass

import numpy as np

from . import blocks
from .common import CHANNELS, Oscillator, progress, window, workers
from .spice import SimulationError

# second tuning point, this far from VHOLD toward the target
STEP_V = 0.05


@dataclass
class LockPoint:
    name: str
    code: int
    vctrl: float
    kvco_mhz_per_v: float
    volts: tuple
    frequencies_ghz: tuple


def nearest_codes(codes_ghz):
    """Each channel's code nearest its target, from a list of frequencies in code order."""
    return {name: int(np.argmin([abs(f - target) for f in codes_ghz])) for name, (target, _) in CHANNELS.items()}


def interpolate_lock(volts, frequencies_ghz, target_ghz, vdd):
    """VCTRL on target by the line through two tuning points, and its slope in MHz/V.

    The lock voltage must lie inside the control window and the frequency must rise with VCTRL.
    """
    volts = [float(v) for v in volts]
    frequencies = [float(f) for f in frequencies_ghz]
    if len(volts) != 2 or len(frequencies) != 2:
        raise SimulationError("a lock point needs exactly two tuning points")
    if not all(np.isfinite(volts + frequencies + [target_ghz])):
        raise SimulationError(f"tuning points {volts} V, {frequencies} GHz are not all finite")
    if volts[0] == volts[1]:
        raise SimulationError("both tuning points lie at one VCTRL")
    slope = (frequencies[1] - frequencies[0]) / (volts[1] - volts[0])
    if slope <= 0:
        raise SimulationError(f"frequency does not rise with VCTRL ({1e3 * slope:.1f} MHz/V)")
    vctrl = volts[0] + (target_ghz - frequencies[0]) / slope
    low, _, high = window(vdd)
    if not low <= vctrl <= high:
        raise SimulationError(f"{target_ghz} GHz needs VCTRL {vctrl:.3f} V, outside the window "
                              f"{low:.2f} to {high:.2f} V")
    return vctrl, 1e3 * slope


def lock_points(env, oscillator=None):
    """Code, VCTRL and oscillator gain of both channels at VHOLD's nearest code."""
    oscillator = oscillator or Oscillator(env)
    vhold = round(env.vdd / 2, 4)

    # build the bank from its bit codes
    progress(f"lock: codes {list(blocks.BIT_CODES)} at VHOLD {vhold} V on {workers()} workers")
    table = oscillator.table([(code, vhold) for code in blocks.BIT_CODES])
    built = blocks.bank_from_bits({code: table[(code, vhold)] for code in blocks.BIT_CODES})
    codes = nearest_codes(built)

    # measure each chosen code at VHOLD
    progress(f"lock: codes {sorted(set(codes.values()))} at VHOLD")
    table.update(oscillator.table([(code, vhold) for code in set(codes.values())]))

    # then a step toward each target
    seconds = {}
    for name, code in codes.items():
        direction = 1 if table[(code, vhold)] < CHANNELS[name][0] else -1
        seconds[name] = round(vhold + direction * STEP_V, 4)
    progress("lock: " + ", ".join(f"code {codes[name]} at {volts} V" for name, volts in seconds.items()))
    table.update(oscillator.table([(codes[name], volts) for name, volts in seconds.items()]))

    points = {}
    for name, code in codes.items():
        volts = (vhold, seconds[name])
        frequencies = tuple(table[(code, v)] for v in volts)
        try:
            vctrl, kvco = interpolate_lock(volts, frequencies, CHANNELS[name][0], env.vdd)
        except SimulationError as error:
            raise SimulationError(f"channel {name} on code {code}: {error}") from error
        points[name] = LockPoint(name, code, vctrl, kvco, volts, frequencies)
        progress(f"lock {name}: code {code}, VCTRL {vctrl:.4f} V, Kvco {kvco:.1f} MHz/V")
    return points
