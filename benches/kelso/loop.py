"""Loop bench mode."""

import re
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import blocks, fit as model_fit, measure
from .common import CHANNELS, RATIO_OFFSET, REF_PERIOD, Oscillator, figure, progress, workers
from .spice import ROOT, SimulationError, prepare, read_raw, run

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import loop as model_loop  # noqa: E402

# The slowest settling to 2% of the step, 688 ns at slow and 2.48 GHz, leaves 112 ns to the 40
# cycles that follow. At reltol 5e-4 an 800 ns run costs what a 1 us run did at 1e-3.
SETTLE_NS = 800
MEASURE_CYCLES = 40
SETTLE_STEP_PS = 150
SETTLE_STEP_LIMITS_NS = (0.1, 0.3)
SETTLE_MAX_STEP_PS = 1000
REF_START_NS = 2
EDGE_PS = 60
TABLE_POINTS = 49
CYCLES = 10
# The settling run and the ten transistor cycles run on the 2.48 GHz channel, one of each a
# corner. Its ratio of 31 puts every divider cell in its divide-by-3 mode and its supply power is
# the higher. The model, spur and pump benches judge both channels. On the extracted core and
# varactor the second channel's fit, settling run and ten cycles cost about 17 CPU-minutes a corner.
LOOP_CHANNEL = "2.48"
CYCLES_STEP_PS = 100
CYCLES_STEP_LIMITS_NS = (0.05, 0.15)
CYCLES_LEAD_NS = 4
LAST_CYCLES = 5
LEAST_C1_CHANGE_V = 1e-3
PHASE_OK_SAMPLE_NS = 0.3
# The whole deck's operating point depends on the preset, so a failed one is tried again a few
# millivolts away, as the whole loop's phase run does.
PRESET_NUDGES_V = (0.0, 0.005, -0.005)
OPERATING_POINT = re.compile(r"operating point|op failed|transient solution failed|timestep too small", re.I)
TRANSIENT_OPERATING_POINT = "Transient op started"
LEAD = re.compile(r"^lead\.([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class GatedOscillator(Oscillator):
    """Oscillator runs that wait for a free worker."""

    def __init__(self, env, gate):
        super().__init__(env)
        self.gate = gate

    def _run(self, code, vctrl):
        with self.gate:
            return super()._run(code, vctrl)


def fitted_models(volts, frequencies_ghz, divide, vdd, start_phase, delay):
    """Models of the fitted oscillator: FB frequency against VCTRL, start phase (FB cycles) and delay."""
    spline = PchipInterpolator(volts, np.asarray(frequencies_ghz) * 1e9 / divide)
    inside = np.linspace(volts[0], volts[-1], TABLE_POINTS)
    control = " ".join(f"{v:.5f}" for v in inside)
    frequency = " ".join(f"{f:.9e}" for f in spline(inside))
    return (f".model fitted_phase d_osc(cntl_array=[{control}]\n+ freq_array=[{frequency}]\n"
            f"+ duty_cycle=0.5 init_phase={360 * (start_phase % 1.0):.6f})\n"
            f".model fitted_delay d_and(rise_delay={delay:.5e} fall_delay={delay:.5e})\n"
            f".model fitted_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
            f"t_rise={EDGE_PS}p t_fall={EDGE_PS}p)\n")


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, "rise")


def fit_channel(env, gate, name, shared):
    """Lock point, tuning curve, VCTRL load and divider delay of one channel at this corner."""
    target, divide = CHANNELS[name]
    ratio = divide - RATIO_OFFSET
    oscillator = shared["oscillator"]
    started = clock.monotonic()
    code, vctrl, volts, frequencies = blocks.lock_point(env, oscillator, target)
    progress(f"loop {name}: code {code}, VCTRL {vctrl:.4f} V, {oscillator.runs} oscillator runs so far on both "
             f"channels, in {clock.monotonic() - started:.0f} s")

    started = clock.monotonic()
    with gate:
        port = blocks.tuning_port(env, code)
    capacitance, pole, zero = port["vctrl_cap_f"], port["pole_hz"], port["zero_hz"]
    with gate:
        delay = blocks.divider_delay(env, ratio, target)
    progress(f"loop {name}: VCTRL node {capacitance * 1e12:.3f} pF, divider delay {delay * 1e12:.0f} ps "
             f"in {clock.monotonic() - started:.0f} s")

    # The stand-in carries what the oscillator adds to the node: the whole node less what
    # the transistor pump, the filter and the wire already put there in the settling run.
    pump_side = shared["pump_side"].result()
    buffer_delay = shared["buffer"].result()
    load = capacitance - pump_side
    if load <= 0:
        raise SimulationError(f"VCTRL node {capacitance:.3g} F is no larger than its pump side {pump_side:.3g} F")
    if delay <= buffer_delay:
        raise SimulationError(f"divider delay {delay:.3g} s is no longer than its FB buffer {buffer_delay:.3g} s")
    return {"name": name, "target_ghz": target, "divide": divide, "ratio": ratio, "code": code, "vctrl": vctrl,
            "volts": volts, "frequencies_ghz": frequencies, "vctrl_cap_f": capacitance, "load_f": load,
            "pole_hz": pole, "zero_hz": zero, "divider_delay_s": delay, "buffer_delay_s": buffer_delay}


def settle(env, gate, fit):
    """Settling run: transistor bias, detector, pump and filter with the fitted oscillator."""
    name = fit["name"]
    folder = env.folder / f"settle_{name.replace('.', '_')}"
    folder.mkdir(parents=True, exist_ok=True)

    # The divider's delay less the FB buffer's and half the edge. An FB rise is due where the
    # phase reaches half a cycle, SETTLE_STEP_PS after the reference edge.
    delay = fit["divider_delay_s"] - fit["buffer_delay_s"] - EDGE_PS * 0.5e-12
    start = 0.5 - (REF_START_NS * 1e-9 + SETTLE_STEP_PS * 1e-12 - delay) / REF_PERIOD
    (folder / "fitted.spice").write_text(fitted_models(fit["volts"], fit["frequencies_ghz"], fit["divide"], env.vdd,
                                                       start, delay))
    shutil.copyfile(ROOT / "benches" / "behavioural" / "fitted_oscillator.sp", folder / "fitted_oscillator.sp")
    params = {
        "vctrl_preset": f"{fit['vctrl']:.5f}", "vc1_preset": f"{fit['vctrl']:.5f}",
        "load_pf": f"{fit['load_f'] * 1e12:.4f}",
        "pole_mhz": f"{fit['pole_hz'] / 1e6:.4f}", "zero_mhz": f"{fit['zero_hz'] / 1e6:.4f}",
        "settle_ns": SETTLE_NS, "cycles": MEASURE_CYCLES, "max_step_ps": SETTLE_MAX_STEP_PS,
    }
    first = (REF_START_NS + 2 * REF_PERIOD * 1e9) * 1e-9
    stop = first + SETTLE_NS * 1e-9 + (MEASURE_CYCLES + 1) * REF_PERIOD
    progress(f"loop {name}: settling run to {stop * 1e9:.0f} ns")
    started = clock.monotonic()
    with gate:
        run(env, folder, "loop_settle.sp", params)
    seconds = clock.monotonic() - started
    progress(f"loop {name}: settling run took {seconds:.0f} s")

    figures = settle_figures(read_raw(folder / "settle.raw"), fit["vctrl"], env.vdd, first, stop, MEASURE_CYCLES)
    figures["seconds"] = seconds
    return figures


def settle_figures(waves, vctrl_preset, vdd, first, stop, count):
    """Step, settling, lock and PHASE_OK figures of a settling run's waveforms."""
    time = waves["time"]
    measure.covers(time, stop, 0.1 * REF_PERIOD)

    # Time the edges at their sources, which sit on breakpoints, and add the mean difference
    # of the two kit buffers. The buffer outputs fall between coarse time points, so their
    # interpolated edges scatter by 2 ps, which a 2% band of the step would read as unsettled.
    ref_edges = edges(waves, "v(ref_source)", vdd)
    fb_edges = edges(waves, "v(xoscillator.raw_source)", vdd)
    offset = (measure.buffer_delay(fb_edges, edges(waves, "v(fb)", vdd))
              - measure.buffer_delay(ref_edges, edges(waves, "v(ref)", vdd)))
    times, errors = measure.phase_errors(ref_edges[ref_edges > first - REF_PERIOD / 2], fb_edges)
    errors = errors + offset
    if times.size < count + 8:
        raise SimulationError(f"only {times.size} phase errors in the settling run")
    step = errors[0]
    low, high = SETTLE_STEP_LIMITS_NS
    if not low * 1e-9 <= step <= high * 1e-9:
        raise SimulationError(f"applied step {step * 1e9:.3f} ns lies outside {low} to {high} ns (FB late)")
    settling = measure.settling_time(times, errors, times[0], 0.02 * abs(step))
    if settling >= times[-count] - times[0]:
        raise SimulationError(f"not settled before the last {count} cycles ({settling * 1e9:.0f} ns)")
    release = first - REF_PERIOD / 2
    excursion = float(np.max(np.abs(waves["v(vctrl)"][time > release] - vctrl_preset)))
    last_ref = edges(waves, "v(ref)", vdd)[-count - 1:-1]
    misses = measure.phase_ok_misses(time, waves["v(phase_ok)"], last_ref + REF_PERIOD - PHASE_OK_SAMPLE_NS * 1e-9,
                                     vdd / 2)
    final_cycle = time >= ref_edges[-2]
    return {
        "buffer_offset": offset, "times": times, "errors": errors, "step": step, "settling": settling,
        "final_phase": float(errors[-count:].mean()), "excursion": excursion,
        "lock_ppm": measure.lock_ppm(fb_edges, REF_PERIOD, count), "misses": misses,
        "overshoot": measure.overshoot(errors),
        "vctrl_end": float(waves["v(vctrl)"][final_cycle].mean()), "vc1_end": float(waves["v(vc1)"][final_cycle].mean()),
    }


def log_errors(output):
    """Error lines of a paused run's log. Failed gmin or source stepping is no error while the
    transient operating point that follows it succeeds, and the pause notes are none either."""
    return [line for line in output.splitlines()
            if re.search(r"\berror\b|timestep too small|failed", line, re.I)
            and "Note" not in line and "stepping failed" not in line]


def run_paused(env, folder, deck, params):
    """Run a deck that stops and resumes its transient, whose pause notes are no error."""
    folder = prepare(env, folder, deck, params)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = log_errors(output)
    if TRANSIENT_OPERATING_POINT in output:
        errors.insert(0, "operating point found only by transient, which loses the preset VCTRL and C1")
    if result.returncode != 0 or errors:
        raise SimulationError(f"{deck} in {folder} failed: " + ("; ".join(errors[:4]) if errors
                                                               else f"exit {result.returncode}"))
    return {key: float(value) for key, value in LEAD.findall(output)}


def cycles(env, gate, fit, settled):
    """Ten reference cycles of the whole transistor deck from the settled state."""
    name = fit["name"]
    folder = env.folder / f"cycles_{name.replace('.', '_')}"
    params = {"code": fit["code"], "vctrl_preset": f"{settled['vctrl_end']:.5f}",
              "vc1_preset": f"{settled['vc1_end']:.5f}", "ratio": fit["ratio"], "step_ps": CYCLES_STEP_PS,
              "cycles": CYCLES, "lead_ns": CYCLES_LEAD_NS}
    started = clock.monotonic()
    lead = None
    for nudge in PRESET_NUDGES_V:
        vctrl, vc1 = settled["vctrl_end"] + nudge, settled["vc1_end"] + nudge
        params.update({"vctrl_preset": f"{vctrl:.5f}", "vc1_preset": f"{vc1:.5f}"})
        progress(f"loop {name}: ten transistor cycles from VCTRL {vctrl:.4f} V, C1 {vc1:.4f} V")
        try:
            with gate:
                lead = run_paused(env, folder, "loop_cycles.sp", params)
            break
        except SimulationError as error:
            if not OPERATING_POINT.search(str(error)):
                raise
            progress(f"loop {name}: no operating point at that preset")
    if lead is None:
        raise SimulationError(f"the whole deck found no operating point at any of {len(PRESET_NUDGES_V)} presets")
    seconds = clock.monotonic() - started
    missing = [key for key in ("first_compared_s", "stop_s", "buffer_delay_s") if key not in lead]
    if missing:
        raise SimulationError(f"cycles run printed no lead.{', lead.'.join(missing)}, with the FB period in the lead-in "
                              f"at {lead.get('fb_period_s', float('nan')) * 1e9:.4f} ns (see {folder}/run.log)")
    progress(f"loop {name}: ten cycles took {seconds:.0f} s; first compared edge at "
             f"{lead['first_compared_s'] * 1e9:.2f} ns, FB period in the lead-in "
             f"{lead.get('fb_period_s', float('nan')) * 1e9:.4f} ns")

    figures = cycles_figures(read_raw(folder / "cycles.raw"), lead, fit["divide"], env.vdd, CYCLES)
    figures["seconds"] = seconds
    return figures


def cycles_figures(waves, lead, divide, vdd, count):
    """Count, correction, power, phase and ripple figures of the transistor cycles."""
    time = waves["time"]
    measure.covers(time, lead["stop_s"], 0.1 * REF_PERIOD)
    first = lead["first_compared_s"]
    ref_edges = edges(waves, "v(ref)", vdd)
    fb_edges = edges(waves, "v(fb)", vdd)
    ref_edges = ref_edges[ref_edges > first - REF_PERIOD / 2]
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    if times.size < count + 1:
        raise SimulationError(f"only {times.size} of {count + 1} compared edges, so not {count} cycles")
    times, errors = times[:count + 1], errors[:count + 1]
    step = errors[0]
    low, high = CYCLES_STEP_LIMITS_NS
    if not low * 1e-9 <= step <= high * 1e-9:
        raise SimulationError(f"FB lay {step * 1e9:.3f} ns late at the first compared edge, not {low} to {high} ns")
    counted = fb_edges[fb_edges > first - REF_PERIOD / 2][:count + 1]
    clock_edges = edges(waves, "v(xpll.divclk)", vdd)
    miscounted = measure.miscounted_cycles(clock_edges, counted, divide)
    vc1 = waves["v(xpll.vc1)"]
    change = float(vc1[-1] - np.interp(times[0], time, vc1))
    sign = measure.correction_sign(step, change, LEAST_C1_CHANGE_V)
    window = times[-LAST_CYCLES - 1:]
    power = measure.mean_power(time, waves["i(vsupply)"], vdd, window[0], window[-1])
    ripple = measure.worst(measure.ripple(time, waves["v(vctrl)"], window), max)
    return {"step": step, "errors": errors, "miscounted": miscounted, "sign": sign, "c1_change": change,
            "power": power, "static_phase": float(errors[-LAST_CYCLES:].mean()), "ripple": ripple}


def agreement(params, fit, settled):
    """Model against the settling run on the same phase step: overshoot and settling errors in %."""
    step = settled["step"]
    response = model_loop.step_response(params, fit["code"], fit["divide"], fit["vctrl"], fit["vctrl"], step,
                                        len(settled["errors"]))
    band = 0.02 * abs(step)
    model = {"overshoot": measure.overshoot(response.errors),
             "settling": measure.settling_time(response.times, response.errors, response.times[0], band)}
    run_figures = {"overshoot": settled["overshoot"], "settling": settled["settling"]}
    return model, {name: measure.relative_error_pct(model[name], run_figures[name]) for name in model}


def channel(env, gate, name, shared):
    fit = fit_channel(env, gate, name, shared)
    settled = settle(env, gate, fit)
    pole_zero = (fit["pole_hz"], fit["zero_hz"])
    params = model_fit.parameters(env, shared["blocks"].result(),
                                  {fit["code"]: [list(fit["volts"]), [float(f) for f in fit["frequencies_ghz"]]]},
                                  fit["divider_delay_s"], fit["vctrl_cap_f"], pole_zero=pole_zero,
                                  origin=f"loop bench, {env.corner}, {name} GHz")
    model, errors = agreement(params, fit, settled)
    progress(f"loop {name}: model overshoot {model['overshoot']:.1f}% against {settled['overshoot']:.1f}%, "
             f"settling {model['settling'] * 1e9:.0f} ns against {settled['settling'] * 1e9:.0f} ns")
    transistors = cycles(env, gate, fit, settled)
    return fit, settled, errors, transistors


def run_mode(env):
    started = clock.monotonic()
    cpu_before = model_fit.bench_cpu_seconds()
    gate = model_fit.ngspice_slot()
    progress(f"loop: {env.corner}, the {LOOP_CHANNEL} GHz channel, at most {workers()} ngspice runs at once")

    # Run the pump, detector and filter decks, time the FB buffer and probe the pump side of
    # VCTRL while the channels search their codes. Every run waits for one of the same slots.
    with ThreadPoolExecutor(4) as pool:
        shared = {"blocks": pool.submit(model_fit.block_figures, env, False), "oscillator": GatedOscillator(env, gate)}
        shared["buffer"] = pool.submit(gated, gate, blocks.feedback_buffer_delay, env)
        shared["pump_side"] = pool.submit(gated, gate, blocks.pump_side_capacitance, env)
        futures = [pool.submit(channel, env, gate, LOOP_CHANNEL, shared)]
        results = [future.result() for future in futures]
    figures = shared["blocks"].result()
    progress(f"loop: R {figures['r_ohm']:.0f} ohm, C1 {figures['c1_f'] * 1e12:.2f} pF, drawn C2 "
             f"{figures['c2_drawn_f'] * 1e12:.3f} pF, overlap {figures['overlap_s'] * 1e9:.3f} ns, "
             f"pump side of VCTRL {shared['pump_side'].result() * 1e12:.3f} pF, "
             f"FB buffer {shared['buffer'].result() * 1e12:.0f} ps")

    for fit, settled, errors, transistors in results:
        progress(f"loop {fit['name']}: settling run (fitted oscillator and divider; transistor bias, detector, "
                 f"pump and filter), code {fit['code']}, VCTRL {fit['vctrl']:.4f} V")
        figure("lock_ppm", settled["lock_ppm"])
        figure("settling_ns", settled["settling"] * 1e9)
        figure("final_phase_ps", settled["final_phase"] * 1e12)
        figure("vctrl_excursion_v", settled["excursion"])
        figure("applied_step_ns", settled["step"] * 1e9)
        figure("phase_ok_misses", settled["misses"])
        progress(f"loop {fit['name']}: model against the settling run")
        figure("overshoot_error_pct", errors["overshoot"])
        figure("settling_error_pct", errors["settling"])
        progress(f"loop {fit['name']}: ten cycles of the whole transistor deck, FB {transistors['step'] * 1e9:.3f} ns "
                 f"late at the first, C1 moved {transistors['c1_change'] * 1e3:+.2f} mV")
        figure("miscounted_cycles", transistors["miscounted"])
        figure("correction_sign", transistors["sign"])
        figure("power_mw", transistors["power"] * 1e3)
        figure("static_phase_ps", transistors["static_phase"] * 1e12)
        figure("vctrl_ripple_mv", transistors["ripple"] * 1e3)

    figure("loop_cpu_s", model_fit.bench_cpu_seconds() - cpu_before)
    progress(f"loop: done in {clock.monotonic() - started:.0f} s of wall time")


def gated(gate, function, *args):
    with gate:
        return function(*args)
