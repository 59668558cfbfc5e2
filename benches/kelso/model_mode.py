"""Model mode: fit the loop model at the corner and print its figures."""

import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, fit, measure
from .common import CHANNELS, CODES, RATIO_OFFSET, Oscillator, figure, progress, revision, workers
from .spice import ROOT, SimulationError, views

from model import linear, loop  # noqa: E402  (fit puts the root on the path)

TUNING_POINTS = blocks.TUNING_POINTS
HOP_BAND_PPM = 10.0
LOGIC_BENCH = ROOT / "logic" / "bench.py"


def tuning_volts(vdd):
    return [round(v, 4) for v in blocks.window_points(vdd, TUNING_POINTS)]


def stored_codes(codes_vhold_ghz):
    """Each channel's code nearest its target at VHOLD, as the bank search keeps it."""
    return {name: int(np.argmin([abs(f - target) for f in codes_vhold_ghz]))
            for name, (target, _) in CHANNELS.items()}


def bracketing_code(codes_vhold_ghz, code, target_ghz):
    """The neighbour of a code on the target's side at VHOLD, or None past the bank's end.
    The frequency falls as the code rises."""
    neighbour = code - 1 if codes_vhold_ghz[code] < target_ghz else code + 1
    return neighbour if 0 <= neighbour < CODES else None


def measure_oscillator(env, oscillator):
    """Every code at VHOLD from the bit codes, the stored codes over the window, and the
    neighbour of each on its target's side at VHOLD.

    Returns the 32 frequencies at VHOLD (measured where a code was run, built from the bits
    elsewhere), the stored codes, their tuning curves, and the worst gap in MHz between a
    measured code and its frequency built from the bits. The gap is taken where the search
    makes its last choice, between the two codes on either side of each target: far from them,
    at code 31 at slow, the bits' sum lay 6.6 MHz off, where no search of these channels goes.
    """
    vhold = round(env.vdd / 2, 4)
    volts = tuning_volts(env.vdd)
    if vhold not in volts:
        raise SimulationError(f"VHOLD {vhold} V is not among the tuning points {volts}")

    progress(f"model: codes {list(blocks.BIT_CODES)} at VHOLD on {workers()} workers")
    table = oscillator.table([(code, vhold) for code in blocks.BIT_CODES])
    built = blocks.bank_from_bits({code: table[(code, vhold)] for code in blocks.BIT_CODES})

    # Measure the stored codes over the window, and at VHOLD the neighbour that brackets each
    # target with its stored code. A measured frequency replaces the built one and can move the
    # choice, whose codes are then measured too.
    codes_vhold = built
    for _ in range(CODES):
        stored = stored_codes(codes_vhold)
        chosen = sorted(set(stored.values()))
        near = sorted({bracketing_code(codes_vhold, code, CHANNELS[name][0]) for name, code in stored.items()}
                      - {None})
        points = ([(code, v) for code in chosen for v in volts if (code, v) not in table]
                  + [(code, vhold) for code in near if (code, vhold) not in table])
        if not points:
            break
        progress(f"model: codes {chosen} at {len(volts)} VCTRL points and {near} at VHOLD, {len(points)} runs")
        table.update(oscillator.table(points))
        measured = {code: f for (code, v), f in table.items() if v == vhold}
        codes_vhold = [measured.get(code, built[code]) for code in range(CODES)]
    tuning = {code: [volts, [table[(code, v)] for v in volts]] for code in chosen}

    gaps = [1e3 * (f - built[code]) for (code, v), f in table.items() if v == vhold and code not in blocks.BIT_CODES]
    gap = measure.worst(gaps, lambda values: max(values, key=abs))
    steps = -np.diff(codes_vhold)
    if np.any(steps <= 0):
        raise SimulationError("the bank's frequencies at VHOLD do not fall code by code")
    if abs(gap) > 0.5e3 * float(np.min(steps)):
        raise SimulationError(f"a measured code lies {gap:+.2f} MHz from its frequency built from the bits, "
                              f"over half the least step")
    return codes_vhold, stored, tuning, gap


def oscillator_side(env, stored):
    """Divider delay, tuning port and VCTRL node capacitance at the 2.40 GHz lock code."""
    code = stored["2.40"]
    target, divide = CHANNELS["2.40"]
    ratio = divide - RATIO_OFFSET
    progress(f"model: divider delay at ratio {ratio}, tuning port and VCTRL load at code {code}")
    with fit.ngspice_slot():
        delay = blocks.divider_delay(env, ratio, target)
    with fit.ngspice_slot():
        port = blocks.tuning_port(env, code)
    return delay, (port["pole_hz"], port["zero_hz"]), port["vctrl_cap_f"]


def cold_lock(fit_path):
    """cold_lock_us from the logic bench closed around this fit, or None without that bench."""
    if not LOGIC_BENCH.is_file():
        progress("model: logic/bench.py is not there, so cold_lock_us is not printed")
        return None
    progress("model: cold lock from the logic bench")
    result = subprocess.run([sys.executable, str(LOGIC_BENCH), "cold-lock", "--fit", str(fit_path)],
                            cwd=ROOT, capture_output=True, text=True)
    (fit_path.parent / "cold_lock.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^\s*cold_lock_us\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise SimulationError(f"logic bench cold-lock failed (exit {result.returncode}, "
                              f"{len(found)} cold_lock_us lines; see {fit_path.parent}/cold_lock.log)")
    return float(found[0])


def print_fit(params):
    vhold = params.vhold
    figure("r_kohm", params.r_ohm / 1e3)
    figure("c1_pf", params.c1_f * 1e12)
    figure("c2_pf", params.c2_f * 1e12)
    figure("icp_up_ma", params.pump_up(vhold) * 1e3)
    figure("icp_down_ma", params.pump_down(vhold) * 1e3)
    figure("pump_gain_up", params.pump_gain_up)
    figure("pump_gain_down", params.pump_gain_down)
    figure("overlap_ns", params.overlap_s * 1e9)
    figure("fb_delay_ns", params.feedback_delay_s * 1e9)
    if params.tuning_pole_hz is not None:
        figure("tuning_pole_mhz", params.tuning_pole_hz / 1e6)
        figure("tuning_zero_mhz", params.tuning_zero_hz / 1e6)
    if params.phase_ok_window_s is not None:
        figure("phase_ok_early_ns", params.phase_ok_window_s[0] * 1e9)
        figure("phase_ok_late_ns", params.phase_ok_window_s[1] * 1e9)


def run_mode(env):
    started = clock.monotonic()
    cpu_start = fit.bench_cpu_seconds()
    oscillator = Oscillator(env)
    codes_vhold, stored, tuning, gap = measure_oscillator(env, oscillator)
    progress(f"model: {oscillator.runs} oscillator runs and the bench took {fit.bench_cpu_seconds() - cpu_start:.0f} s of CPU")
    with ThreadPoolExecutor(2) as pool:
        side = pool.submit(oscillator_side, env, stored)
        figures = fit.block_figures(env)
        delay, pole_zero, node = side.result()
    params = fit.parameters(env, figures, tuning, delay, node, codes_vhold_ghz=codes_vhold, pole_zero=pole_zero,
                            origin=f"benches/kelso_bench.py model at {env.corner} on {revision()}, "
                                   f"{views(env.netlist.read_text())}")
    fit_path = env.folder / "fit.json"
    params.to_json(fit_path)
    model_cpu = fit.bench_cpu_seconds() - cpu_start
    progress(f"model: ngspice runs and the bench took {model_cpu:.0f} s of CPU")
    progress(f"model: fit saved in {fit_path}")
    print_fit(params)
    figure("bank_built_gap_mhz", gap)

    # print bandwidth and margin at each lock point
    lock = {}
    for name, (_, divide) in CHANNELS.items():
        code = stored[name]
        try:
            vctrl = loop.lock_vctrl(params, code, divide)
        except ValueError as error:
            raise SimulationError(f"channel {name}: {error}") from error
        lock[name] = (code, divide)
        try:
            bandwidth, margin = linear.loop_gain(params, code, divide, vctrl)
            closed, peaking = linear.closed_loop(params, code, divide, vctrl)
        except ValueError as error:
            raise SimulationError(f"channel {name}: {error}") from error
        label = name.replace(".", "")
        progress(f"model: {name} GHz on code {code} at {vctrl:.3f} V: {bandwidth / 1e6:.2f} MHz, {margin:.1f} deg, "
                 f"closed loop {closed / 1e6:.2f} MHz with {peaking:.2f} dB of peaking")
        figure(f"code_{label}", code)
        figure(f"vctrl_{label}_v", vctrl)
        figure(f"kvco_{label}_mhz_per_v", params.kvco_hz_per_v(code, vctrl) / 1e6)
        figure("bandwidth_mhz", bandwidth / 1e6)
        figure("phase_margin_deg", margin)
        figure("closed_loop_bandwidth_mhz", closed / 1e6)
        figure("peaking_db", peaking)

    # hop both ways with the stored codes
    for first, second in (("2.40", "2.48"), ("2.48", "2.40")):
        try:
            hop = loop.hop(params, lock[first], lock[second], band_ppm=HOP_BAND_PPM)
        except ValueError as error:
            raise SimulationError(f"hop {first} to {second} GHz: {error}") from error
        progress(f"model: hop {first} to {second} GHz settles to {HOP_BAND_PPM:g} ppm in {hop.settle_s * 1e6:.3f} us")
        figure("hop_us", hop.settle_s * 1e6)

    cold = cold_lock(fit_path)
    if cold is not None:
        figure("cold_lock_us", cold)
    figure("model_cpu_s", fit.bench_cpu_seconds() - cpu_start)
    progress(f"model: done in {clock.monotonic() - started:.0f} s")
