"""Crossings mode."""

import math
import re
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import deck

from . import measure
from .common import CHANNELS, CODES, Oscillator, cpu_seconds, figure, progress, revision, steady_amplitude, workers
from .spice import PDK_ROOT, SimulationError, read_raw, run, views

# band ends: code 0 must lie above the top channel and code 31 below the bottom one, at VHOLD
LOW_GHZ = min(target for target, _ in CHANNELS.values())
HIGH_GHZ = max(target for target, _ in CHANNELS.values())
# A fractional channel may be set anywhere from 2.39 to 2.49 GHz, so the bank must hold that
# band with the same half step to spare as the integer channels (crossing_frac_band).
FRAC_LOW_GHZ = 2.39
FRAC_HIGH_GHZ = 2.49
TOP, BOTTOM = 0, CODES - 1
BAND_CODES = (TOP, TOP + 1, BOTTOM - 1, BOTTOM)

# The settled runs at code 0 and code 31 last 30 ns from the kick and give each end's frequency
# and code 31's amplitude. Near VHOLD the kicked deck's 3.4 ns read up to 3.3 MHz high at fast_wcs
# (pending oscillator-start-vhold), alike at neighbouring codes, so the steps come from the short
# runs and the ends from the settled ones. Its amplitude reads up to 9 mV low even from a kick at
# the steady amplitude, because the core's reference recovers from the class-B release over about
# 20 ns; at slow_cold kicks of 0.34, 0.387 and 0.58 V all end within 0.6 mV of each other and of a
# 100 ns run from rest (design notes, Kicked amplitude at the crossings; Band ends read high at fast_wcs).
SETTLED_PARAMS = {"tsettle": "26n", "tstop": "30n"}
# the kick table (STEADY_AMPLITUDE) is refreshed when a crossing's amplitude moves this far from it
KICK_TOLERANCE_V = 0.05
# the oscillator deck's own VHOLD must agree with the operating point that set VCTRL
VHOLD_TOLERANCE_V = 0.002

# The buffers run at every crossing with the least amplitude of the four, at the highest CLKOUT
# frequency, where a given edge skew costs the most duty, and CLKOUT's duty is taken over ten
# cycles after 60 of power-up, as benches/buffer.sp takes its own.
BUFFER_GHZ = HIGH_GHZ
DUTY_SETTLE_PERIODS = 60
DUTY_CYCLES = 10
DUTY_AGREEMENT_PCT = 0.05
PERIOD_TOLERANCE = 0.01


class CrossingEnvironment:
    """One crossing laid out as signoff lays out a corner: its own header, signoff's netlist."""

    def __init__(self, env, name, corner, pdk_root=PDK_ROOT):
        self.corner = name
        self.vdd = float(corner["vdd"])
        self.folder = Path(env.folder) / name
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "corner.spice"
        self.header.write_text(deck.header(name, corner, str(pdk_root)))
        self.netlist = env.netlist
        self.replacements = dict(env.replacements)
        self.description = (f"{corner['process']}, {self.vdd:.2f} V, {corner['temp']} C, "
                            f"res/cap/hbt {corner['res']}/{corner['cap']}/{corner['hbt']}")


def header_lines(text):
    """A header's statements without comments, blank lines or spacing differences."""
    return [" ".join(line.split()) for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def check_header(env, pdk_root=PDK_ROOT):
    """Refuse to go on when deck.header would not build signoff's own header for its corner, since
    the crossings' headers are built the same way."""
    table = deck.corners()
    if env.corner not in table:
        raise SimulationError(f"signoff's corner {env.corner!r} is not in the limits, so its header cannot be checked")
    ours = header_lines(deck.header(env.corner, table[env.corner], str(pdk_root)))
    theirs = header_lines(Path(env.header).read_text())
    if ours != theirs:
        extra = [line for line in theirs if line not in ours] + [line for line in ours if line not in theirs]
        raise SimulationError(f"benches/deck.py builds another header than signoff's for {env.corner}: "
                              + "; ".join(extra[:4]))


# figures

def band_margins(frequencies_ghz, ends_ghz=None, low_ghz=LOW_GHZ, high_ghz=HIGH_GHZ):
    """Margin of each band end in steps of the bank at that end.

    frequencies_ghz maps codes 0, 1, 30 and 31 to their frequencies at VHOLD from one deck, which
    give the steps; ends_ghz, when given, maps codes 0 and 31 to the frequencies of the settled
    runs, which then give the ends. Code 0's margin is its distance above the top channel over
    the step to code 1, and code 31's its distance below the bottom channel over the step from
    code 30; a negative margin is an end inside the band.
    """
    f = checked_frequencies(frequencies_ghz, BAND_CODES)
    ends = checked_frequencies(f if ends_ghz is None else ends_ghz, (TOP, BOTTOM))
    top_step = f[TOP] - f[TOP + 1]
    bottom_step = f[BOTTOM - 1] - f[BOTTOM]
    if top_step <= 0 or bottom_step <= 0:
        raise measure.MeasureError(f"codes do not lower the frequency at the band ends: {f}")
    return {TOP: (ends[TOP] - high_ghz) / top_step, BOTTOM: (low_ghz - ends[BOTTOM]) / bottom_step}


def frac_band_margins(frequencies_ghz, ends_ghz=None):
    """Margin of each band end to the fractional band, as band_margins gives it."""
    return band_margins(frequencies_ghz, ends_ghz, FRAC_LOW_GHZ, FRAC_HIGH_GHZ)


def least_margin(margins):
    """The crossing, end and margin of the least margin, from each crossing's margins by code."""
    return worst_place({(name, code): value for name, ends in margins.items() for code, value in ends.items()}, least)


def checked_frequencies(frequencies_ghz, codes):
    missing = [code for code in codes if code not in frequencies_ghz]
    if missing:
        raise measure.MeasureError(f"band margins need codes {', '.join(map(str, missing))}")
    f = {code: float(frequencies_ghz[code]) for code in codes}
    if not all(math.isfinite(value) and value > 0 for value in f.values()):
        raise measure.MeasureError(f"band margins got frequencies {f}")
    return f


def worst_place(values, badness):
    """The place and value whose badness is the largest; the first such place on a tie.

    values maps a place (any label) to a figure; badness maps a figure to how bad it is.
    """
    items = [(place, float(value)) for place, value in values.items()]
    if not items or not all(math.isfinite(value) for _, value in items):
        raise measure.MeasureError(f"no finite figures to pick the worst from: {values}")
    return max(items, key=lambda item: badness(item[1]))


def least(value):
    return -value


def off_half(duty):
    return abs(duty - 50.0)


def printed_figure(log_text, name):
    """A figure whose name holds a dot (bias.vhold_v), as an ngspice run prints it."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.M)
    if not found:
        raise SimulationError(f"the run printed no {name}")
    return float(found[-1])


# runs

def hold_voltage(crossing):
    folder = crossing.folder / "vhold"
    figures, _ = run(crossing, folder, "vhold.sp")
    vhold = figures.get("vhold_v", math.nan)
    if not 0.3 < vhold < crossing.vdd - 0.3:
        raise SimulationError(f"VHOLD at {crossing.corner} is {vhold} V (see {folder}/run.log)")
    return vhold, figures.cpu_seconds


def band_point(oscillator, code, vhold):
    """Frequency of one code at VHOLD, checked against the deck's own bias block."""
    name = f"code{code:02d}_vhold"
    figures = oscillator.figures(code, vhold, name)
    log = (oscillator.env.folder / "oscillator" / name / "run.log").read_text()
    own = printed_figure(log, "bias.vhold_v")
    if abs(own - vhold) > VHOLD_TOLERANCE_V:
        raise SimulationError(f"{oscillator.env.corner}, code {code}: the deck's VHOLD is {own:.4f} V against "
                              f"{vhold:.4f} V from the hold deck")
    return figures


def settled_point(oscillator, code, vhold):
    """Frequency and steady amplitude of one code at VHOLD, from a 30 ns kicked run."""
    crossing = oscillator.env
    figures = oscillator.figures(code, vhold, f"settled_code{code:02d}_vhold")
    kick = steady_amplitude(crossing.corner, crossing.vdd, code, vhold)
    if abs(figures["amplitude_v"] - kick) > KICK_TOLERANCE_V:
        raise SimulationError(f"{crossing.corner}: code {code} settles at {figures['amplitude_v']:.3f} V against a "
                              f"kick of {kick:.3f} V; refresh STEADY_AMPLITUDE in benches/kelso/common.py")
    return figures, kick


def clkout_duty(waves, vdd, frequency_ghz):
    """CLKOUT duty cycle in percent over DUTY_CYCLES periods after DUTY_SETTLE_PERIODS of the drive,
    and CLKOUT's period over the drive's, from the buffer deck's waveforms."""
    if "time" not in waves or "v(clkout)" not in waves:
        raise measure.MeasureError("the buffer deck's waveforms hold no v(clkout)")
    if not (math.isfinite(frequency_ghz) and frequency_ghz > 0):
        raise measure.MeasureError(f"drive frequency {frequency_ghz} GHz")
    time, clkout = waves["time"], waves["v(clkout)"]
    period = 1e-9 / frequency_ghz
    start = DUTY_SETTLE_PERIODS * period
    duty = measure.duty_pct(time, clkout, vdd / 2, start, DUTY_CYCLES)
    rises = measure.crossings(time, clkout, vdd / 2, "rise")
    ratio = 1.0 / measure.frequency(rises[rises >= start][:DUTY_CYCLES + 1]) / period
    return duty, ratio


def buffer_duty(crossing, amplitude_v, frequency_ghz=BUFFER_GHZ):
    """CLKOUT duty cycle in percent with both buffers driven at amplitude_v differential peak, and
    the run's CPU seconds."""
    folder = crossing.folder / "buffer"
    figures, _ = run(crossing, folder, "buffer.sp", {"amp": f"{amplitude_v:.4f}", "freq_ghz": f"{frequency_ghz:.4f}",
                                                     "sweep": 0, "wave": 1})
    try:
        duty, ratio = clkout_duty(read_raw(folder / "clkout.raw"), crossing.vdd, frequency_ghz)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{crossing.corner}: {error} (see {folder})") from error
    if abs(ratio - 1) > PERIOD_TOLERANCE:
        raise SimulationError(f"{crossing.corner}: CLKOUT runs at {ratio:.4f} times the drive's period (see {folder})")
    deck_duty = figures.get("duty_pct", math.nan)
    if not abs(deck_duty - duty) <= DUTY_AGREEMENT_PCT:
        raise SimulationError(f"{crossing.corner}: CLKOUT duty {duty:.3f}% against {deck_duty}% from the deck's own "
                              f"measure (see {folder}/run.log)")
    return duty, figures.cpu_seconds


def run_mode(env):
    started = clock.monotonic()
    cpu_start = cpu_seconds()
    check_header(env)
    table = deck.corners()
    crossings = {name: CrossingEnvironment(env, name, table[name]) for name in deck.CROSSINGS}
    progress(f"crossings: {', '.join(crossings)}, {revision()}, cells {views(Path(env.netlist).read_text())}, "
             f"on {workers()} workers")

    pool = ThreadPoolExecutor(workers())
    try:
        holds = {name: pool.submit(hold_voltage, crossing) for name, crossing in crossings.items()}
        holds = {name: future.result() for name, future in holds.items()}
        vhold = {name: hold[0] for name, hold in holds.items()}
        band = {name: Oscillator(crossing) for name, crossing in crossings.items()}
        settled = {name: Oscillator(crossing, params=SETTLED_PARAMS) for name, crossing in crossings.items()}
        # the settled runs first, code 31 ahead, so that the buffers can start behind the short runs
        ends = {(name, code): pool.submit(settled_point, settled[name], code, vhold[name])
                for code in (BOTTOM, TOP) for name in crossings}
        points = {(name, code): pool.submit(band_point, band[name], code, vhold[name])
                  for name in crossings for code in BAND_CODES}
        amplitudes = {name: ends[(name, BOTTOM)].result()[0]["amplitude_v"] for name in crossings}
        amplitude_at, amplitude = worst_place(amplitudes, least)
        duties = {name: pool.submit(buffer_duty, crossing, amplitude) for name, crossing in crossings.items()}
        ends = {key: future.result() for key, future in ends.items()}
        points = {key: future.result() for key, future in points.items()}
        duties = {name: future.result() for name, future in duties.items()}
    finally:
        # a failed run ends the bench without waiting for the runs not yet started
        pool.shutdown(wait=True, cancel_futures=True)

    results = {}
    for name in crossings:
        short = {code: points[(name, code)]["freq_ghz"] for code in BAND_CODES}
        end = {code: ends[(name, code)][0]["freq_ghz"] for code in (TOP, BOTTOM)}
        results[name] = {"short": short, "ends": end, "margins": band_margins(short, end),
                         "frac_margins": frac_band_margins(short, end),
                         "kicks": {code: ends[(name, code)][1] for code in (TOP, BOTTOM)},
                         "amplitudes": {code: ends[(name, code)][0]["amplitude_v"] for code in (TOP, BOTTOM)},
                         "duty": duties[name][0],
                         "cpu": holds[name][1] + sum(band[name].cpu) + sum(settled[name].cpu) + duties[name][1]}

    # each crossing in words, since every "name = number" line is judged
    print(f"crossings: VCTRL at the bias block's VHOLD; the steps from kicked 3.4 ns runs at codes "
          f"{', '.join(map(str, BAND_CODES))}, the ends and amplitudes from 30 ns runs at codes {TOP} and {BOTTOM}; "
          f"CLKOUT with both buffers driven at {BUFFER_GHZ:.2f} GHz and the least amplitude of the four crossings, "
          f"{amplitude:.4f} V from {amplitude_at}", flush=True)
    for name, result in results.items():
        short, end, amp = result["short"], result["ends"], result["amplitudes"]
        print(f"crossing {name} ({crossings[name].description}): VHOLD {vhold[name]:.4f} V; "
              f"code 0 at {end[TOP]:.5f} GHz settled ({short[TOP]:.5f} at 3.4 ns), code 1 at {short[1]:.5f}, "
              f"code 30 at {short[30]:.5f}, code 31 at {end[BOTTOM]:.5f} settled ({short[BOTTOM]:.5f} at 3.4 ns); "
              f"margin {result['margins'][TOP]:.3f} steps at code 0 and {result['margins'][BOTTOM]:.3f} at code 31, "
              f"{result['frac_margins'][TOP]:.3f} and {result['frac_margins'][BOTTOM]:.3f} to the fractional band; "
              f"amplitude {amp[TOP]:.4f} V at code 0 and {amp[BOTTOM]:.4f} V at code 31 (kicked at "
              f"{result['kicks'][TOP]:.3f} and {result['kicks'][BOTTOM]:.3f}); CLKOUT duty {result['duty']:.3f}%; "
              f"{result['cpu']:.0f} s of CPU", flush=True)

    (margin_at, margin_code), margin = least_margin({name: result["margins"] for name, result in results.items()})
    (frac_at, frac_code), frac_margin = least_margin({name: result["frac_margins"] for name, result in results.items()})
    duty_at, duty = worst_place({name: result["duty"] for name, result in results.items()}, off_half)
    figure("band_margin_steps", margin)
    figure("frac_band_margin_steps", frac_margin)
    figure("amplitude_v", amplitude)
    figure("duty_pct", duty)
    print(f"crossings: the least band margin falls at {margin_at}, code {margin_code}; the least margin to the "
          f"fractional band ({FRAC_LOW_GHZ:.2f} to {FRAC_HIGH_GHZ:.2f} GHz) at {frac_at}, code {frac_code}; the least "
          f"amplitude at {amplitude_at}; the duty cycle farthest from 50% at {duty_at}", flush=True)
    progress(f"crossings: fractional band margin {frac_margin:.3f} steps at {frac_at}, code {frac_code}")
    figure("crossings_cpu_s", cpu_seconds() - cpu_start)
    progress(f"crossings: done in {clock.monotonic() - started:.0f} s")
