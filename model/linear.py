"""Linear loop gain."""

import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar


def _terms(params, code, divide, vctrl):
    current = 0.5 * (params.pump_up_gain(vctrl) + params.pump_down_gain(vctrl))
    kvco = params.kvco_hz_per_v(code, vctrl)
    if not kvco > 0:
        raise ValueError(f"Kvco of code {code} at {vctrl:.3f} V is {kvco:.3g} Hz/V")
    return current, kvco


def magnitude(params, code, divide, vctrl, hertz, sampling=True):
    """|L(j 2 pi f)| of the open loop."""
    current, kvco = _terms(params, code, divide, vctrl)
    omega = 2 * math.pi * np.asarray(hertz, dtype=float)
    c1, c2, r = params.c1_f, params.c2_f, params.r_ohm
    series = c1 * c2 / (c1 + c2)
    gain = current * kvco / (divide * omega ** 2 * (c1 + c2))
    gain = gain * np.hypot(1, omega * r * c1) / np.hypot(1, omega * r * series)
    if params.tuning_pole_hz is not None:
        gain = gain * np.hypot(1, omega / (2 * math.pi * params.tuning_zero_hz))
        gain = gain / np.hypot(1, omega / (2 * math.pi * params.tuning_pole_hz))
    if sampling:
        half = omega * params.ref_period_s / 2
        gain = gain * np.sinc(half / math.pi)
    return gain


def phase(params, hertz, sampling=True, delay=True):
    """Angle of L(j 2 pi f) in degrees, unwrapped, -180 at DC."""
    omega = 2 * math.pi * np.asarray(hertz, dtype=float)
    c1, c2, r = params.c1_f, params.c2_f, params.r_ohm
    series = c1 * c2 / (c1 + c2)
    angle = -math.pi + np.arctan(omega * r * c1) - np.arctan(omega * r * series)
    if params.tuning_pole_hz is not None:
        angle = angle + np.arctan(omega / (2 * math.pi * params.tuning_zero_hz))
        angle = angle - np.arctan(omega / (2 * math.pi * params.tuning_pole_hz))

    # The detector updates the pump once a reference period, a zero-order hold of T/2 lag.
    if sampling:
        angle = angle - omega * params.ref_period_s / 2
    if delay:
        angle = angle - omega * params.feedback_delay_s
    return np.degrees(angle)


def loop_gain(params, code, divide, vctrl, sampling=True, delay=True):
    """Open-loop unity-gain frequency (Hz) and phase margin (degrees)."""
    low, high = 1e3, 0.5 / params.ref_period_s

    def excess(hertz):
        return math.log(float(magnitude(params, code, divide, vctrl, hertz, sampling)))

    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError("the open-loop gain does not cross unity below half the reference")
    crossover = brentq(lambda x: excess(math.exp(x)), math.log(low), math.log(high), xtol=1e-12)
    crossover = math.exp(crossover)
    margin = 180.0 + float(phase(params, crossover, sampling, delay))
    return crossover, margin


def closed_loop_db(params, code, divide, vctrl, hertz, sampling=True, delay=True):
    """|L / (1 + L)| in dB, the output phase against N times the reference phase."""
    gain = magnitude(params, code, divide, vctrl, hertz, sampling)
    gain = gain * np.exp(1j * np.radians(phase(params, hertz, sampling, delay)))
    return 20 * np.log10(np.abs(gain / (1 + gain)))


def closed_loop(params, code, divide, vctrl, sampling=True, delay=True, points=2001):
    """Closed-loop -3 dB frequency (Hz) and peaking (dB) of the transfer to the output phase."""
    low, high = 1e3, 0.5 / params.ref_period_s

    def response(log_hertz):
        return float(closed_loop_db(params, code, divide, vctrl, math.exp(log_hertz), sampling, delay))

    # locate the peak on a grid, then refine it between its neighbours
    grid = np.linspace(math.log(low), math.log(high), points)
    values = closed_loop_db(params, code, divide, vctrl, np.exp(grid), sampling, delay)
    if not np.all(np.isfinite(values)):
        raise ValueError("the closed-loop response is not finite")
    top = int(np.argmax(values))
    peaking = float(values[top])
    if 0 < top < points - 1:
        refined = minimize_scalar(lambda x: -response(x), bounds=(grid[top - 1], grid[top + 1]), method="bounded",
                                  options={"xatol": 1e-9})
        peaking = max(peaking, -float(refined.fun))

    # the first fall through -3 dB above the peak
    limit = -10 * math.log10(2)
    below = np.nonzero(values[top:] < limit)[0]
    if values[0] < limit or below.size == 0:
        raise ValueError("the closed-loop response does not fall through -3 dB below half the reference")
    index = top + int(below[0])
    corner = brentq(lambda x: response(x) - limit, grid[index - 1], grid[index], xtol=1e-12)
    return math.exp(corner), peaking
