"""Noise mode: the jitter estimate at the slow corner."""

import json
import math
import os
import re
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, fit, lock, measure, phase_noise
from .common import CHANNELS, RATIO_OFFSET, Oscillator, figure, progress, revision, steady_amplitude, workers
from .spice import SimulationError, read_raw, run, views

from model import linear, loop  # noqa: E402  (fit puts the root on the path)

CORNER = "slow"
CHANNEL = "2.40"
LOW_HZ, HIGH_HZ = 10e3, 40e6
OFFSETS = np.geomspace(1e3, 100e6, 241)
REFERENCE_FLOOR_DBC = -150.0
# One detector run gives the overlap of both pump halves, the pump's window in lock.
DETECTOR_ERROR_NS = 0.2

# kicks
# 20 fC is 1.8% of the tank's charge swing at slow. The negative train repeats the positive
# one's phases, so the two agree where the kicks are linear.
# The transient starts near its steady oscillation (kicked, as vco.sp), so the kicks begin after 6 ns.
# Kicks 6 cycles apart land inside the 3 ns amplitude tail of the one before, which the fit carries
# into the later crossings. Eight phases resolve three harmonics, and the sensitivity has under 2%
# of its first harmonic in the second and third.
KICKS = {"charge_fc": 20, "phases": 8, "cycles": 6, "tsettle": 6e-9}
KICK_RISE, KICK_WIDTH = 1e-12, 2e-12
ISF_HARMONICS = (KICKS["phases"] - 1) // 2
SKIP_CYCLES = 1.0
DRIFT_DEGREE = 3
FIT_RESIDUAL_SHARE = 0.05

# points of the cycle
POINTS = 8
FOLDED_HARMONICS = POINTS // 2 - 1
HOLD_HENRY = "1e6"
# The coil's inner node stays free, since its inductor to the held tank would close a loop of sources.
HELD = (("xcore", "vco"), ("xvaractor", "varactor"), ("xbank", "bank"), ("xbufout", "buffer"),
        ("xbufdiv", "buffer"))

# Gate stages that set the time of each detector edge, each taken as one kit inverter: the
# divider buffer (5), four 2/3 cells (3 each), the FB buffer (2), the flip-flop (3) and the
# switch drive (2) on the FB side, and the flip-flop and drive (5) on the reference side.
EDGE_STAGES = 29

OSCILLATOR_GROUPS = [name for name, _ in phase_noise.GROUPS] + ["other", "varactor_bias"]
LOOP_SOURCES = ["pump", "resistor", "divider_detector", "reference"]
PASSIVE_GROUPS = ("tank", "bank", "varactor", "buffers")


def temperature_k():
    value = os.environ.get("SIGNOFF_TEMP", "")
    try:
        return float(value) + 273.15
    except ValueError as error:
        raise SimulationError(f"SIGNOFF_TEMP is not a temperature: {value!r}") from error


def dotted(folder, prefix):
    """Values that a deck echoed as PREFIX.NAME = number, which are no figures."""
    found = {}
    for name, value in re.findall(rf"^\s*{re.escape(prefix)}\.(\w+)\s*=\s*(\S+)\s*$",
                                  (folder / "run.log").read_text(), re.M):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def checked(values, names, deck, folder):
    missing = [name for name in names if name not in values or not np.isfinite(values[name]) or values[name] <= 0]
    if missing:
        raise SimulationError(f"{deck} gave no positive {', '.join(missing)} (see {folder}/run.log)")
    return values


def slotted(env, folder, deck, params=None):
    with fit.ngspice_slot():
        return run(env, folder, deck, params)


# lock point

def lock_point(env, oscillator):
    """Code, VCTRL and a three-point tuning curve of the 2.40 GHz channel, found as the lock
    benches find it: the bank from its bit codes, the nearest code at VHOLD and a step toward
    the target, and one step more for the loop model's curve."""
    vhold = round(env.vdd / 2, 4)
    target = CHANNELS[CHANNEL][0]
    progress(f"noise: codes {list(blocks.BIT_CODES)} at VHOLD {vhold} V on {workers()} workers")
    table = oscillator.table([(code, vhold) for code in blocks.BIT_CODES])
    built = blocks.bank_from_bits({code: table[(code, vhold)] for code in blocks.BIT_CODES})
    code = lock.nearest_codes(built)[CHANNEL]
    direction = 1 if oscillator.frequency(code, vhold) < target else -1
    volts = sorted(round(vhold + direction * step * lock.STEP_V, 4) for step in (0, 1, 2))
    progress(f"noise: code {code} at {', '.join(f'{v:.3f}' for v in volts)} V")
    curve = oscillator.table([(code, v) for v in volts])
    ghz = [curve[(code, v)] for v in volts]
    if np.any(np.diff(ghz) <= 0):
        raise SimulationError(f"code {code}: frequency does not rise with VCTRL")
    near = (vhold, round(vhold + direction * lock.STEP_V, 4))
    vctrl, kvco = lock.interpolate_lock(near, [curve[(code, v)] for v in near], target, env.vdd)
    progress(f"noise: {CHANNEL} GHz on code {code} at VCTRL {vctrl:.4f} V, Kvco {kvco:.1f} MHz/V")
    return code, vctrl, {code: [volts, ghz]}


# impulse sensitivity

def held_nodes(netlist_text):
    """Hierarchical names of the inner nodes of the oscillator's instances, and VVAR."""
    cells = {match.group(1).lower(): match.group(0) for match in
             re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", netlist_text, re.S | re.M | re.I)}
    nodes = []
    for name, cell in HELD:
        if cell not in cells:
            raise SimulationError(f"the netlist holds no subcircuit {cell}")
        lines = cells[cell].replace("\n+", " ").splitlines()
        ports = set(lines[0].split()[2:])
        inner = set()
        for line in lines[1:]:
            tokens = [token for token in line.split() if "=" not in token]
            if not tokens or tokens[0][0] in "*.":
                continue
            kind = tokens[0][0].lower()
            if kind == "x":
                inner.update(tokens[1:-1])
            elif kind in "rcl":
                inner.update(tokens[1:3])
        nodes += [f"{name}.{node}" for node in sorted(inner - ports - {"0", "gnd"})]
    return nodes + ["vvar"]


def kick_schedule(target_ghz):
    """Centre times (s) and signed charges (C) of the differential kicks, the centre times of
    the common-mode kicks and the charge of one kick, as the kick deck places them."""
    period = 1e-9 / target_ghz
    phases, cycles = KICKS["phases"], KICKS["cycles"]
    spacing = (cycles + 1 / phases) * period
    common_spacing = (cycles + 2 / phases) * period
    first = KICKS["tsettle"] + 2 * period + KICK_RISE + KICK_WIDTH / 2
    charge = KICKS["charge_fc"] * 1e-15
    differential = first + spacing * np.arange(2 * phases)
    common = first + 2 * phases * spacing + common_spacing * np.arange(phases // 2)
    signs = np.concatenate([np.ones(phases), -np.ones(phases)])
    return differential, signs * charge, common, charge


def impulse_sensitivity(env, code, vctrl, nodes):
    """Sensitivity per unit of differential charge from the kicked transient, and the voltage of
    every held node at POINTS phases of the last cycle before the kicks."""
    target = CHANNELS[CHANNEL][0]
    folder = env.folder / "isf"
    folder.mkdir(parents=True, exist_ok=True)
    names = ["outp", "outn"] + nodes
    saved = [f"v({name})" for name in names]
    (folder / "nodes.spice").write_text("".join(f".save {' '.join(saved[i:i + 8])}\n"
                                                for i in range(0, len(saved), 8)))
    params = {"code": code, "vctrl_set": f"{vctrl:.4f}", "freq_ghz": f"{target:.4f}",
              "charge_fc": KICKS["charge_fc"], "phases": KICKS["phases"], "cycles": KICKS["cycles"],
              "tsettle": f"{KICKS['tsettle']:.4g}",
              "kick_v": f"{steady_amplitude(env.corner, env.vdd, code, vctrl):.4f}"}
    kicks, charges, common, charge = kick_schedule(target)
    progress(f"noise: {kicks.size + common.size} kicks of {KICKS['charge_fc']} fC in one transient at "
             f"200 steps a cycle ({folder})")
    ran, seconds = slotted(env, folder, "noise_isf.sp", params)
    waves = read_raw(folder / "isf.raw")
    missing = [name for name in saved if name not in waves]
    if missing:
        raise SimulationError(f"the kick run saved no {', '.join(missing[:4])} (see {folder}/run.log)")

    # crossings and the step that each kick left
    time = waves["time"]
    tank = waves["v(outp)"] - waves["v(outn)"]
    rises, falls = phase_noise.tank_edges(time, tank)
    measure.covers(time, common[-1] + 3e-9 / target, 1e-12)
    period = float(np.median(np.diff(rises[rises < kicks[0]])))
    every = np.concatenate([kicks, common])
    order = np.argsort(every)
    steps, tau, residual = phase_noise.fit_kicks(rises, falls, every[order], period, SKIP_CYCLES, DRIFT_DEGREE)
    steps = steps[np.argsort(order)]
    values = phase_noise.isf_values(steps[:kicks.size], period, charges)
    common_values = phase_noise.isf_values(steps[kicks.size:], period, np.full(common.size, charge))
    phases = phase_noise.kick_phases(rises, kicks)
    coefficients = phase_noise.fourier_fit(phases, values, ISF_HARMONICS)
    typical = float(np.sqrt(np.mean(values ** 2)))
    if residual * 2 * math.pi / period > FIT_RESIDUAL_SHARE * typical * charge:
        raise SimulationError(f"the kick fit leaves {residual * 1e15:.2f} fs rms, over "
                              f"{100 * FIT_RESIDUAL_SHARE:g}% of a typical kick's shift (see {folder})")

    # positive against negative kicks at the same phases
    count = KICKS["phases"]
    grid = np.linspace(0, 1, 64, endpoint=False)
    harmonics = min(ISF_HARMONICS, (count - 1) // 2)
    plus = phase_noise.fourier_value(phase_noise.fourier_fit(phases[:count], values[:count], harmonics), grid)
    minus = phase_noise.fourier_value(phase_noise.fourier_fit(phases[count:], values[count:], harmonics), grid)
    asymmetry = 100 * float(np.sqrt(np.mean((plus - minus) ** 2)) / np.sqrt(np.mean(((plus + minus) / 2) ** 2)))
    common_ratio = 100 * float(np.sqrt(np.mean(common_values ** 2)) / typical)

    # node voltages over the last cycle before the kicks
    start = KICKS["tsettle"] - period
    times = start + period * np.arange(POINTS) / POINTS
    window = (time >= start) & (time <= start + period)
    points = [{name: float(np.interp(moment, time, waves[f"v({name})"])) for name in names} for moment in times]
    span = time[window][-1] - time[window][0]
    mean = {name: float(np.trapezoid(waves[f"v({name})"][window], time[window]) / span) for name in names}
    amplitude = float(np.ptp(tank[(time >= start) & (time < kicks[0] - KICK_RISE)])) / 2
    progress(f"noise: the oscillator runs at {1e-9 / period:.5f} GHz with {amplitude:.3f} V of differential "
             f"amplitude; the kick fit leaves {residual * 1e15:.2f} fs rms with tails of {tau * 1e9:.2f} ns; "
             f"positive and negative kicks differ by {asymmetry:.1f}%, common-mode kicks act at "
             f"{common_ratio:.1f}% of differential ones ({seconds:.0f} s, {ran.cpu_seconds:.0f} s of CPU)")
    return {"period": period, "coefficients": coefficients, "phases": phases, "values": values,
            "asymmetry_pct": asymmetry, "common_ratio_pct": common_ratio,
            "point_phases": phase_noise.kick_phases(rises, times), "points": points, "mean": mean,
            "amplitude": amplitude}


# noise at points of the cycle

def point_noise(env, code, vctrl, index, voltages, gate=False):
    """Device noise into the held tank at one point of the cycle, and at the mean point the
    noise on the varactor gates as well."""
    folder = env.folder / "points" / ("mean" if index is None else f"point{index:02d}")
    folder.mkdir(parents=True, exist_ok=True)
    held = [(node, value) for node, value in voltages.items() if node not in ("outp", "outn")]
    (folder / "holds.spice").write_text("".join(
        f"vhold{number} hold{number} 0 {value:.6f}\nlhold{number} hold{number} {node} {HOLD_HENRY}\n"
        for number, (node, value) in enumerate(held)))
    params = {"code": code, "vctrl_set": f"{vctrl:.4f}", "vtankp": f"{voltages['outp']:.6f}",
              "vtankn": f"{voltages['outn']:.6f}", "gate": int(gate)}
    slotted(env, folder, "noise_point.sp", params)
    tank = phase_noise.read_noise(folder / "noise.raw")
    return tank, (phase_noise.read_noise(folder / "gate.raw") if gate else None)


def stacked(spectra):
    """Generators of several points, which must be the same in each, as (devices, kinds,
    powers[generator, point, frequency])."""
    frequency = spectra[0][0]
    keys = None
    powers = []
    for freq, names, rows in spectra:
        sources = phase_noise.noise_sources(names, rows)
        found = [(device, kind) for device, kind, _ in sources]
        if keys is None:
            keys = found
        if found != keys or freq.shape != frequency.shape or not np.allclose(freq, frequency):
            raise SimulationError("the noise points do not list the same generators at the same frequencies")
        powers.append([power for _, _, power in sources])
    return [device for device, _ in keys], [kind for _, kind in keys], frequency, np.array(powers).transpose(1, 0, 2)


def oscillator_groups(isf, spectra, f0, offsets):
    """Free-running phase density (rad^2/Hz) of each device group, thermal and flicker apart."""
    devices, kinds, frequency, powers = stacked(spectra)
    density = phase_noise.cyclostationary_phase(isf["coefficients"], isf["point_phases"], frequency, powers,
                                                offsets, f0, FOLDED_HARMONICS)
    groups = {name: {"thermal": np.zeros(offsets.size), "flicker": np.zeros(offsets.size)}
              for name in OSCILLATOR_GROUPS}
    for device, kind, row in zip(devices, kinds, density):
        groups[phase_noise.group(device)][kind] += row
    return groups


def summed(spectrum):
    """Frequencies and the summed density of one noise file's generators, by kind."""
    frequency, names, rows = spectrum
    total = {"thermal": np.zeros(frequency.size), "flicker": np.zeros(frequency.size)}
    for _, kind, power in phase_noise.noise_sources(names, rows):
        total[kind] += power
    return frequency, total


# loop

def loop_parameters(env, code, tuning):
    """The loop model fitted at the corner from the block decks that it needs."""
    target, divide = CHANNELS[CHANNEL]
    progress("noise: loop model from the filter, pump, pump gain, detector, divider and tuning decks")
    with ThreadPoolExecutor(3) as pool:
        pump = pool.submit(fit.pump_table, env)
        gain = pool.submit(fit.pump_gain, env)
        overlap = pool.submit(lambda: fit.detector_run(env, DETECTOR_ERROR_NS)[0].get("overlap_ns", math.nan))
        with fit.ngspice_slot():
            drawn = blocks.drawn_filter(env)
        with fit.ngspice_slot():
            delay = blocks.divider_delay(env, divide - RATIO_OFFSET, target)
        with fit.ngspice_slot():
            port = blocks.tuning_port(env, code)
        volts, up, down = pump.result()
        overlap_s = 1e-9 * overlap.result()
    if not 0 < overlap_s < 5e-9:
        raise SimulationError(f"pfd.sp gave an overlap of {overlap_s * 1e9} ns (see {env.folder}/pfd)")
    figures = {"r_ohm": drawn["r_ohm"], "c1_f": drawn["c1_f"], "c2_drawn_f": drawn["c2_f"], "pump_volts": volts,
               "pump_up_a": up, "pump_down_a": down, "overlap_s": overlap_s, "phase_ok_window_s": None,
               **fit.gain_fractions(env.vdd, volts, up, down, gain.result())}
    params = fit.parameters(env, figures, tuning, delay, port["vctrl_cap_f"],
                            pole_zero=(port["pole_hz"], port["zero_hz"]),
                            origin=f"benches/kelso_bench.py noise at {env.corner} on {revision()}, "
                                   f"{views(env.netlist.read_text())}")
    try:
        locked = loop.lock_vctrl(params, code, divide)
        bandwidth, margin = linear.loop_gain(params, code, divide, locked)
    except ValueError as error:
        raise SimulationError(f"the loop model at {env.corner}: {error}") from error
    progress(f"noise: the loop model locks at {locked:.4f} V with {bandwidth / 1e6:.2f} MHz and {margin:.1f} deg")
    return params, locked, bandwidth, margin


def open_loop(params, code, divide, vctrl, offsets):
    """Complex open-loop gain of the model, with its sampling and delays."""
    magnitude = linear.magnitude(params, code, divide, vctrl, offsets)
    return magnitude * np.exp(1j * np.radians(linear.phase(params, offsets)))


def tuning_gain(params, code, vctrl, offsets):
    """Kvco (Hz/V) from VCTRL with the tuning port's zero and pole."""
    gain = params.kvco_hz_per_v(code, vctrl) * np.ones(offsets.size, dtype=complex)
    if params.tuning_pole_hz is not None:
        gain = gain * (1 + 1j * offsets / params.tuning_zero_hz) / (1 + 1j * offsets / params.tuning_pole_hz)
    return gain


def resistor_share(params, offsets):
    """Share of the zero resistor's noise voltage that reaches VCTRL with the pump off."""
    s = 2j * math.pi * offsets
    shunt = 1 / (s * params.c2_f)
    return shunt / (params.r_ohm + 1 / (s * params.c1_f) + shunt)


# divider and detector, tank

def edge_jitter(env):
    """rms time noise (s) of one kit inverter's edge from its device noise: the white noise
    charge of the inverter held at mid-rail over its 20 to 80% rise, against the current that
    moves that 60% of the edge."""
    folder = env.folder / "edge"
    slotted(env, folder, "noise_edge.sp")
    values = checked(dotted(folder, "edge"), ("rise_s", "charge_c", "density_a"), "noise_edge.sp", folder)
    current = 0.6 * values["charge_c"] / values["rise_s"]
    return math.sqrt(values["density_a"] ** 2 / 2 * values["rise_s"]) / current


def tank_figures(env, code, vctrl, common_mode, f0):
    """Loss conductance, capacitance and inductance of the tank without the core at f0."""
    folder = env.folder / "tank"
    slotted(env, folder, "noise_tank.sp", {"code": code, "vctrl_set": f"{vctrl:.4f}",
                                           "freq_ghz": f"{f0 / 1e9:.5f}", "vcm": f"{common_mode:.4f}"})
    return checked(dotted(folder, "tank"), ("conductance_s", "capacitance_f", "inductance_h"),
                   "noise_tank.sp", folder)


# estimate

def closed_loop(params, code, locked, free, pump, sigma_edge, kelvin, offsets):
    """Output phase density (rad^2/Hz) of each source in lock."""
    _, divide = CHANNELS[CHANNEL]
    high, low = phase_noise.loop_transfers(open_loop(params, code, divide, locked, offsets), divide)
    closed = {name: density * np.abs(high) ** 2 for name, density in free.items()}

    # pump noise in its window of both halves on, referred to the reference phase
    # The detector's gain is the pump's small-signal current, the one that the loop gain uses.
    current = 0.5 * (params.pump_up_gain(locked) + params.pump_down_gain(locked))
    frequency, power = summed(pump)
    windowed = phase_noise.windowed_density(frequency, power["thermal"] + power["flicker"], offsets,
                                            params.ref_period_s, params.overlap_s)
    closed["pump"] = windowed * (2 * math.pi / current) ** 2 * np.abs(low) ** 2

    # zero resistor through VCTRL and the tuning port
    tuning = np.abs(resistor_share(params, offsets) * tuning_gain(params, code, locked, offsets)) ** 2
    closed["resistor"] = 4 * phase_noise.BOLTZMANN * kelvin * params.r_ohm * tuning / offsets ** 2 * np.abs(high) ** 2

    # white time noise of each detector edge, and the reference's floor
    rate = 1 / params.ref_period_s
    closed["divider_detector"] = 2 * (2 * math.pi * rate) ** 2 * sigma_edge ** 2 / rate * np.abs(low) ** 2
    closed["reference"] = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) * np.abs(low) ** 2
    return closed


def at(offsets, density, hertz):
    return float(phase_noise.ssb_dbc(phase_noise.log_interpolate(offsets, density, np.array([hertz])))[0])


def run_mode(env):
    if env.corner != CORNER:
        progress(f"noise: the jitter estimate is made at the {CORNER} corner only, where the specification "
                 f"sets its limit; nothing runs at {env.corner} ({views(env.netlist.read_text())})")
        return
    started = clock.monotonic()
    cpu_start = fit.bench_cpu_seconds()
    kelvin = temperature_k()
    progress("noise: an estimate from the impulse sensitivity function and .noise at points of the cycle; "
             "ngspice has no periodic noise analysis and its devices are silent in transient")
    target, divide = CHANNELS[CHANNEL]
    offsets = OFFSETS

    # lock point on the oscillator
    code, vctrl, tuning = lock_point(env, Oscillator(env))

    # kicks beside the block decks
    with ThreadPoolExecutor(1) as pool:
        kicked = pool.submit(impulse_sensitivity, env, code, vctrl, held_nodes(env.netlist.read_text()))
        params, locked, bandwidth, margin = loop_parameters(env, code, tuning)
        slotted(env, env.folder / "pump_noise", "noise_pump.sp", {"vout": f"{locked:.4f}"})
        pump = phase_noise.read_noise(env.folder / "pump_noise" / "pump.raw")
        sigma_gate = edge_jitter(env)
        isf = kicked.result()
    f0 = 1.0 / isf["period"]
    tank = tank_figures(env, code, vctrl, 0.5 * (isf["mean"]["outp"] + isf["mean"]["outn"]), f0)

    # device noise at the points of the cycle
    progress(f"noise: .noise at {POINTS} points of the cycle and at its mean on {workers()} workers")
    with ThreadPoolExecutor(workers()) as pool:
        futures = [pool.submit(point_noise, env, code, vctrl, index, voltages)
                   for index, voltages in enumerate(isf["points"])]
        mean = pool.submit(point_noise, env, code, vctrl, None, isf["mean"], True)
        spectra = [future.result()[0] for future in futures]
        gate = mean.result()[1]

    # free-running oscillator
    # Noise on the varactor gates' common mode tunes the tank as VCTRL does, the other way.
    groups = oscillator_groups(isf, spectra, f0, offsets)
    kvco = params.kvco_hz_per_v(code, locked)
    gate_frequency, gate_power = summed(gate)
    for kind in ("thermal", "flicker"):
        density = phase_noise.log_interpolate(gate_frequency, np.maximum(gate_power[kind], 1e-300), offsets)
        groups["varactor_bias"][kind] = kvco ** 2 * density / offsets ** 2
    free = {name: value["thermal"] + value["flicker"] for name, value in groups.items()}
    oscillator_total = sum(free.values())
    flicker = sum(value["flicker"] for value in groups.values())
    corner = offsets[np.nonzero(flicker >= oscillator_total - flicker)[0]]

    # sources in lock
    sigma_edge = sigma_gate * math.sqrt(EDGE_STAGES)
    closed = closed_loop(params, code, locked, free, pump, sigma_edge, kelvin, offsets)
    total = sum(closed.values())
    jitter = phase_noise.jitter(offsets, total / 2, target * 1e9, LOW_HZ, HIGH_HZ)
    shares = phase_noise.shares({name: phase_noise.integral(offsets, np.maximum(value, 1e-300), LOW_HZ, HIGH_HZ)
                                 for name, value in closed.items()})

    # Leeson's formula with the tank's loss and swing, against the same loss through the kicks
    capacitance = 1 / ((2 * math.pi * f0) ** 2 * tank["inductance_h"])
    quality = 2 * math.pi * f0 * capacitance / tank["conductance_s"]
    power = 0.5 * isf["amplitude"] ** 2 * tank["conductance_s"]
    leeson = phase_noise.leeson_dbc(1e6, f0, quality, power, kelvin)
    passive = at(offsets, sum(groups[name]["thermal"] for name in PASSIVE_GROUPS), 1e6)
    gamma = phase_noise.fourier_value(isf["coefficients"], np.linspace(0, 1, 256, endpoint=False))
    charge_swing = capacitance * isf["amplitude"]

    name, value = phase_noise.largest(shares)
    at_1mhz, alone_1mhz = phase_noise.level_without(offsets, free, 1e6, "varactor_bias")
    free_shares = phase_noise.shares_at(offsets, free, 1e6)
    progress(f"noise: estimate at {env.corner}: {1e12 * jitter:.3f} ps rms from {LOW_HZ / 1e3:g} kHz to "
             f"{HIGH_HZ / 1e6:g} MHz, free-running oscillator {at_1mhz:.1f} dBc/Hz at 1 MHz, largest share "
             f"{name} at {value:.1f}%")
    progress(f"noise: at 1 MHz the free-running oscillator reads {at_1mhz:.1f} dBc/Hz and its core and tank "
             f"alone {alone_1mhz:.1f} dBc/Hz, {at_1mhz - alone_1mhz:.2f} dB apart; shares there: "
             + ", ".join(f"{source} {share:.1f}%" for source, share in
                         sorted(free_shares.items(), key=lambda item: -item[1])))
    progress(f"noise: Leeson's formula with the tank's Q of {quality:.2f} and {1e3 * power:.3f} mW in its loss "
             f"gives {leeson:.1f} dBc/Hz at 1 MHz for that loss alone, the kicks and .noise {passive:.1f} dBc/Hz "
             f"for the same loss (estimate)")
    if not corner.size or corner[-1] >= offsets[-1]:
        progress(f"noise: the oscillator's flicker corner lies outside {offsets[0] / 1e3:g} kHz to "
                 f"{offsets[-1] / 1e6:g} MHz")
    figure("jitter_ps", 1e12 * jitter)
    figure("osc_pn_1mhz_dbc", at_1mhz)
    figure("osc_core_tank_1mhz_dbc", alone_1mhz)
    figure("osc_varactor_bias_excess_db", at_1mhz - alone_1mhz)
    for source in OSCILLATOR_GROUPS:
        figure(f"osc_share_{source}_pct", free_shares[source])
    for source in OSCILLATOR_GROUPS + LOOP_SOURCES:
        figure(f"share_{source}_pct", shares[source])
    figure("osc_freq_ghz", f0 / 1e9)
    figure("osc_amplitude_v", isf["amplitude"])
    if corner.size and corner[-1] < offsets[-1]:
        figure("osc_flicker_corner_khz", corner[-1] / 1e3)
    figure("isf_gamma_rms", float(np.sqrt(np.mean(gamma ** 2))) * charge_swing)
    figure("isf_gamma_dc", float(np.mean(gamma)) * charge_swing)
    figure("isf_kick_asymmetry_pct", isf["asymmetry_pct"])
    figure("isf_common_mode_pct", isf["common_ratio_pct"])
    figure("tank_q", quality)
    figure("leeson_tank_1mhz_dbc", leeson)
    figure("isf_tank_1mhz_dbc", passive)
    figure("edge_jitter_fs", 1e15 * sigma_edge)
    figure("bandwidth_mhz", bandwidth / 1e6)
    figure("noise_cpu_s", fit.bench_cpu_seconds() - cpu_start)

    # result file for the plot
    result = {
        "about": "phase noise estimate from the impulse sensitivity function and .noise at points of the cycle",
        "origin": params.origin, "corner": env.corner, "carrier_hz": target * 1e9, "oscillator_hz": f0,
        "code": code, "vctrl_v": locked, "bandwidth_hz": bandwidth, "phase_margin_deg": margin,
        "jitter_ps": 1e12 * jitter, "osc_pn_1mhz_dbc": at_1mhz, "osc_core_tank_1mhz_dbc": alone_1mhz,
        "shares_pct": shares, "osc_shares_1mhz_pct": free_shares,
        "offsets_hz": offsets.tolist(),
        "closed_dbc": {key: phase_noise.ssb_dbc(np.maximum(value, 1e-300)).tolist() for key, value in closed.items()},
        "total_dbc": phase_noise.ssb_dbc(total).tolist(),
        "free_running_dbc": phase_noise.ssb_dbc(oscillator_total).tolist(),
        "isf": {"phases": isf["phases"].tolist(), "rad_per_coulomb": isf["values"].tolist(),
                "charge_swing_c": charge_swing},
    }
    path = env.folder / "noise.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    progress(f"noise: estimate written to {path}; done in {clock.monotonic() - started:.0f} s")
