"""Constants, figures and oscillator runs shared by the bench modes."""

import os
import resource
import subprocess
import sys
import threading
import time as clock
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

    def __init__(self, env):
        self.env = env
        self.seconds = 0.0
        self.runs = 0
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
        folder = self.env.folder / "oscillator" / f"code{code:02d}_v{vctrl:.3f}"
        figures, seconds = run(self.env, folder, "vco.sp", {"code": code, "vctrl_set": f"{vctrl:.4f}"})
        with self._lock:
            self.seconds += seconds
            self.runs += 1
        if "freq_ghz" not in figures or figures.get("amplitude_v", 0.0) < 0.2:
            raise SimulationError(f"no oscillation at code {code}, VCTRL {vctrl:.3f} V (see {folder}/run.log)")
        return figures["freq_ghz"]

    def table(self, points):
        with ThreadPoolExecutor(workers()) as pool:
            futures = {point: pool.submit(self.frequency, *point) for point in points}
            return {point: future.result() for point, future in futures.items()}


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
