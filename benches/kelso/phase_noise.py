"""Phase noise and jitter from the impulse sensitivity function."""

import math
import re
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossings

BOLTZMANN = 1.380649e-23

# device groups of the oscillator, the first prefix that matches wins
GROUPS = (
    ("core_pmos", ("xcore.xpairp.", "xcore.xpairn.")),
    ("core_nmos", ("xcore.xpairnp.", "xcore.xpairnn.", "xcore.xswitchc.", "xcore.xstartp.", "xcore.xstartn.",
                   "xcore.xswitchb.", "xcore.xtailb.")),
    ("tail", ("xcore.xtailp.", "xcore.xtailn.", "xcore.xtaildiode.", "xcore.xtailleg.", "xcore.xtailbiasp.",
              "xcore.xtailbiasn.", "xcore.xtailfeedp.", "xcore.xtailfeedn.", "xcore.xreference.", "xcore.xcopy.",
              "xcore.xndiode.", "xbias.", "xbias_enable.", "xpump_reference.")),
    ("core_bias", ("xcore.",)),
    ("varactor", ("xvaractor.",)),
    ("bank", ("xbank.", "xdrive0.", "xdrive1.", "xdrive2.", "xdrive3.", "xdrive4.")),
    ("tank", ("xcoil.", "xwirep.", "xwiren.")),
    ("buffers", ("xbufout.", "xbufdiv.", "xadc.", "xdivin.", "xwireclk.")),
)
FLICKER = re.compile(r"flicker|1overf|1/f", re.I)


def read_noise(path):
    """Frequencies and each named density of a binary ngspice noise file, in file order.

    Names may hold spaces and may repeat, so they come as a list beside a 2-D array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing noise file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    lines = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    for line in lines:
        if line.startswith("\t"):
            parts = line.split("\t")
            if len(parts) < 4 or not parts[1].isdigit():
                raise MeasureError(f"{path} has a garbled variable line: {line!r}")
            names.append(parts[2])
        else:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path} holds complex data")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path} has a garbled header") from error
    if len(names) != count or not names or names[0] != "frequency":
        raise MeasureError(f"{path} names {len(names)} of {count} variables, frequency first")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if data.size < count * points or points < 2:
        raise MeasureError(f"{path} is truncated: {data.size} values for {points} points")
    data = data[:count * points].reshape(points, count).T
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a non-finite density")
    frequency = data[0].copy()
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    return frequency, names[1:], data[1:].copy()


def noise_sources(names, densities):
    """Each independent generator as (device, kind, power density), kind "flicker" or "thermal".

    ngspice names a device's total onoise_DEVICE and each of its generators onoise_DEVICE_PART.
    The densities are in units per root hertz and come back squared. Each device's total must
    equal the sum of its generators.
    """
    entries = [(name[len("onoise_"):], row) for name, row in zip(names, densities)
               if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")]
    if not entries:
        raise MeasureError("no device noise in the file")
    known = {name for name, _ in entries}
    totals = {}
    sources = []
    for name, row in entries:
        device = None
        for match in re.finditer("_", name):
            if name[:match.start()] in known:
                device = name[:match.start()]
        if device is None:
            totals.setdefault(name, row)
            continue
        part = name[len(device) + 1:]
        sources.append((device, "flicker" if FLICKER.search(part) else "thermal", row ** 2))
    summed = {}
    for device, _, power in sources:
        summed[device] = summed.get(device, 0.0) + power
    for name, row in totals.items():
        if name not in summed:
            sources.append((name, "thermal", row ** 2))
    for device, power in summed.items():
        if device not in totals:
            raise MeasureError(f"device {device} has generators but no total")
        if not np.allclose(power, totals[device] ** 2, rtol=1e-3, atol=1e-40):
            raise MeasureError(f"the generators of {device} do not add up to its total")
    return sources


def instance(device):
    """The instance path of an ngspice device name: xcore.xpairp.nsg13_lv_pmos for
    n.xcore.xpairp.nsg13_lv_pmos, where ngspice puts the device's letter before a subcircuit
    path, and the name itself for a device at the top level, such as rload."""
    if not device or device.startswith(".") or device.endswith("."):
        raise MeasureError(f"device name {device!r} is garbled")
    parts = device.split(".")
    return ".".join(parts[1:]) if len(parts) > 1 else device


def group(device):
    path = instance(device) + "."
    for name, prefixes in GROUPS:
        if any(path.startswith(prefix) for prefix in prefixes):
            return name
    return "other"


# impulse sensitivity

def crossing_counts(rises, falls, period):
    """Rising and falling crossings in time order with their count in cycles from the first rise.

    Each interval counts as the nearest whole number of half periods, which follows a slow drift
    and steps over a lost crossing. An interval far from a whole number, as an extra crossing
    gives, fails.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 4 or falls.size < 4:
        raise MeasureError("too few crossings for a phase fit")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise MeasureError("crossing times must be finite")
    falls = falls[falls > rises[0]]
    times = np.concatenate([rises, falls])
    kinds = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    order = np.argsort(times)
    times, kinds = times[order], kinds[order]

    halves = np.diff(times) / (0.5 * period)
    whole = np.rint(halves)
    if np.any(whole < 1) or np.any(np.abs(halves - whole) > 0.25):
        raise MeasureError("a crossing interval lies more than a quarter period from a whole number "
                           "of half periods")
    counts = 0.5 * np.concatenate([[0.0], np.cumsum(whole)])
    if np.any((counts % 1.0 != 0) != (kinds == 1)):
        raise MeasureError("rising and falling crossings do not alternate")
    return times, kinds, counts


def fit_kicks(rises, falls, kicks, period, skip=1.0, degree=3, taus=None, lead=0.05):
    """Eventual delay of the crossings that each kick leaves, from one transient.

    Each crossing is a smooth drift in its count, a constant offset of the falls, and for each
    earlier kick a step plus a tail that decays with one time constant common to all kicks. The
    step is the delay that the kick leaves once the amplitude has recovered. Crossings from lead
    periods before a kick to skip periods after it are left out, since a crossing that the kick's
    pulse overlaps moves only in part. The time constant is taken from the grid taus (s)
    that gives the least residual. Returns the steps (s, positive for later crossings), the
    time constant and the rms residual (s).
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick times must rise")
    if not period > 0:
        raise MeasureError("period must be positive")
    times, kinds, counts = crossing_counts(rises, falls, period)
    if kicks[0] <= times[0] or kicks[-1] >= times[-1]:
        raise MeasureError("every kick must lie between crossings")
    keep = np.ones(times.size, dtype=bool)
    for kick in kicks:
        keep &= ~((times >= kick - lead * period) & (times < kick + skip * period))
    times, kinds, counts = times[keep], kinds[keep], counts[keep]
    after = times[:, None] > kicks[None, :]
    later = np.concatenate([after.sum(axis=0), [0]])
    if np.any(later[:-1] - later[1:] < 4):
        raise MeasureError("each kick needs four crossings before the next one")
    scale = 0.5 * (counts[-1] - counts[0]) or 1.0
    centre = 0.5 * (counts[-1] + counts[0])
    base = [((counts - centre) / scale) ** power for power in range(degree + 1)] + [kinds]
    age = np.where(after, times[:, None] - kicks[None, :], 0.0)
    taus = np.geomspace(0.2 * period, 40 * period, 60) if taus is None else np.asarray(taus, dtype=float)
    best = None
    for tau in taus:
        tails = np.where(after, np.exp(-age / tau), 0.0)
        matrix = np.column_stack(base + [after.astype(float), tails])
        solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
        if rank < matrix.shape[1]:
            continue
        residual = times - matrix @ solution
        error = float(np.sqrt(np.mean(residual ** 2)))
        if best is None or error < best[0]:
            best = (error, tau, solution)
    if best is None:
        raise MeasureError("the kick fit is singular at every time constant")
    error, tau, solution = best
    steps = solution[degree + 2:degree + 2 + kicks.size]
    return steps, float(tau), error


def kick_phases(rises, kicks):
    """Phase in cycles of each kick after the rising crossing before it, from the two rises
    before the kick."""
    rises = np.asarray(rises, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    index = np.searchsorted(rises, kicks)
    if np.any(index < 2):
        raise MeasureError("each kick needs two rising crossings before it")
    last, before = rises[index - 1], rises[index - 2]
    return ((kicks - last) / (last - before)) % 1.0


def isf_values(steps, period, charge):
    """Phase shift per unit charge (rad/C) from the delay each kick left, a later crossing
    being a phase lag. charge carries the kick's sign."""
    charge = np.asarray(charge, dtype=float)
    if np.any(charge == 0) or not period > 0:
        raise MeasureError("kicks need a charge and a period")
    return -2 * math.pi * np.asarray(steps, dtype=float) / period / charge


def fourier_fit(phases, values, harmonics):
    """Mean and cosine, sine amplitudes of a periodic function of phase (cycles), least squares."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise MeasureError("phases and values must be 1-D arrays of one length")
    if phases.size < 2 * harmonics + 1:
        raise MeasureError(f"{harmonics} harmonics need {2 * harmonics + 1} points, not {phases.size}")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("phases and values must be finite")
    matrix = fourier_matrix(phases, harmonics)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the phases do not spread over the cycle")
    return solution


def fourier_matrix(phases, harmonics):
    angle = 2 * math.pi * np.asarray(phases, dtype=float)
    columns = [np.ones_like(angle)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    coefficients = np.asarray(coefficients, dtype=float)
    return fourier_matrix(phases, (coefficients.size - 1) // 2) @ coefficients


def harmonic_amplitudes(phases, values, harmonics):
    """Mean and the amplitude of each harmonic, for samples that may stand in many columns."""
    matrix = fourier_matrix(phases, harmonics)
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.asarray(values, dtype=float), rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the sample phases do not spread over the cycle")
    amplitudes = np.hypot(solution[1::2], solution[2::2])
    return solution[0], amplitudes


# oscillator spectrum

def log_interpolate(frequency, power, at):
    """Power density at frequencies at, straight between points on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.min() < frequency[0] or at.max() > frequency[-1]:
        raise MeasureError(f"{at.min():.3g} to {at.max():.3g} Hz lies outside the sweep "
                           f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    floor = np.maximum(np.asarray(power, dtype=float), 1e-300)
    index = np.clip(np.searchsorted(frequency, at) - 1, 0, frequency.size - 2)
    low, high = np.log(frequency[index]), np.log(frequency[index + 1])
    weight = (np.log(at) - low) / (high - low)
    return np.exp(np.log(floor[..., index]) * (1 - weight) + np.log(floor[..., index + 1]) * weight)


def cyclostationary_phase(isf, phases, frequency, powers, offsets, f0, harmonics):
    """Phase noise density (rad^2/Hz) at the offsets from one generator seen at several points
    of the cycle.

    isf holds the Fourier coefficients of the sensitivity (rad/C), phases the points' phases
    (cycles), and powers[point, frequency] the generator's current density into the tank
    (A^2/Hz). Near the carrier its noise at the offset counts through the mean of
    sensitivity times its root density over the cycle. Near each harmonic k of f0 its noise
    counts through the k-th harmonic of the same product, taken with the density at k f0.
    Several generators may stand in a leading axis of powers.
    """
    phases = np.asarray(phases, dtype=float)
    powers = np.asarray(powers, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if powers.shape[-2] != phases.size:
        raise MeasureError("one density is needed for each point of the cycle")
    if np.any(powers < 0):
        raise MeasureError("a noise density is negative")
    sensitivity = fourier_value(isf, phases)
    near = np.sqrt(log_interpolate(frequency, powers, offsets))
    mean = np.einsum("s,...sf->...f", sensitivity, near) / phases.size
    folded = np.zeros(powers.shape[:-2])
    for order in range(1, harmonics + 1):
        root = np.sqrt(log_interpolate(frequency, powers, np.array([order * f0])))[..., 0]
        product = sensitivity * root
        flat = product.reshape(-1, phases.size).T
        _, amplitudes = harmonic_amplitudes(phases, flat, harmonics)
        folded = folded + (amplitudes[order - 1] ** 2 / 2).reshape(folded.shape)
    return (mean ** 2 + folded[..., None]) / (2 * math.pi * offsets) ** 2


def windowed_density(frequency, density, offsets, period, window, aliases=1000):
    """Density near the carrier of a noise current that flows only window seconds each period.

    Each period's charge is the current integrated over the window, so the density at an
    offset f is (window / period)^2 times the sum over k of the density at |f + k / period|
    weighted by sinc^2((f + k / period) window). That is d^2 S for slow noise and d S for white
    noise, d being the duty. Above the sweep the density is taken as flat.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if not (0 < window < period):
        raise MeasureError(f"a window of {window:.3g} s does not fit a period of {period:.3g} s")
    if np.any(density < 0) or density.shape != frequency.shape:
        raise MeasureError("the density must be non-negative, one value a frequency")
    shifted = np.abs(offsets[None, :] + np.arange(-aliases, aliases + 1)[:, None] / period)
    clamped = np.clip(shifted, frequency[0], frequency[-1])
    values = log_interpolate(frequency, density, clamped.ravel()).reshape(clamped.shape)
    return (window / period) ** 2 * np.sum(values * np.sinc(shifted * window) ** 2, axis=0)


# loop

def loop_transfers(gain, divide):
    """High-pass 1/(1+G) and low-pass N G/(1+G) of a complex open-loop gain G."""
    gain = np.asarray(gain, dtype=complex)
    if divide < 1:
        raise MeasureError("divide ratio must be positive")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("open-loop gain is not finite")
    closed = 1.0 / (1.0 + gain)
    return closed, divide * gain * closed


def ssb_dbc(phase_density):
    """Single-sideband phase noise in dBc/Hz of a phase density in rad^2/Hz."""
    phase_density = np.asarray(phase_density, dtype=float)
    if np.any(phase_density <= 0) or not np.all(np.isfinite(phase_density)):
        raise MeasureError("phase density must be positive and finite")
    return 10 * np.log10(phase_density / 2)


def jitter(offsets, ssb, f0, low, high):
    """rms jitter in s from single-sideband phase noise ssb (1/Hz, not dB) between low and high:
    sqrt(2 integral L df) / (2 pi f0), L taken as a power law between points."""
    offsets = np.asarray(offsets, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if offsets.shape != ssb.shape or offsets.size < 2:
        raise MeasureError("offsets and densities must be arrays of one length")
    if np.any(np.diff(offsets) <= 0) or offsets[0] > low or offsets[-1] < high:
        raise MeasureError(f"the offsets must rise and span {low:g} to {high:g} Hz")
    if np.any(ssb <= 0) or not np.all(np.isfinite(ssb)) or not f0 > 0:
        raise MeasureError("densities and the carrier must be positive and finite")
    return math.sqrt(2 * integral(offsets, ssb, low, high)) / (2 * math.pi * f0)


def integral(offsets, density, low, high):
    """Integral of a positive density between low and high, a power law between points."""
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    grid = np.unique(np.concatenate([[low, high], offsets[(offsets > low) & (offsets < high)]]))
    values = log_interpolate(offsets, density, grid)
    total = 0.0
    for f1, f2, v1, v2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(v2 / v1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += v1 * f1 * math.log(f2 / f1)
        else:
            total += v1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def shares(integrals):
    """Each source's share in percent of the summed integrals."""
    values = {name: float(value) for name, value in integrals.items()}
    if not values or not all(np.isfinite(v) and v >= 0 for v in values.values()):
        raise MeasureError("shares need finite, non-negative integrals")
    total = sum(values.values())
    if total <= 0:
        raise MeasureError("the integrals add up to nothing")
    return {name: 100.0 * value / total for name, value in values.items()}


def shares_at(offsets, densities, hertz):
    """Each source's share in percent of the summed phase density at one offset (Hz)."""
    return shares({name: value[0] for name, value in _levels(offsets, densities, hertz).items()})


def level_without(offsets, densities, hertz, left_out):
    """Single-sideband phase noise in dBc/Hz at one offset (Hz) of every source together, and of
    every source but left_out."""
    levels = _levels(offsets, densities, hertz)
    if left_out not in levels or len(levels) < 2:
        raise MeasureError(f"no source {left_out!r} to leave out of {sorted(levels)}")
    total = sum(levels.values())
    rest = sum(value for name, value in levels.items() if name != left_out)
    return float(ssb_dbc(total)[0]), float(ssb_dbc(rest)[0])


def _levels(offsets, densities, hertz):
    offsets = np.asarray(offsets, dtype=float)
    if not densities:
        raise MeasureError("no sources")
    levels = {}
    for name, density in densities.items():
        density = np.asarray(density, dtype=float)
        if density.shape != offsets.shape or np.any(density < 0) or not np.all(np.isfinite(density)):
            raise MeasureError(f"{name}: the density must be finite and non-negative, one value an offset")
        levels[name] = log_interpolate(offsets, density, np.array([hertz]))
    return levels


def largest(values):
    """The name and value of the largest entry, refusing an empty or non-finite set."""
    if not values or not all(np.isfinite(v) for v in values.values()):
        raise MeasureError("no finite values to pick the largest from")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def leeson_dbc(offset, f0, quality, power_w, temperature, factor=1.0):
    """Leeson's single-sideband phase noise in dBc/Hz in the 1/f^2 region."""
    if not all(value > 0 for value in (offset, f0, quality, power_w, temperature, factor)):
        raise MeasureError("Leeson's formula needs positive figures")
    return 10 * math.log10(2 * factor * BOLTZMANN * temperature / power_w * (f0 / (2 * quality * offset)) ** 2)


def tank_edges(time, values):
    """Rising and falling zero crossings of a differential tank voltage."""
    return crossings(time, values, 0.0, "rise"), crossings(time, values, 0.0, "fall")
