"""Pump start mode."""

import os
import time as clock

import numpy as np

from . import measure
from .common import cpu_seconds, figure, progress, revision
from .spice import SimulationError, run, views

DECK = "start.sp"
DATA = "start.data"
ENABLE_US = 1.5
STOP_US = 20
STEP_NS = 10
COLUMNS = ("time", "reference_ua", "replica_mv", "pump_ma")

# bands of the ready and trim figures
READY_PCT = 2.0
TRIM_MV = 2.0

# The trim settles to the replica amplifier's offset, 1.4 to 2.7 mV from VHOLD at the corners, so
# its band is taken about the replica's settled level, which must hold within 0.2 mV over the run's
# last fifth. An offset beyond 10 mV means that the trim ran out of range rather than settled.
TRIM_FLAT_MV = 0.2
TRIM_OFFSET_MV = 10.0

# The settled reference is the mean of the run's last fifth after the enable. It must hold within
# 0.2% there and lie within half and one and a half times the bias block's 100 uA, because a dead
# pump's reference also ends flat, near zero.
TAIL_SHARE = 0.2
FLAT_PCT = 0.2
DESIGN_UA = 100.0
LIVE_RANGE = (0.5, 1.5)


def read_waveforms(path):
    """The deck's waveforms by column name, each a 1-D array on one strictly rising time axis."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"no waveforms: {error}") from error
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no waveform")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise SimulationError(f"{path} has no column {', '.join(missing)}")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path} holds an unparsed line: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SimulationError(f"{path} has rows of unequal length")
    columns = {name: rows[:, names.index(name)] for name in COLUMNS}
    try:
        for name in COLUMNS[1:]:
            measure._checked(columns["time"], columns[name])
    except measure.MeasureError as error:
        raise SimulationError(f"{path}: {error}") from error
    return columns


def entry_time(time, values, target, band, start):
    """Time from start after which values stay within band of target, interpolated at the band's
    edge, or None when the last sample still lies outside."""
    time, values = measure._checked(time, values)
    if band <= 0:
        raise measure.MeasureError("band must be positive")
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError(f"start {start:.4g} s lies outside the waveform")
    deviation = values - target
    outside = np.nonzero((np.abs(deviation) > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return None
    edge = np.sign(deviation[last]) * band
    fraction = (edge - deviation[last]) / (deviation[last + 1] - deviation[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def tail_level(time, values, start):
    """Mean of the run's last fifth after start, and the largest departure from it there."""
    time, values = measure._checked(time, values)
    tail = (time >= start) & (time >= time[-1] - TAIL_SHARE * (time[-1] - start))
    if np.count_nonzero(tail) < 2:
        raise measure.MeasureError("the run's last fifth holds fewer than two points")
    level = float(values[tail].mean())
    return level, float(np.max(np.abs(values[tail] - level)))


def settled_reference(time, current, start):
    """The reference's settled value in uA and, when it cannot serve, the reason."""
    settled, spread = tail_level(time, current, start)
    low, high = (share * DESIGN_UA for share in LIVE_RANGE)
    if not low <= settled <= high:
        return settled, f"the reference ends at {settled:.3g} uA, outside the live range {low:g} to {high:g} uA"
    if spread > FLAT_PCT / 100 * settled:
        return settled, f"the reference still moves by {spread:.3g} uA over the run's last fifth"
    return settled, None


def settled_replica(time, replica, start):
    """The replica's settled offset from VHOLD in mV and, when it cannot serve, the reason."""
    offset, spread = tail_level(time, replica, start)
    if abs(offset) > TRIM_OFFSET_MV:
        return offset, f"the replica ends {offset:+.3g} mV from VHOLD, beyond the trim's {TRIM_OFFSET_MV:g} mV"
    if spread > TRIM_FLAT_MV:
        return offset, f"the replica still moves by {spread:.3g} mV over the run's last fifth"
    return offset, None


def time_in_band(time, values, settled, unsettled, band, start, label, notes):
    """Time (us) from start until values stay within band of settled, or the run's length, a lower
    bound, with a note in notes when the settled level cannot serve or is never reached."""
    entry = None
    if unsettled is None:
        entry = entry_time(time, values, settled, band, start)
    if entry is None:
        notes.append(f"{label}: {unsettled or 'it ends outside its band'}; the figure is the run's length, "
                     f"a lower bound")
        return (time[-1] - start) * 1e6
    return entry * 1e6


def start_figures(waves, enable_s):
    """Ready and trim times (us) from the enable's edge, the settled reference (uA) and replica
    offset (mV), the peak pump supply current (mA), and notes for any figure that is only the
    run's length."""
    time = waves["time"]
    notes = []

    # reference within 2% of its settled value
    settled, dead = settled_reference(time, waves["reference_ua"], enable_s)
    ready_us = time_in_band(time, waves["reference_ua"], settled, dead, READY_PCT / 100 * settled,
                            enable_s, "pump never ready", notes)

    # replica within 2 mV of its settled offset
    offset, unsettled = settled_replica(time, waves["replica_mv"], enable_s)
    trim_us = time_in_band(time, waves["replica_mv"], offset, unsettled, TRIM_MV, enable_s,
                           "trim never settled", notes)

    # The supplies' ramp charges the pump's capacitors before the enable, so that is left out.
    peak = float(np.max(waves["pump_ma"][time >= enable_s]))
    return {"pump_ready_us": ready_us, "trim_settle_us": trim_us, "reference_ua": settled,
            "replica_offset_mv": offset, "pump_peak_ma": peak, "notes": notes}


def deck_times(figures, where):
    """The enable's edge and the stop time in seconds, as the deck printed them."""
    missing = [name for name in ("enable_s", "stop_s") if name not in figures]
    if missing:
        raise SimulationError(f"start deck printed no {', '.join(missing)} (see {where})")
    enable_s, stop_s = figures["enable_s"], figures["stop_s"]
    if abs(enable_s - ENABLE_US * 1e-6) > 1e-12 or abs(stop_s - STOP_US * 1e-6) > 1e-12:
        raise SimulationError(f"start deck ran with enable {enable_s:g} s and stop {stop_s:g} s (see {where})")
    return enable_s, stop_s


def run_mode(env):
    started = clock.monotonic()
    cpu_start = cpu_seconds()
    temp = os.environ.get("SIGNOFF_TEMP", "the header's")
    progress(f"start: {env.corner}, {env.vdd:g} V, {temp} C, {revision()}, cells {views(env.netlist.read_text())}, "
             f"bias enabled at {ENABLE_US} us, run to {STOP_US} us")

    # bias enable from off, pump off and HOLD on
    folder = env.folder / "start"
    params = {"enable_us": ENABLE_US, "stop_us": STOP_US, "step_ns": STEP_NS}
    figures, seconds = run(env, folder, DECK, params)
    enable_s, stop_s = deck_times(figures, folder / "run.log")
    waves = read_waveforms(folder / DATA)
    try:
        measure.covers(waves["time"], stop_s, 1e-9)
        result = start_figures(waves, enable_s)
    except measure.MeasureError as error:
        raise SimulationError(f"{error} (see {folder / DATA})") from error

    # report
    for note in result["notes"]:
        progress(f"start: {note}")
    progress(f"start: reference ends at {result['reference_ua']:.2f} uA, ready {result['pump_ready_us']:.3f} us "
             f"after the enable; trim within {TRIM_MV:g} mV of its {result['replica_offset_mv']:+.2f} mV offset "
             f"after {result['trim_settle_us']:.3f} us; "
             f"pump supply peaks at {result['pump_peak_ma']:.3f} mA")
    progress(f"start: deck in {seconds:.0f} s, {figures.cpu_seconds:.1f} s of CPU ({folder})")

    figure("pump_ready_us", result["pump_ready_us"])
    figure("trim_settle_us", result["trim_settle_us"])
    figure("pump_reference_ua", result["reference_ua"])
    figure("replica_offset_mv", result["replica_offset_mv"])
    figure("pump_peak_ma", result["pump_peak_ma"])
    figure("start_cpu_s", cpu_seconds() - cpu_start)
    progress(f"start: done in {clock.monotonic() - started:.0f} s")
