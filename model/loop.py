"""Edge-by-edge loop."""

import bisect
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

# Gauss-Legendre rule on [0, 1]
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(8)
_NODES = 0.5 * (_NODES + 1.0)
_WEIGHTS = 0.5 * _WEIGHTS

# Newton stops when the phase to the next count is known to this many oscillator cycles
PHASE_TOLERANCE = 1e-10


class _Segment:
    """Filter and tuning-port state under a constant pump current.

    VCTRL is v(t) = a + b t + e exp(-t/tau), C1 sits at v - d(t), and the tuning
    port's internal low-pass state x(t) follows v through the pole. The oscillator
    sees ve = rho v + (1 - rho) x, which gives (1 + s/wz) / (1 + s/wp) from v.
    """

    def __init__(self, params, v0, u0, x0, current):
        c1, c2, r = params.c1_f, params.c2_f, params.r_ohm
        total = c1 + c2
        self.tau = r * c1 * c2 / total
        self.d_inf = current * r * c1 / total
        self.a = (c2 * v0 + c1 * u0 + c1 * self.d_inf) / total
        self.b = current / total
        self.e = c1 * (v0 - u0 - self.d_inf) / total
        self.ratio = c2 / c1
        self.constant = current == 0.0 and v0 == u0
        self.port = params.tuning_pole_hz is not None
        if not self.port:
            return
        self.wp = 2 * math.pi * params.tuning_pole_hz
        self.rho = params.tuning_pole_hz / params.tuning_zero_hz
        self.degenerate = abs(self.wp * self.tau - 1.0) < 1e-6
        self.g = 0.0 if self.degenerate else self.wp * self.tau / (self.wp * self.tau - 1.0)
        base = self.a - self.b / self.wp + (0.0 if self.degenerate else self.e * self.g)
        self.k = x0 - base
        self.constant = self.constant and x0 == v0

    def v(self, t):
        return self.a + self.b * t + self.e * np.exp(-t / self.tau)

    def u(self, t):
        return self.a - self.d_inf + self.b * t - self.e * self.ratio * np.exp(-t / self.tau)

    def x(self, t):
        if not self.port:
            return self.v(t)
        fast = np.exp(-t / self.tau)
        if self.degenerate:
            driven = self.e * self.wp * t * fast
        else:
            driven = self.e * self.g * fast
        return self.a - self.b / self.wp + self.b * t + driven + self.k * np.exp(-self.wp * t)

    def seen(self, t):
        if not self.port:
            return self.v(t)
        return self.rho * self.v(t) + (1.0 - self.rho) * self.x(t)

    def breaks(self, h):
        """Split points that keep each quadrature piece within a few time constants."""
        points = [0.0]
        scales = [self.tau] + ([1.0 / self.wp] if self.port else [])
        edge = min(scales)
        while edge < h:
            points.append(edge)
            edge *= 4.0
        points.append(h)
        return sorted(set(points))


@dataclass
class Period:
    fb_edges: np.ndarray
    # None when the fit holds no PHASE_OK window
    phase_ok: bool
    vctrl: float
    frequency_hz: float
    error_s: float
    edge_vctrl: float


class Loop:
    """The loop, moved on one reference period at a time. REF rises at k * ref_period_s."""

    def __init__(self, params, divide, code, vctrl, vc1, start_phase_s=0.0):
        self.params = params
        self.code = int(code)
        self.next_divide = int(divide)
        self.v = self.x = float(vctrl)
        self.u = float(vc1)
        self.running = True
        self.pump_enable = True
        self.hold = False
        self.index = 0
        self.up = self.dn = False
        self.reset_at = None
        self.fb_queue = []
        self.last_edges = []

        # Queue the first FB edge as given, and count the next one from the oscillator edge
        # that lies feedback_delay_s before it, even where that edge is still to come.
        self.time = min(0.0, float(start_phase_s))
        frequency = params.frequency_hz(self.code, self.v)
        self.phase = frequency * (self.time - start_phase_s + params.feedback_delay_s)
        self.fb_queue.append(float(start_phase_s))
        self.count = float(divide)

    @property
    def vctrl(self):
        return self.v

    @property
    def vc1(self):
        return self.u

    def frequency_hz(self):
        if not self.running:
            return 0.0
        seen = self.v
        if self.params.tuning_pole_hz is not None:
            rho = self.params.tuning_pole_hz / self.params.tuning_zero_hz
            seen = rho * self.v + (1.0 - rho) * self.x
        return self.params.frequency_hz(self.code, seen)

    def advance(self, code, divide, running=True, pump_enable=True, hold=False):
        period = self.params.ref_period_s
        start = self.index * period
        edges = []
        self._run(start, edges)

        # apply the controls at the reference edge
        self.code = int(code)
        self.next_divide = int(divide)
        if running and not self.running:
            self.phase = 0.0
            self.count = float(divide)
        if not running:
            self.fb_queue.clear()
        self.running = bool(running)
        self.pump_enable = bool(pump_enable)
        self.hold = bool(hold)
        if self.hold:
            self.v = self.u = self.params.vhold
        edge_vctrl = self.v

        # reference edge, then the rest of the period
        self._pfd_edge(start, reference=True)
        self._run(start + period, edges)
        self.index += 1

        error = self._pair(start, self.last_edges + edges)
        self.last_edges = edges
        window = self.params.phase_ok_window_s
        if window is None:
            phase_ok = None
        else:
            phase_ok = error is not None and window[0] <= error <= window[1]
        return Period(np.array(edges) - start, phase_ok, self.v, self.frequency_hz(),
                      error if error is not None else math.nan, edge_vctrl)

    def _pair(self, reference, edges):
        half = 0.5 * self.params.ref_period_s
        near = [t - reference for t in edges if abs(t - reference) < half]
        return min(near, key=abs) if near else None

    def _pfd_edge(self, time, reference):
        if self.reset_at is not None:
            return
        if reference:
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn:
            self.reset_at = time + self.params.overlap_s

    def _current(self):
        if self.hold or not self.pump_enable:
            return 0.0
        # While both halves conduct, the overlap delivers the difference of their DC currents, and a
        # half alone delivers its small-signal gain times its current.
        if self.up and self.dn:
            return self.params.pump_up(self.v) - self.params.pump_down(self.v)
        if self.up:
            return self.params.pump_up_gain(self.v)
        if self.dn:
            return -self.params.pump_down_gain(self.v)
        return 0.0

    def _run(self, until, edges):
        while True:
            event, kind = until, None
            if self.reset_at is not None and self.reset_at < event:
                event, kind = self.reset_at, "reset"
            if self.fb_queue and self.fb_queue[0] < event:
                event, kind = self.fb_queue[0], "fb"
            if not self._analog(event):
                continue
            if kind is None:
                return
            if kind == "reset":
                self.up = self.dn = False
                self.reset_at = None
            else:
                edges.append(self.fb_queue.pop(0))
                self._pfd_edge(self.time, reference=False)

    def _analog(self, target):
        """Move the state on to target; False when an oscillator count ended first."""
        span = target - self.time
        if span <= 0.0:
            return True
        segment = _Segment(self.params, self.v, self.u, self.x, self._current())
        reached = True
        if self.running:
            needed = self.count - self.phase
            frequency = self.params.frequency_hz
            if segment.constant:
                rate = frequency(self.code, self.v)
                crossing = needed / rate if needed > 0 else 0.0
                gained = rate * span
            else:
                gained = _phase(segment, frequency, self.code, span)
                crossing = _crossing(segment, frequency, self.code, needed, span) if self.phase + gained >= self.count else None
            if crossing is not None and crossing <= span:
                span, reached = crossing, False
                gained = needed
            self.phase += gained
        self._move(segment, span)
        if not reached:
            bisect.insort(self.fb_queue, self.time + self.params.feedback_delay_s)
            self.phase -= self.count
            self.count = float(self.next_divide)
        return reached

    def _move(self, segment, span):
        self.time += span
        if self.hold:
            self.v = self.u = self.params.vhold
        else:
            self.v, self.u = float(segment.v(span)), float(segment.u(span))
        self.x = float(segment.x(span))

        # Clip at the rails, where the pump runs out of headroom.
        vdd = self.params.vdd
        self.v = min(max(self.v, 0.0), vdd)
        self.u = min(max(self.u, 0.0), vdd)

        # Snap residues of a decayed transient, so that a quiet loop takes the constant path.
        if abs(self.u - self.v) < 1e-12:
            self.u = self.v
        if abs(self.x - self.v) < 1e-12:
            self.x = self.v


def _phase(segment, frequency, code, span):
    """Oscillator cycles over [0, span], by Gauss-Legendre on each piece."""
    points = segment.breaks(span)
    total = 0.0
    for left, right in zip(points, points[1:]):
        width = right - left
        times = left + width * _NODES
        total += width * float(np.dot(_WEIGHTS, frequency(code, segment.seen(times))))
    return total


def _crossing(segment, frequency, code, needed, span):
    """Time within [0, span] at which the oscillator has run `needed` more cycles."""
    if needed <= 0.0:
        return 0.0
    low, high = 0.0, span
    time = min(needed / frequency(code, float(segment.seen(0.0))), span)
    for _ in range(60):
        error = _phase(segment, frequency, code, time) - needed
        if abs(error) < PHASE_TOLERANCE:
            return time
        if error > 0:
            high = time
        else:
            low = time
        step = time - error / frequency(code, float(segment.seen(time)))
        time = step if low < step < high else 0.5 * (low + high)
    raise RuntimeError("oscillator count time did not converge")


@dataclass
class StepResponse:
    times: np.ndarray
    errors: np.ndarray
    vctrl: np.ndarray


def step_response(params, code, divide, vctrl, vc1, phase_step_s, cycles):
    """FB - REF at each reference edge after FB starts late by phase_step_s."""
    loop = Loop(params, divide, code, vctrl, vc1, start_phase_s=phase_step_s)
    errors, volts = [], []
    for _ in range(int(cycles)):
        result = loop.advance(code, divide)
        errors.append(result.error_s)
        volts.append(result.edge_vctrl)
    times = params.ref_period_s * np.arange(len(errors))
    return StepResponse(times, np.array(errors), np.array(volts))


def lock_vctrl(params, code, divide):
    """VCTRL at which the code runs at divide times the reference."""
    target = divide / params.ref_period_s

    def offset(volts):
        return params.frequency_hz(code, volts) - target

    if offset(0.0) > 0 or offset(params.vdd) < 0:
        raise ValueError(f"code {code} cannot reach {target / 1e9:.4f} GHz between 0 and {params.vdd} V")
    return brentq(offset, 0.0, params.vdd, xtol=1e-12)


def stored_code(params, divide):
    """The code whose VHOLD frequency lies nearest the channel, as the bank search stores it."""
    if params.codes_vhold_ghz is None:
        raise ValueError("the fit holds no VHOLD frequencies, so no code can be chosen")
    target = divide / params.ref_period_s / 1e9
    return int(np.argmin([abs(f - target) for f in params.codes_vhold_ghz]))


@dataclass
class Hop:
    settle_s: float
    times: np.ndarray
    ppm: np.ndarray


def hop(params, start, end, band_ppm=10.0, lead_cycles=300, cycles=1200, quiet_cycles=200):
    """Settling of FB to band_ppm after a hop from start to end, each (code, divide).

    The loop first runs lead_cycles locked on start. The hop loads the new code and
    ratio at one reference edge, and the time runs from that edge to the end of the
    last FB period outside the band. The last quiet_cycles periods must lie inside it.
    """
    code, divide = start
    volts = lock_vctrl(params, code, divide)
    loop = Loop(params, divide, code, volts, volts)
    period = params.ref_period_s
    edges = []
    for index in range(lead_cycles + cycles):
        if index >= lead_cycles:
            code, divide = end
        result = loop.advance(code, divide)
        edges.extend(index * period + result.fb_edges)
    edges = np.array(edges)
    hop_time = lead_cycles * period
    ppm = (np.diff(edges) / period - 1.0) * 1e6
    ends = edges[1:]
    before = ppm[ends < hop_time - 10 * period]
    if before.size < 10 or np.max(np.abs(before[-10:])) > band_ppm:
        raise ValueError("the loop was not locked on the first channel before the hop")
    after = ends >= hop_time
    if after.sum() < quiet_cycles + 1:
        raise ValueError("too few FB edges after the hop")
    outside = np.nonzero(after & (np.abs(ppm) > band_ppm))[0]
    if outside.size and outside[-1] >= len(ppm) - quiet_cycles:
        raise ValueError(f"FB is still outside {band_ppm} ppm at the end of the run")
    settle = ends[outside[-1]] - hop_time if outside.size else 0.0
    return Hop(settle, ends - hop_time, ppm)
