"""Lock point of each channel."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from .common import CHANNELS, CODES, Oscillator, progress, window, workers
from .spice import SimulationError

# second tuning point, this far from VHOLD toward the target
STEP_V = 0.05
# A code this close to its target, in parts of the mean step, is the nearest one even where the
# bank's steps are 0.7 of their mean; a code further away is compared with its neighbour.
ACCEPT_STEPS = 0.3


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


def predicted_code(first_ghz, last_ghz, target_ghz, codes=CODES):
    """The code whose 1/f^2 lies nearest the target's on the line from code 0 to the last code."""
    values = [float(value) for value in (first_ghz, last_ghz, target_ghz)]
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise SimulationError(f"frequencies {values} GHz are not usable")
    if values[1] >= values[0]:
        raise SimulationError(f"the last code runs at {values[1]:.4f} GHz, not below code 0 at {values[0]:.4f} GHz")
    fraction = (values[2] ** -2 - values[0] ** -2) / (values[1] ** -2 - values[0] ** -2)
    return int(np.clip(np.rint(fraction * (codes - 1)), 0, codes - 1))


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


def nearest_code(oscillator, vhold, start, target_ghz, accept_ghz, codes=CODES):
    """The code nearest the target at VHOLD, walking from start until the target is passed."""
    code = start
    frequency = oscillator.frequency(code, vhold)
    while abs(frequency - target_ghz) > accept_ghz:
        # a higher code adds capacitance and runs slower
        neighbour = code + (1 if frequency > target_ghz else -1)
        if not 0 <= neighbour < codes:
            break
        further = oscillator.frequency(neighbour, vhold)
        if abs(further - target_ghz) >= abs(frequency - target_ghz):
            break
        code, frequency = neighbour, further
    return code, frequency


def channel_point(oscillator, name, vhold, start, accept_ghz, vdd):
    target = CHANNELS[name][0]
    code, at_hold = nearest_code(oscillator, vhold, start, target, accept_ghz)

    # then a step toward the target
    volts = (vhold, round(vhold + (STEP_V if at_hold < target else -STEP_V), 4))
    frequencies = (at_hold, oscillator.frequency(code, volts[1]))
    try:
        vctrl, kvco = interpolate_lock(volts, frequencies, target, vdd)
    except SimulationError as error:
        raise SimulationError(f"channel {name} on code {code}: {error}") from error
    return LockPoint(name, code, vctrl, kvco, volts, frequencies)


def bank_ends(oscillator, vhold):
    """Code 0 and the last code at VHOLD in GHz, and how near its target a code is taken as nearest."""
    table = oscillator.table([(0, vhold), (CODES - 1, vhold)])
    first, last = table[(0, vhold)], table[(CODES - 1, vhold)]
    return first, last, ACCEPT_STEPS * (first - last) / (CODES - 1)


def lock_points(env, oscillator=None):
    """Code, VCTRL and oscillator gain of both channels at VHOLD's nearest code."""
    oscillator = oscillator or Oscillator(env)
    vhold = round(env.vdd / 2, 4)

    # place each channel's code between both ends of the bank
    progress(f"lock: codes 0 and {CODES - 1} at VHOLD {vhold} V on {workers()} workers")
    first, last, accept = bank_ends(oscillator, vhold)
    starts = {name: predicted_code(first, last, target) for name, (target, _) in CHANNELS.items()}
    progress("lock: " + ", ".join(f"{name} GHz near code {code}" for name, code in starts.items()))

    # find each nearest code and its tuning slope, both channels at once
    with ThreadPoolExecutor(min(len(CHANNELS), workers())) as pool:
        futures = {name: pool.submit(channel_point, oscillator, name, vhold, start, accept, env.vdd)
                   for name, start in starts.items()}
        points = {name: future.result() for name, future in futures.items()}
    for name, point in points.items():
        progress(f"lock {name}: code {point.code}, {point.frequencies_ghz[0]:.4f} GHz at VHOLD, "
                 f"VCTRL {point.vctrl:.4f} V, Kvco {point.kvco_mhz_per_v:.1f} MHz/V")
    return points
