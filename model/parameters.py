"""Fitted loop parameters."""

import json
import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

CODES = 32
FIELDS = ("corner", "vdd", "ref_period_s", "r_ohm", "c1_f", "c2_f", "pump_volts", "pump_up_a",
          "pump_down_a", "pump_gain_up", "pump_gain_down", "overlap_s", "feedback_delay_s", "tuning",
          "codes_vhold_ghz", "tuning_pole_hz", "tuning_zero_hz", "phase_ok_window_s")
# A pump half's small-signal gain is a fraction of its DC current, and none credible lies outside this.
PUMP_GAIN_RANGE = (0.2, 1.5)


def _number(name, value, low=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive: {value}")
    if low is not None and value < low:
        raise ValueError(f"{name} must be at least {low}: {value}")
    return value


def _numbers(name, values, length=None, positive=False):
    if not isinstance(values, (list, tuple)):
        raise ValueError(f"{name} must be a list, not {type(values).__name__}")
    if length is not None and len(values) != length:
        raise ValueError(f"{name} holds {len(values)} values, not {length}")
    return [_number(f"{name}[{i}]", v, positive=positive) for i, v in enumerate(values)]


def _rising(name, values):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{name} must rise strictly")


class _Curve:
    """Monotone spline with straight extensions past its end points."""

    def __init__(self, volts, hertz):
        self.low, self.high = volts[0], volts[-1]
        self.spline = PchipInterpolator(volts, hertz)
        self.slope = self.spline.derivative()
        self.ends = (hertz[0], hertz[-1], float(self.slope(self.low)), float(self.slope(self.high)))

    def value(self, v):
        v = np.asarray(v, dtype=float)
        inside = self.spline(np.clip(v, self.low, self.high))
        below = self.ends[0] + self.ends[2] * (v - self.low)
        above = self.ends[1] + self.ends[3] * (v - self.high)
        return np.where(v < self.low, below, np.where(v > self.high, above, inside))

    def derivative(self, v):
        v = np.asarray(v, dtype=float)
        inside = self.slope(np.clip(v, self.low, self.high))
        return np.where(v < self.low, self.ends[2], np.where(v > self.high, self.ends[3], inside))


@dataclass
class Parameters:
    corner: str
    vdd: float
    ref_period_s: float
    r_ohm: float
    c1_f: float
    c2_f: float
    pump_volts: list
    pump_up_a: list
    pump_down_a: list
    overlap_s: float
    feedback_delay_s: float
    tuning: dict
    codes_vhold_ghz: list = None
    tuning_pole_hz: float = None
    tuning_zero_hz: float = None
    phase_ok_window_s: list = None
    pump_gain_up: float = None
    pump_gain_down: float = None
    origin: str = ""
    _curves: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    def validate(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError("corner must be a non-empty string")
        if not isinstance(self.origin, str):
            raise ValueError("origin must be a string")
        self.vdd = _number("vdd", self.vdd, positive=True)
        self.ref_period_s = _number("ref_period_s", self.ref_period_s, positive=True)
        self.r_ohm = _number("r_ohm", self.r_ohm, positive=True)
        self.c1_f = _number("c1_f", self.c1_f, positive=True)
        self.c2_f = _number("c2_f", self.c2_f, positive=True)
        self.overlap_s = _number("overlap_s", self.overlap_s, low=0.0)
        self.feedback_delay_s = _number("feedback_delay_s", self.feedback_delay_s, low=0.0)

        # pump table
        self.pump_volts = _numbers("pump_volts", self.pump_volts)
        if len(self.pump_volts) < 2:
            raise ValueError("pump_volts needs at least two points")
        _rising("pump_volts", self.pump_volts)
        count = len(self.pump_volts)
        self.pump_up_a = _numbers("pump_up_a", self.pump_up_a, count, positive=True)
        self.pump_down_a = _numbers("pump_down_a", self.pump_down_a, count, positive=True)

        # pump gain of each half
        low, high = PUMP_GAIN_RANGE
        for name in ("pump_gain_up", "pump_gain_down"):
            if getattr(self, name) is None:
                raise ValueError(f"{name} is missing")
            value = _number(name, getattr(self, name))
            if not low <= value <= high:
                raise ValueError(f"{name} of {value} lies outside {low} to {high}")
            setattr(self, name, value)

        # tuning curves
        if not isinstance(self.tuning, dict) or not self.tuning:
            raise ValueError("tuning must be a non-empty dict of code -> [volts, GHz]")
        tuning = {}
        for key, curve in self.tuning.items():
            try:
                code = int(key)
            except (TypeError, ValueError) as error:
                raise ValueError(f"tuning code {key!r} is not an integer") from error
            if str(code) != str(key).strip() or not 0 <= code < CODES:
                raise ValueError(f"tuning code {key!r} is not a code from 0 to {CODES - 1}")
            if not isinstance(curve, (list, tuple)) or len(curve) != 2:
                raise ValueError(f"tuning[{code}] must be [volts, GHz]")
            volts = _numbers(f"tuning[{code}] volts", curve[0])
            ghz = _numbers(f"tuning[{code}] GHz", curve[1], len(volts), positive=True)
            if len(volts) < 3:
                raise ValueError(f"tuning[{code}] needs at least three points")
            _rising(f"tuning[{code}] volts", volts)
            _rising(f"tuning[{code}] GHz", ghz)
            tuning[code] = [volts, ghz]
        self.tuning = tuning

        # optional figures
        if self.codes_vhold_ghz is not None:
            self.codes_vhold_ghz = _numbers("codes_vhold_ghz", self.codes_vhold_ghz, CODES, positive=True)
        for name in ("tuning_pole_hz", "tuning_zero_hz"):
            if getattr(self, name) is not None:
                setattr(self, name, _number(name, getattr(self, name), positive=True))
        if (self.tuning_pole_hz is None) != (self.tuning_zero_hz is None):
            raise ValueError("tuning_pole_hz and tuning_zero_hz must be given together")
        if self.phase_ok_window_s is not None:
            window = _numbers("phase_ok_window_s", self.phase_ok_window_s, 2)
            if window[0] >= window[1]:
                raise ValueError("phase_ok_window_s must be [early, late] with early < late")
            self.phase_ok_window_s = window
        self._curves = {}
        return self

    # JSON
    def to_dict(self):
        data = {name: getattr(self, name) for name in FIELDS}
        data["tuning"] = {str(code): curve for code, curve in sorted(self.tuning.items())}
        data["origin"] = self.origin
        return data

    def to_json(self, path):
        self.validate()
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ValueError("a fit must be a JSON object")
        missing = [name for name in FIELDS if name not in data]
        if missing:
            raise ValueError("fit is missing: " + ", ".join(missing))
        unknown = sorted(set(data) - set(FIELDS) - {"origin"})
        if unknown:
            raise ValueError("fit holds unknown fields: " + ", ".join(unknown))
        values = {name: data[name] for name in FIELDS}
        return cls(origin=data.get("origin", ""), **values).validate()

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not valid JSON: {error}") from error
        return cls.from_dict(data)

    # oscillator
    @property
    def vhold(self):
        return self.vdd / 2

    def _curve(self, code):
        code = int(code)
        if code in self._curves:
            return self._curves[code]
        if not 0 <= code < CODES:
            raise ValueError(f"bank code {code} is outside 0 to {CODES - 1}")
        if code in self.tuning:
            volts, ghz = self.tuning[code]
            curve = (_Curve(np.array(volts), 1e9 * np.array(ghz)), 1.0)
        elif self.codes_vhold_ghz is not None:
            # Scale the nearest measured curve to this code's VHOLD frequency, so Kvco
            # follows the frequency rather than staying that of another code.
            nearest = min(self.tuning, key=lambda c: (abs(c - code), c))
            base, _ = self._curve(nearest)
            curve = (base, 1e9 * self.codes_vhold_ghz[code] / float(base.value(self.vhold)))
        else:
            raise ValueError(f"code {code} has no tuning curve and no VHOLD frequency")
        self._curves[code] = curve
        return curve

    def frequency_hz(self, code, vctrl):
        curve, scale = self._curve(code)
        value = scale * curve.value(vctrl)
        return float(value) if np.ndim(value) == 0 else value

    def kvco_hz_per_v(self, code, vctrl):
        curve, scale = self._curve(code)
        value = scale * curve.derivative(vctrl)
        return float(value) if np.ndim(value) == 0 else value

    # pump
    def pump_up(self, vctrl):
        return float(np.interp(vctrl, self.pump_volts, self.pump_up_a))

    def pump_down(self, vctrl):
        return float(np.interp(vctrl, self.pump_volts, self.pump_down_a))

    def pump_up_gain(self, vctrl):
        """Current that the up half delivers per unit of pulse while it conducts alone."""
        return self.pump_gain_up * self.pump_up(vctrl)

    def pump_down_gain(self, vctrl):
        return self.pump_gain_down * self.pump_down(vctrl)
