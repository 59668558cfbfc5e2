"""Loop model across temperature."""

import math
from dataclasses import dataclass

import numpy as np

from model.loop import Loop, lock_vctrl

SLIP_COUNTS = 2
PHASE_OK_MISSES = 4
LOCK_CYCLES = 1024


class Drift:
    """Fits of one process at several temperatures, read between them by linear interpolation.

    It stands in for Parameters in the loop model. Every figure, the tuning curves and the
    pump table included, follows the temperature that was last set.
    """

    SCALARS = ("r_ohm", "c1_f", "c2_f", "overlap_s", "feedback_delay_s", "pump_gain_up", "pump_gain_down")

    def __init__(self, fits):
        if len(fits) < 2:
            raise ValueError("a drift needs fits at two temperatures or more")
        self.temperatures = sorted(float(t) for t in fits)
        if len(set(self.temperatures)) != len(self.temperatures):
            raise ValueError("two fits share a temperature")
        self.fits = [fits[key] for key in sorted(fits, key=float)]
        first = self.fits[0]
        for fit in self.fits[1:]:
            if fit.vdd != first.vdd or fit.ref_period_s != first.ref_period_s:
                raise ValueError(f"fit {fit.corner} has another supply or reference than {first.corner}")
            if (fit.tuning_pole_hz is None) != (first.tuning_pole_hz is None):
                raise ValueError("every fit must have a tuning pole, or none")
            if (fit.phase_ok_window_s is None) != (first.phase_ok_window_s is None):
                raise ValueError("every fit must have a PHASE_OK window, or none")
            if (fit.codes_vhold_ghz is None) != (first.codes_vhold_ghz is None):
                raise ValueError("every fit must have VHOLD frequencies, or none")
        self.vdd = first.vdd
        self.ref_period_s = first.ref_period_s
        self.set(self.temperatures[0])

    @property
    def vhold(self):
        return self.vdd / 2

    def set(self, temperature):
        temperature = float(temperature)
        low, high = self.temperatures[0], self.temperatures[-1]
        if not low - 1e-9 <= temperature <= high + 1e-9:
            raise ValueError(f"{temperature} C lies outside the fitted {low} to {high} C")
        index = int(np.clip(np.searchsorted(self.temperatures, temperature) - 1, 0, len(self.temperatures) - 2))
        span = self.temperatures[index + 1] - self.temperatures[index]
        weight = float(np.clip((temperature - self.temperatures[index]) / span, 0.0, 1.0))
        self.temperature = temperature
        self._pair = (self.fits[index], self.fits[index + 1], weight)
        for name in self.SCALARS:
            setattr(self, name, self._blend(lambda fit, name=name: getattr(fit, name)))
        first = self.fits[0]
        self.tuning_pole_hz = None if first.tuning_pole_hz is None else self._blend(lambda fit: fit.tuning_pole_hz)
        self.tuning_zero_hz = None if first.tuning_zero_hz is None else self._blend(lambda fit: fit.tuning_zero_hz)
        self.phase_ok_window_s = None
        if first.phase_ok_window_s is not None:
            self.phase_ok_window_s = [self._blend(lambda fit, k=k: fit.phase_ok_window_s[k]) for k in (0, 1)]
        self.codes_vhold_ghz = None
        if first.codes_vhold_ghz is not None:
            self.codes_vhold_ghz = list(self._blend(lambda fit: np.array(fit.codes_vhold_ghz)))
        return self

    def _blend(self, value):
        below, above, weight = self._pair
        if weight == 0.0:
            return value(below)
        if weight == 1.0:
            return value(above)
        return (1.0 - weight) * value(below) + weight * value(above)

    def frequency_hz(self, code, vctrl):
        return self._blend(lambda fit: fit.frequency_hz(code, vctrl))

    def kvco_hz_per_v(self, code, vctrl):
        return self._blend(lambda fit: fit.kvco_hz_per_v(code, vctrl))

    def pump_up(self, vctrl):
        return self._blend(lambda fit: fit.pump_up(vctrl))

    def pump_down(self, vctrl):
        return self._blend(lambda fit: fit.pump_down(vctrl))

    def pump_up_gain(self, vctrl):
        return self._blend(lambda fit: fit.pump_up_gain(vctrl))

    def pump_down_gain(self, vctrl):
        return self._blend(lambda fit: fit.pump_down_gain(vctrl))


def needed_vctrl(drift, code, divide, temperature):
    """VCTRL at which the code runs at divide times the reference at this temperature, or None
    where no VCTRL between the rails reaches it."""
    drift.set(temperature)
    try:
        return lock_vctrl(drift, code, divide)
    except ValueError:
        return None


def window_exit(temperatures, volts, low, high):
    """First temperature, in the order given, at which volts leaves [low, high], or None.

    The crossing is interpolated between the two points on either side of it. A point of
    None lies past the rails, so outside the window. Returns (temperature, side), where side
    is "low", "high" or "rail".
    """
    if len(temperatures) != len(volts) or len(temperatures) < 2:
        raise ValueError("temperatures and volts must be two or more values of equal length")
    if not all(isinstance(t, (int, float)) and math.isfinite(t) for t in temperatures):
        raise ValueError("temperatures must be finite numbers")
    steps = np.diff(temperatures)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("temperatures must run one way")
    if not low < high:
        raise ValueError("the window must have low < high")
    for value in volts:
        if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"VCTRL {value!r} is not a finite number or None")
    if volts[0] is None or not low <= volts[0] <= high:
        return temperatures[0], _side(volts[0], low)
    for index in range(1, len(volts)):
        value = volts[index]
        if value is not None and low <= value <= high:
            continue
        previous = volts[index - 1]
        side = _side(value, low)
        if value is None:
            return temperatures[index], side
        edge = low if side == "low" else high
        share = (edge - previous) / (value - previous)
        return temperatures[index - 1] + share * (temperatures[index] - temperatures[index - 1]), side
    return None


def _side(value, low):
    if value is None:
        return "rail"
    return "low" if value < low else "high"


class LockWatch:
    """The loss-of-lock rules, fed one reference period at a time from lock on.

    The count rule fires when the FB edges since lock differ from the reference periods
    by slip, and the phase rule when PHASE_OK fails in misses periods in a row.
    """

    def __init__(self, slip=SLIP_COUNTS, misses=PHASE_OK_MISSES):
        self.slip, self.misses = slip, misses
        self.periods = 0
        self.difference = 0
        self.failing = 0

    def update(self, edges, flag):
        """Count one period; returns "count" or "phase" when a rule fires, else None."""
        if isinstance(edges, (bool, np.bool_)) or not isinstance(edges, (int, np.integer)) or edges < 0:
            raise ValueError(f"period {self.periods}: {edges!r} is not an edge count")
        if not isinstance(flag, (bool, np.bool_)):
            raise ValueError(f"period {self.periods}: PHASE_OK {flag!r} is not true or false")
        self.periods += 1
        self.difference += int(edges) - 1
        self.failing = 0 if flag else self.failing + 1
        if abs(self.difference) >= self.slip:
            return "count"
        if self.failing >= self.misses:
            return "phase"
        return None


def loss_of_lock(fb_edges, phase_ok, slip=SLIP_COUNTS, misses=PHASE_OK_MISSES):
    """First period from lock at which a loss-of-lock rule fires, as (period, rule), or None.

    fb_edges holds the FB edge count of each reference period and phase_ok the detector's
    flag in each.
    """
    if len(fb_edges) != len(phase_ok):
        raise ValueError("fb_edges and phase_ok must have one value a period")
    watch = LockWatch(slip, misses)
    for index, (edges, flag) in enumerate(zip(fb_edges, phase_ok)):
        rule = watch.update(edges, flag)
        if rule is not None:
            return index, rule
    return None


@dataclass
class Ramp:
    temperatures: np.ndarray
    vctrl: np.ndarray
    errors: np.ndarray
    fb_edges: list
    phase_ok: list
    loss: tuple
    lost_at: float


def ramp(drift, code, divide, start, end, cycles, lead_cycles=2000):
    """Hold the code on the channel while the temperature runs from start to end.

    The loop starts at the lock point of start, runs lead_cycles there, and is taken as
    locked from then on. The temperature then moves by an equal step each reference
    period. Returns the record from lock on, with the first loss of lock and its
    temperature, or None where the loop stays in lock.
    """
    if cycles < 1 or lead_cycles < 1:
        raise ValueError("the ramp and its lead need one period or more")
    volts = needed_vctrl(drift, code, divide, start)
    if volts is None:
        raise ValueError(f"code {code} cannot reach N = {divide} at {start} C")
    if drift.phase_ok_window_s is None:
        raise ValueError("the fits hold no PHASE_OK window, which the phase rule needs")
    loop = Loop(drift, divide, code, volts, volts)
    lead = [loop.advance(code, divide).phase_ok for _ in range(lead_cycles)]
    if not all(lead[-LOCK_CYCLES:]):
        raise ValueError(f"PHASE_OK did not hold over the last {LOCK_CYCLES} of {lead_cycles} periods at {start} C")

    # Move the temperature once a period and watch the rules
    temperatures = start + (end - start) * np.arange(1, cycles + 1) / cycles
    vctrl, errors, edges, flags = [], [], [], []
    watch = LockWatch()
    loss = None
    for index, temperature in enumerate(temperatures):
        drift.set(temperature)
        period = loop.advance(code, divide)
        vctrl.append(period.vctrl)
        errors.append(period.error_s)
        edges.append(len(period.fb_edges))
        flags.append(bool(period.phase_ok))
        rule = watch.update(edges[-1], flags[-1])
        if rule is not None:
            loss = (index, rule)
            break
    count = len(vctrl)
    lost_at = float(temperatures[loss[0]]) if loss is not None else None
    return Ramp(temperatures[:count], np.array(vctrl), np.array(errors), edges, flags, loss, lost_at)
