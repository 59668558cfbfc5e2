"""Edge, frequency, phase and power measurements on simulated waveforms."""

import math
import re

import numpy as np

BANK_CAPACITANCE = re.compile(r"^cbank\.(\d+)\s*=\s*([-+0-9.eE]+)\s*$")


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError("time and values must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Times at which values cross level, linearly interpolated.

    edge is "rise" (from below to at or above) or "fall".
    """
    time, values = _checked(time, values)
    if edge == "rise":
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = values[hits], values[hits + 1]
    t0, t1 = time[hits], time[hits + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, cycles=None):
    """Mean frequency of a list of rising-edge times, over the last cycles periods."""
    edges = np.asarray(edges, dtype=float)
    if cycles is None:
        cycles = edges.size - 1
    if cycles < 1 or edges.size < cycles + 1:
        raise MeasureError(f"{cycles} periods asked, {edges.size} edges found")
    span = edges[-1] - edges[-1 - cycles]
    if span <= 0:
        raise MeasureError("edge times must increase")
    return cycles / span


def phase_errors(ref_edges, fb_edges):
    """Feedback edge time minus the nearest reference edge, for each reference edge.

    Positive means that the feedback edge comes late. Reference edges with no
    feedback edge within half a reference period are dropped.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasureError("phase error needs two reference edges and one feedback edge")
    half = 0.5 * np.median(np.diff(ref_edges))
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, max(fb_edges.size - 1, 1))
    before = fb_edges[index - 1]
    after = fb_edges[np.minimum(index, fb_edges.size - 1)]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    error = nearest - ref_edges
    keep = np.abs(error) < half
    return ref_edges[keep], error[keep]


def lock_ppm(fb_edges, ref_period, cycles=40):
    """Frequency error of the divided clock over its last cycles periods, in ppm (magnitude).

    The period is the least-squares slope of edge time against edge count, so
    that the jitter of the two end edges does not dominate the figure.
    """
    if ref_period <= 0:
        raise MeasureError("reference period must be positive")
    edges = np.asarray(fb_edges, dtype=float)
    if cycles < 2 or edges.size < cycles + 1:
        raise MeasureError(f"{cycles} periods asked, {edges.size} edges found")
    window = edges[-cycles - 1:]
    if np.any(np.diff(window) <= 0):
        raise MeasureError("edge times must increase")
    period = np.polyfit(np.arange(window.size), window, 1)[0]
    return abs(period / ref_period - 1.0) * 1e6


def settling_time(times, errors, start, band):
    """Time from start until errors stay within band of their final value.

    The final value is the mean of the last quarter of the samples.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size < 8 or times.shape != errors.shape:
        raise MeasureError("settling needs at least eight samples of equal length")
    if band <= 0:
        raise MeasureError("settling band must be positive")
    final = errors[-max(times.size // 4, 2):].mean()
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= times.size - 2:
        raise MeasureError("errors never settle within the band")
    return max(times[last + 1] - start, 0.0)


def mean_power(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply between start and stop.

    supply_current is the current of the source as ngspice reports it, which
    is negative while the source delivers power; the magnitude of the mean is
    taken only after that sign check.
    """
    time, current = _checked(time, supply_current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the waveform")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("power window holds fewer than two points")
    mean_current = np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])
    if mean_current > 0:
        raise MeasureError("supply source absorbs power: check its sign or connection")
    return -mean_current * vdd


def worst(values, key=max):
    """The worst of several figures by key, refusing an empty or non-finite set."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite figures to pick the worst from")
    return key(values)


def overshoot(errors):
    """Overshoot of a step response in percent of the step.

    The step is the first sample's distance from the final value (the mean of the
    last quarter), and the overshoot is the farthest swing past the final value on
    the other side, or zero when the response never crosses it.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 8:
        raise MeasureError("overshoot needs at least eight samples")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("step response holds a non-finite value")
    final = errors[-max(errors.size // 4, 2):].mean()
    step = errors[0] - final
    if step == 0:
        raise MeasureError("step response starts at its final value")
    beyond = -(errors - final) * np.sign(step)
    return 100.0 * max(float(beyond.max()), 0.0) / abs(step)


def miscounted_cycles(clock_edges, fb_edges, divide):
    """Intervals between consecutive FB edges that do not hold divide clock edges.

    Each FB edge follows its clock edge by the divider's delay, which can put it within
    picoseconds of another clock edge. The count therefore runs between points half a
    clock period before the clock edge that each FB edge follows on average, which keeps
    it clear of edge timing by up to half a clock period.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if divide < 1:
        raise MeasureError("divide ratio must be positive")
    if fb_edges.size < 2:
        raise MeasureError("counting needs two FB edges")
    if np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("edge times must increase")
    if clock_edges.size < 4 or clock_edges[1] > fb_edges[0] or clock_edges[-1] < fb_edges[-1]:
        raise MeasureError("clock edges do not span the FB edges")

    # mean lag of FB behind the clock, as an angle within the clock period
    period = float(np.median(np.diff(clock_edges)))
    before = clock_edges[np.searchsorted(clock_edges, fb_edges) - 1]
    angle = np.angle(np.mean(np.exp(2j * np.pi * (fb_edges - before) / period)))
    lag = (angle / (2 * np.pi)) % 1.0 * period

    points = fb_edges - lag - period / 2
    if points[0] < clock_edges[0]:
        raise MeasureError("clock edges do not start early enough")
    counts = np.diff(np.searchsorted(clock_edges, points))
    return int(np.count_nonzero(counts != divide))


def correction_sign(step, c1_change, least):
    """+1 when C1 moved to correct a phase error of step (FB - REF), -1 when it added to it.

    A late FB means a slow oscillator, so C1 must rise. A change smaller than least
    shows no correction at all and fails.
    """
    if not (np.isfinite(step) and np.isfinite(c1_change)) or step == 0:
        raise MeasureError("correction needs a finite, non-zero step and C1 change")
    if abs(c1_change) < least:
        raise MeasureError(f"C1 moved by {c1_change:.3g}, under {least:.3g}")
    return 1 if step * c1_change > 0 else -1


def ripple(time, values, edges):
    """Peak-to-peak of values within each interval between consecutive edges."""
    time, values = _checked(time, values)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("ripple needs two increasing edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("edges lie outside the waveform")
    spans = []
    for start, stop in zip(edges[:-1], edges[1:]):
        keep = (time >= start) & (time <= stop)
        if np.count_nonzero(keep) < 2:
            raise MeasureError("an interval holds fewer than two points")
        spans.append(float(np.ptp(values[keep])))
    return np.array(spans)


def phase_ok_misses(time, phase_ok, sample_times, level):
    """Samples at which PHASE_OK (high when ok) reads below level."""
    time, phase_ok = _checked(time, phase_ok)
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.size < 1:
        raise MeasureError("no PHASE_OK sample times")
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise MeasureError("PHASE_OK sample lies outside the waveform")
    return int(np.count_nonzero(np.interp(sample_times, time, phase_ok) < level))


def covers(time, stop, tolerance):
    """Refuse a waveform that ends short of its stop time."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not np.isfinite(time[-1]):
        raise MeasureError("waveform holds no time axis")
    if time[-1] < stop - tolerance:
        raise MeasureError(f"waveform ends at {time[-1]:.4g} s, short of {stop:.4g} s")


def relative_error_pct(model, reference):
    """100 |model - reference| / |reference|."""
    if not (np.isfinite(model) and np.isfinite(reference)):
        raise MeasureError("agreement needs finite figures")
    if reference == 0:
        raise MeasureError("reference figure is zero, so no relative error exists")
    return 100.0 * abs(model - reference) / abs(reference)


def buffer_delay(inputs, outputs):
    """Median delay from each input edge to the first output edge after it."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 1 or outputs.size < 1:
        raise MeasureError("buffer delay needs input and output edges")
    index = np.searchsorted(outputs, inputs)
    keep = index < outputs.size
    if not np.any(keep):
        raise MeasureError("no output edge follows an input edge")
    delays = outputs[index[keep]] - inputs[keep]
    return float(np.median(delays))


def bank_capacitances(log_text, codes=32):
    """Bank capacitance of every code from the bank deck's log, in code order."""
    found = {}
    for line in log_text.splitlines():
        match = BANK_CAPACITANCE.match(line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    missing = [code for code in range(codes) if code not in found]
    if missing:
        raise MeasureError(f"bank deck gave no capacitance for codes {missing}")
    return [found[code] for code in range(codes)]


def bank_dnl(capacitances):
    """Largest departure of one code step from the mean step, as a share of the mean step."""
    values = np.asarray(capacitances, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("bank DNL needs at least three finite capacitances in code order")
    steps = np.diff(values)
    mean = (values[-1] - values[0]) / steps.size
    if mean <= 0:
        raise MeasureError("bank capacitance does not rise with the code")
    return float(np.max(np.abs(steps - mean)) / mean)


def capacitance_q(admittance, frequency):
    """Capacitance (F) and Q of an admittance G + jB at one frequency, taken as C in parallel with
    a conductance: C = B / (2 pi f), Q = B / G. Both parts must be finite and positive."""
    try:
        conductance, susceptance = float(admittance.real), float(admittance.imag)
        frequency = float(frequency)
    except (AttributeError, TypeError, ValueError) as error:
        raise MeasureError(f"an admittance must be a complex number, not {admittance!r}") from error
    if not (math.isfinite(conductance) and math.isfinite(susceptance) and math.isfinite(frequency)):
        raise MeasureError("the admittance or frequency is not finite")
    if frequency <= 0:
        raise MeasureError("the frequency must be positive")
    if susceptance <= 0:
        raise MeasureError(f"the admittance is not capacitive (B = {susceptance:g} S)")
    if conductance <= 0:
        raise MeasureError(f"the admittance has no loss to give a Q (G = {conductance:g} S)")
    return susceptance / (2 * math.pi * frequency), susceptance / conductance


def printed_admittance(figures, point):
    """The complex admittance that a deck printed as yre_POINT and yim_POINT."""
    names = (f"yre_{point}", f"yim_{point}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError("the deck printed no " + " or ".join(missing))
    return complex(figures[names[0]], figures[names[1]])


def harmonic_amplitudes(time, values, period, start, cycles, harmonics=5, points_per_cycle=2048):
    """Peak amplitudes of the components of values at 1 to harmonics times 1/period.

    The waveform is resampled on an even grid over whole periods from start, and the
    least-squares line through it is removed first, so that a slow drift reads as no tone.
    """
    time, values = _checked(time, values)
    if not (np.isfinite(period) and period > 0 and np.isfinite(start)):
        raise MeasureError("period must be positive and start finite")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"need a whole number of periods, not {cycles}")
    if harmonics < 1:
        raise MeasureError("need at least one harmonic")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"{cycles} periods from {start:.4g} s do not fit a waveform of "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")

    # resample at the centres of an even grid
    count = int(cycles) * points_per_cycle
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, values)
    samples = samples - np.polyval(np.polyfit(grid - start, samples, 1), grid - start)

    orders = np.arange(1, harmonics + 1)
    phases = np.exp(-2j * np.pi * np.outer(orders, grid - start) / period)
    return 2.0 * np.abs(phases @ samples) / count


def spur_dbc(kvco_hz_per_v, amplitude_v, harmonic, ref_hz):
    """Reference spur in dBc of a VCTRL tone of amplitude_v at harmonic times ref_hz."""
    if not all(np.isfinite([kvco_hz_per_v, amplitude_v, ref_hz])):
        raise MeasureError("spur needs finite gain, amplitude and reference")
    if kvco_hz_per_v <= 0 or ref_hz <= 0 or harmonic < 1:
        raise MeasureError("spur needs a positive gain, reference and harmonic")
    if amplitude_v <= 0:
        raise MeasureError(f"VCTRL tone of {amplitude_v:.3g} V has no spur in dB")

    # Narrowband FM: the tone swings the frequency by Kvco A_k, a modulation index of
    # Kvco A_k / (k f_ref), and each sideband is half of it.
    # spur = 20 log10(Kvco A_k / (2 k f_ref)) dBc
    return 20.0 * np.log10(kvco_hz_per_v * amplitude_v / (2.0 * harmonic * ref_hz))


def zero_charge_fit(offsets, charges, least_slope):
    """FB offset at which the net charge of a reference cycle is zero, and the slope there.

    A least-squares line through every point gives both, so that the noise of one point's charge
    moves the zero by a fraction of itself. Charge must rise with the offset (a late FB pumps up)
    by at least least_slope.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or charges.shape != offsets.shape:
        raise MeasureError("the fit needs two or more offsets, each with its charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("offsets and charges must be finite")
    if np.ptp(offsets) == 0:
        raise MeasureError("every point lies at one offset")
    centre = offsets.mean()
    slope = float(np.sum((offsets - centre) * (charges - charges.mean())) / np.sum((offsets - centre) ** 2))
    if slope < least_slope:
        raise MeasureError(f"net charge does not rise with the offset ({slope:.3g} against {least_slope:.3g} fC/ps)")
    return float(centre - charges.mean() / slope), slope


def cycle_charges(integrated):
    """Net charge of each cycle from the integrated charge at the cycle boundaries, in order."""
    values = np.asarray(integrated, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("cycle charges need the integrated charge at two or more boundaries")
    if not np.all(np.isfinite(values)):
        raise MeasureError("integrated charge holds a non-finite value")
    return np.diff(values)


def largest_difference(first, second):
    """Largest magnitude of first minus second, taken cycle by cycle."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.size < 1 or second.shape != first.shape:
        raise MeasureError("the difference needs two equal, non-empty lists of cycles")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("cycle charges must be finite")
    return float(np.max(np.abs(first - second)))


def duty_pct(time, values, level, start, cycles, spread=0.1):
    """Share of time that values spend at or above level, in percent, over cycles whole periods.

    The periods run between the rising crossings of level from the first one at or after start.
    Each must hold exactly one falling crossing and lie within spread of the median period, so that
    a glitch or a missed edge fails rather than reads as a duty cycle.
    """
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"need a whole number of periods, not {cycles}")
    cycles = int(cycles)
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise MeasureError(f"{cycles} periods asked after {start:.4g} s, {rises.size} rising crossings found")
    rises = rises[:cycles + 1]
    periods = np.diff(rises)
    median = float(np.median(periods))
    if np.any(np.abs(periods - median) > spread * median):
        raise MeasureError(f"uneven periods from {periods.min():.4g} to {periods.max():.4g} s")
    high = 0.0
    for rise, following in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < following)]
        if inside.size != 1:
            raise MeasureError(f"the period from {rise:.4g} s holds {inside.size} falling crossings, not one")
        high += inside[0] - rise
    return 100.0 * high / (rises[-1] - rises[0])


def phase_ok_cycles(time, ref, fb, phase_ok, level, read_after):
    """Each reference cycle's phase error (FB's edge minus REF's) and whether PHASE_OK reads ok
    read_after REF's edge. Cycles whose reading falls past the waveform's end are dropped."""
    time, phase_ok = _checked(time, phase_ok)
    edges, errors = phase_errors(crossings(time, ref, level), crossings(time, fb, level))
    keep = edges + read_after <= time[-1]
    if not np.any(keep):
        raise MeasureError("no reference cycle has a PHASE_OK reading")
    return errors[keep], np.interp(edges[keep] + read_after, time, phase_ok) >= level


def window_end(errors, ok):
    """One end of the PHASE_OK window from a sweep that steps outward from inside it.

    Returns the outermost error that reads ok and the error swept next, which reads not ok.
    The sweep must start ok and end not ok, so that the end lies inside it.
    """
    errors = np.asarray(errors, dtype=float)
    ok = np.asarray(ok, dtype=bool)
    if errors.ndim != 1 or errors.size < 2 or ok.shape != errors.shape:
        raise MeasureError("a window sweep needs at least two cycles, each with one reading")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a window sweep holds a non-finite error")
    steps = np.diff(errors)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("a window sweep must step its error one way")
    if not ok[0]:
        raise MeasureError(f"PHASE_OK reads not ok at {errors[0] * 1e9:+.3f} ns, where the sweep starts")
    if ok[-1]:
        raise MeasureError(f"PHASE_OK still reads ok at {errors[-1] * 1e9:+.3f} ns, where the sweep ends")
    last = int(np.nonzero(ok)[0][-1])
    return float(errors[last]), float(errors[last + 1])
