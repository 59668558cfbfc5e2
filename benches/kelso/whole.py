"""Whole transistor loop: the loop deck from a preset code and VCTRL until settled."""

import os
import re
import time as clock
from pathlib import Path

import numpy as np

from . import measure
from .common import CHANNELS, RATIO_OFFSET, REF_PERIOD, Oscillator, figure, preset, progress, revision
from .spice import SimulationError, read_raw, run

RELEASE_NS = 30
SETTLE_NS = 1000
MEASURE_CYCLES = 40
PHASE_STEP_NS = 0.15
PHASE_RUN_CYCLES = 4
PHASE_RUN_REF_DELAY_NS = 5
PRESET_TOLERANCE_PPM = 200
PRESET_NUDGES_V = (0.0, 0.005, -0.005)


def loop_waves(folder):
    waves = read_raw(folder / "loop.raw")
    time = waves["time"]
    return waves, time


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, "rise")


def run_cost(folder):
    log = (folder / "run.log").read_text()
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    seconds = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not points or not seconds:
        raise SimulationError(f"{folder}/run.log holds no transient statistics")
    return int(points.group(1)), float(seconds.group(1))


def phase_run(env, params, name, label):
    """Run the deck with the pump disabled and find the divider's phase at the release.

    The operating point of the whole loop depends on the preset, so a failed one is
    tried again with VCTRL moved by a few millivolts. Returns None when every try fails,
    else the preset used, the feedback period, the first feedback edge after the release
    and the delay of the reference buffer.
    """
    release = RELEASE_NS * 1e-9
    stop = RELEASE_NS + PHASE_RUN_CYCLES * REF_PERIOD * 1e9
    base = float(params["vctrl_preset"])
    for attempt, nudge in enumerate(PRESET_NUDGES_V):
        vctrl = base + nudge
        folder = env.folder / f"{name}{attempt}"
        progress(f"loop: {label} at VCTRL {vctrl:.4f} V, pump disabled")
        try:
            run(env, folder, "loop.sp", {**params, "vctrl_preset": f"{vctrl:.5f}", "stop_ns": f"{stop:.1f}",
                                         "release_ns": f"{2 * stop:.1f}", "ref_delay_ns": PHASE_RUN_REF_DELAY_NS}, label, progress)
        except SimulationError as error:
            if "operating point" not in str(error) and "op failed" not in str(error):
                raise
            progress(f"loop: no operating point at VCTRL {vctrl:.4f} V")
            continue
        waves, _ = loop_waves(folder)
        ref_edges = edges(waves, "v(ref)", env.vdd)
        fb_edges = edges(waves, "v(fb)", env.vdd)
        if fb_edges.size < 4 or ref_edges.size < 2:
            raise SimulationError(f"the divider gave fewer than four edges in {folder}")
        period = 1.0 / measure.frequency(fb_edges, 3)
        following = fb_edges[-1] - period * np.floor((fb_edges[-1] - release - 2e-9) / period)
        buffer_delay = (ref_edges[0] - PHASE_RUN_REF_DELAY_NS * 1e-9) % REF_PERIOD
        return vctrl, period, following, buffer_delay
    return None


def write_record(path, times, errors, header):
    """Phase-error record of the run: reference-edge time after the release and FB - REF, in s."""
    lines = ["# whole transistor loop (schematic), written by benches/kelso/whole.py"]
    lines += [f"# {name} = {value}" for name, value in header.items()]
    lines.append("time_s,error_s")
    lines += [f"{time:.6e},{error:.6e}" for time, error in zip(times, errors)]
    Path(path).write_text("\n".join(lines) + "\n")


def run_mode(env, given=None):
    started = clock.monotonic()
    channel = os.environ.get("KELSO_CHANNEL", "2.40")
    if channel not in CHANNELS:
        raise SimulationError(f"KELSO_CHANNEL {channel!r} is none of the channels {', '.join(CHANNELS)}")
    target, divide = CHANNELS[channel]
    ratio = divide - RATIO_OFFSET
    oscillator = Oscillator(env)
    if given:
        code, vctrl, kvco = int(given[0]), float(given[1]), float("nan")
    else:
        progress(f"loop: searching the code for {target} GHz at VHOLD")
        code, vctrl, kvco = preset(env, oscillator, target)
    progress(f"loop: code {code}, VCTRL {vctrl:.4f} V, Kvco {kvco:.1f} MHz/V")
    figure("preset_code", code)
    figure("preset_vctrl_v", vctrl)
    if np.isfinite(kvco):
        figure("preset_kvco_mhz_per_v", kvco)
    params = {"code": code, "vctrl_preset": f"{vctrl:.5f}", "ratio": ratio, "release_ns": RELEASE_NS}
    release = RELEASE_NS * 1e-9

    first = phase_run(env, params, "loop_phase", "phase run")
    if first is None:
        raise SimulationError("the loop deck's operating point failed at every preset tried")
    vctrl, period, following, buffer_delay = first
    preset_ppm = (period / REF_PERIOD - 1) * 1e6
    figure("preset_error_ppm", preset_ppm)
    progress(f"loop: feedback period off by {preset_ppm:.0f} ppm at the preset")

    # Correct VCTRL for what the loop deck's oscillator shows, in a second phase run. Keep
    # the first one where the corrected preset gives no operating point.
    if abs(preset_ppm) > PRESET_TOLERANCE_PPM and np.isfinite(kvco):
        corrected = vctrl + preset_ppm * 1e-6 * target * 1e3 / kvco
        params["vctrl_preset"] = f"{corrected:.5f}"
        second = phase_run(env, params, "loop_phase_corrected", "corrected phase run")
        if second is not None:
            vctrl, period, following, buffer_delay = second
            figure("corrected_error_ppm", (period / REF_PERIOD - 1) * 1e6)
    params["vctrl_preset"] = f"{vctrl:.5f}"
    figure("start_vctrl_v", vctrl)
    delay = (following - PHASE_STEP_NS * 1e-9 - buffer_delay) % REF_PERIOD
    progress(f"loop: VCTRL {vctrl:.4f} V, reference delay {delay * 1e9:.3f} ns")

    stop = RELEASE_NS + SETTLE_NS + (MEASURE_CYCLES + 1) * REF_PERIOD * 1e9
    progress(f"loop: whole transistor deck to {stop:.0f} ns")
    folder = env.folder / "loop_settle"
    run(env, folder, "loop.sp", {**params, "stop_ns": f"{stop:.1f}", "ref_delay_ns": f"{delay * 1e9:.5f}"},
        "settling run", progress)
    points, seconds = run_cost(folder)
    waves, time = loop_waves(folder)
    ref_edges = edges(waves, "v(ref)", env.vdd)
    fb_edges = edges(waves, "v(fb)", env.vdd)
    times, errors = measure.phase_errors(ref_edges[ref_edges > release], fb_edges)
    if times.size < MEASURE_CYCLES + 8:
        raise SimulationError(f"only {times.size} phase errors after the release")
    step = errors[0]
    settling = measure.settling_time(times, errors, release, max(0.02 * abs(step), 2e-12))
    window_start = fb_edges[-MEASURE_CYCLES - 1]
    excursion = np.max(np.abs(waves["v(vctrl)"][time > release] - vctrl))
    power = measure.mean_power(time, waves["i(vsupply)"], env.vdd, window_start, fb_edges[-1])
    write_record(env.folder / "phase_record.csv", times - release, errors,
                 {"run": f"benches/kelso_bench.py whole at {env.corner} on {revision()}",
                  "corner": env.corner, "code": code, "vctrl": f"{vctrl:.5f}", "divide": divide})
    figure("applied_step_ns", step * 1e9)
    figure("settling_ns", settling * 1e9)
    figure("final_phase_ps", errors[-MEASURE_CYCLES:].mean() * 1e12)
    figure("vctrl_excursion_v", excursion)
    figure("lock_ppm", measure.lock_ppm(fb_edges, REF_PERIOD, MEASURE_CYCLES))
    figure("power_mw", power * 1e3)
    figure("loop_cpu_s", seconds)
    figure("loop_timepoints", points)
    figure("loop_step_cost_ms", 1e3 * seconds / points)
    figure("loop_oscillator_runs", oscillator.runs)
    progress(f"loop: done in {clock.monotonic() - started:.0f} s")
    if not 0.1e-9 <= abs(step) <= 0.3e-9:
        raise SimulationError(f"applied phase step {step * 1e9:.3f} ns lies outside 0.1 to 0.3 ns")


