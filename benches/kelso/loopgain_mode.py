"""Loop gain mode with the filter deck's values."""

import dataclasses
import sys

from . import blocks
from .common import CHANNELS, cpu_seconds, figure, progress, revision
from .spice import ROOT, SimulationError

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import linear, loop  # noqa: E402
from model.parameters import Parameters  # noqa: E402

FITS = ROOT / "tests" / "cases"


def recorded_fit(corner):
    """The fit recorded in the project for the corner."""
    path = FITS / f"fit_{corner}.json"
    if not path.is_file():
        raise SimulationError(f"no recorded fit for corner {corner} ({path})")
    try:
        params = Parameters.from_json(path)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from error
    if params.corner != corner:
        raise SimulationError(f"{path} holds the fit of corner {params.corner}, not {corner}")
    return params


def channel_gains(params, filter_values):
    """Unity-gain frequency (Hz) and phase margin (degrees) of each channel, with the filter's R
    and C1 put into the fit."""
    drawn = dataclasses.replace(params, r_ohm=filter_values["r_ohm"], c1_f=filter_values["c1_f"])
    gains = {}
    for name, (_, divide) in CHANNELS.items():
        code = loop.stored_code(drawn, divide)
        gains[name] = linear.loop_gain(drawn, code, divide, loop.lock_vctrl(drawn, code, divide))
    return gains


def run_mode(env):
    cpu_start = cpu_seconds()
    params = recorded_fit(env.corner)
    progress(f"loopgain: filter deck at {env.corner}, {revision()}, into the recorded {env.corner} fit")

    values = blocks.drawn_filter(env)
    progress(f"loopgain: R {values['r_ohm'] / 1e3:.3f} kOhm, C1 {values['c1_f'] * 1e12:.2f} pF "
             f"(fit {params.r_ohm / 1e3:.3f} kOhm, {params.c1_f * 1e12:.2f} pF)")
    for name, (bandwidth, margin) in channel_gains(params, values).items():
        progress(f"loopgain: {name} GHz crosses over at {bandwidth / 1e6:.3f} MHz with {margin:.2f} deg")
        figure("bandwidth_mhz", bandwidth / 1e6)
        figure("phase_margin_deg", margin)
    figure("loopgain_cpu_s", cpu_seconds() - cpu_start)
