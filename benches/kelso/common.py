"""Constants, figures and oscillator runs shared by the bench modes."""

import math
import os
import resource
import subprocess
import sys
import threading
import time as clock
import tomllib
from concurrent.futures import Future, ThreadPoolExecutor

import numpy as np
from scipy.interpolate import PchipInterpolator

from .spice import ROOT, SimulationError, run

REF_PERIOD = 12.5e-9
CODES = 32
WINDOW_MARGIN = 0.3
# channel: target in GHz and divide ratio N; the divider is programmed with N - 16
CHANNELS = {"2.40": (2.40, 30), "2.48": (2.48, 31)}
RATIO_OFFSET = 16

# Steady differential amplitude (V) at code 0 and code 31 at VHOLD, and its slope against VCTRL
# (V/V), which set the oscillator deck's kick. They are the from-rest deck's amplitudes at commit
# d50b8b6 on the extracted bank, rounded. At typ, code 31 and VCTRL 0.3 V an 80 ns run agrees within 3 mV.
# A corner that is not listed takes typ's, and only the settling suffers.
# The crossings' entries are the amplitudes at 30 ns of kicked runs at VHOLD (tsettle=26n,
# tstop=30n) on the extracted bank at commit 06317fb, rounded; there the from-rest deck's 9.5 ns
# have not settled (design notes, Kicked amplitude at the crossings).
STEADY_AMPLITUDE = {"typ": (0.78, 0.57), "slow": (0.64, 0.34), "fast": (0.88, 0.73),
                    "slow_cold": (0.65, 0.39), "fast_hot_low": (0.71, 0.54),
                    "slow_bcs": (0.72, 0.50), "fast_wcs": (0.80, 0.61)}
AMPLITUDE_SLOPE = 0.05


def progress(message):
    print(f"[{clock.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    """CPU time of this process and of every ngspice run that it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def workers():
    count = int(os.environ.get("KELSO_WORKERS", "2"))
    if count < 1:
        raise SimulationError("KELSO_WORKERS must be at least 1")
    return count


class Oscillator:
    """Runs of the oscillator deck, one folder each. A point asked for twice, from any thread,
    is run once: the second caller waits for the first one's result."""

    def __init__(self, env, deck="vco.sp", kick=True, params=None):
        self.env = env
        self.deck = deck
        self.kick = kick
        self.params = dict(params or {})
        self.seconds = 0.0
        self.runs = 0
        self.cpu = []
        self._lock = threading.Lock()
        self._results = {}

    def frequency(self, code, vctrl):
        key = (int(code), f"{vctrl:.4f}")
        with self._lock:
            future = self._results.get(key)
            owner = future is None
            if owner:
                future = self._results[key] = Future()
        if owner:
            try:
                future.set_result(self._run(code, vctrl))
            except BaseException as error:
                future.set_exception(error)
        return future.result()

    def _run(self, code, vctrl):
        return self.figures(code, vctrl)["freq_ghz"]

    def figures(self, code, vctrl, name=None):
        """Every figure of one run of the deck, checked for an oscillation."""
        folder = self.env.folder / "oscillator" / (name or f"code{code:02d}_v{vctrl:.3f}")
        params = {"code": code, "vctrl_set": f"{vctrl:.4f}", **self.params}
        if self.kick:
            params["kick_v"] = f"{steady_amplitude(self.env.corner, self.env.vdd, code, vctrl):.4f}"
        figures, seconds = run(self.env, folder, self.deck, params)
        with self._lock:
            self.seconds += seconds
            self.runs += 1
            self.cpu.append(figures.cpu_seconds)
            count = self.runs
        progress(f"{self.deck} run {count}: code {code}, VCTRL {vctrl:.3f} V, {figures.cpu_seconds:.1f} s of CPU, "
                 f"{figures.get('freq_ghz', math.nan):.5f} GHz, {figures.get('amplitude_v', math.nan):.3f} V")
        if not math.isfinite(figures.get("freq_ghz", math.nan)) or not figures.get("amplitude_v", math.nan) >= 0.2:
            raise SimulationError(f"no oscillation at code {code}, VCTRL {vctrl:.3f} V (see {folder}/run.log)")
        return figures

    def table(self, points):
        with ThreadPoolExecutor(workers()) as pool:
            futures = {point: pool.submit(self.frequency, *point) for point in points}
            return {point: future.result() for point, future in futures.items()}


def steady_amplitude(corner, vdd, code, vctrl):
    """Expected differential amplitude (V) of the running oscillator, for its deck's kick."""
    first, last = STEADY_AMPLITUDE.get(corner, STEADY_AMPLITUDE["typ"])
    return first + (last - first) * code / (CODES - 1) + AMPLITUDE_SLOPE * (vctrl - vdd / 2)


def window(vdd):
    vhold = vdd / 2
    return [WINDOW_MARGIN, vhold, vdd - WINDOW_MARGIN]


def preset(env, oscillator, target_ghz):
    """Bank code and VCTRL that put the oscillator on target near VHOLD."""
    vhold = env.vdd / 2
    low, high = 0, CODES - 1
    while high - low > 1:
        middle = (low + high) // 2
        if oscillator.frequency(middle, vhold) > target_ghz:
            low = middle
        else:
            high = middle
    candidates = []
    for code in (low, high):
        volts = np.linspace(WINDOW_MARGIN, env.vdd - WINDOW_MARGIN, 7)
        table = oscillator.table([(code, v) for v in volts])
        frequencies = np.array([table[(code, v)] for v in volts])
        if np.any(np.diff(frequencies) <= 0):
            raise SimulationError(f"code {code}: frequency does not rise with VCTRL")
        if frequencies[0] <= target_ghz <= frequencies[-1]:
            curve = PchipInterpolator(frequencies, volts)
            vctrl = float(curve(target_ghz))
            kvco = 1e3 * float(PchipInterpolator(volts, frequencies).derivative()(vctrl))
            candidates.append((abs(vctrl - vhold), code, vctrl, kvco))
    if not candidates:
        raise SimulationError(f"{target_ghz} GHz lies in no code's window near codes {low} and {high}")
    _, code, vctrl, kvco = min(candidates)
    return code, vctrl, kvco


def spec_limit(name, bound="max", limits=None):
    """A row's bound as the locked limits give it, so that no bench holds a copy."""
    path = ROOT / "signoff" / "kelso.limits.toml" if limits is None else limits
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
    value = found[0].get(bound) if len(found) == 1 else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path} gives no single {bound} for the row {name}")
    return float(value)


def revision():
    """The checked-out commit, marked when tracked files hold changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with local changes" if changed else "")
