#!/usr/bin/env python3
"""Power by block at the 2.40 GHz lock point."""

import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck import DeckEnvironment, corners, subcircuits  # noqa: E402
from kelso import measure  # noqa: E402
from kelso.common import CHANNELS, RATIO_OFFSET, REF_PERIOD, revision  # noqa: E402
from kelso.spice import SimulationError, read_raw, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNER = "typ"
CHANNEL = "2.48"
STOP_NS = 40
# Two reference cycles, each ending half a nanosecond before a reference edge
WINDOW_NS = (14.0, 39.0)
# Most the total power may move from the window's first cycle to its second
SETTLED_PCT = 2.0
# supply source and the block it feeds, in the datasheet's order
SUPPLIES = {
    "vvco_supply": "oscillator core",
    "vbufout_supply": "output buffer",
    "vload_supply": "ADC clock input (load)",
    "vbufdiv_supply": "divider buffer",
    "vdivider_supply": "divider",
    "vpump_supply": "charge pump",
    "vpfd_supply": "phase detector",
    "vbias_supply": "bias",
    "vbank_supply": "bank drivers",
}
LOCK = re.compile(rf"loop {re.escape(CHANNEL)}: code (\d+), VCTRL ([0-9.]+) V")
SETTLED = re.compile(rf"loop {re.escape(CHANNEL)}: ten transistor cycles from VCTRL ([0-9.]+) V, C1 ([0-9.]+) V")


def run_name(name):
    return f"commit {name}" if re.fullmatch(r"[0-9a-f]{7,40}", name) else name


def lock_point(log_text):
    """Bank code, VCTRL and C1 of the channel's settled state in a loop bench log."""
    code = LOCK.findall(log_text)
    settled = SETTLED.findall(log_text)
    if not code or not settled:
        raise SimulationError(f"the loop bench log names no {CHANNEL} GHz lock point and settled state")
    vctrl, vc1 = settled[-1]
    return int(code[-1][0]), float(vctrl), float(vc1)


def block_powers(waves, vdd, start, stop):
    """Mean power of each block in watts over start to stop."""
    time = waves["time"]
    powers = {}
    for source, block in SUPPLIES.items():
        name = f"i({source})"
        if name not in waves:
            raise SimulationError(f"the waveforms hold no {name}")
        powers[block] = measure.mean_power(time, waves[name], vdd, start, stop)
    return powers


def settled_change_pct(waves, vdd, start, stop):
    """Move of the total power from the first half of the window to the second, in %."""
    middle = (start + stop) / 2
    first = sum(block_powers(waves, vdd, start, middle).values())
    second = sum(block_powers(waves, vdd, middle, stop).values())
    return 100 * abs(second - first) / second


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/kelso",
                        help="sign-off run folder whose extracted bank and loop lock point are used")
    parser.add_argument("--name", help="the run's name for the record (default: the tree's revision)")
    parser.add_argument("--code", type=int, help="bank code, in place of the loop bench's")
    parser.add_argument("--vctrl", type=float, help="VCTRL and C1 preset in V, in place of the loop bench's")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/power_split")
    args = parser.parse_args(argv)
    if (args.code is None) != (args.vctrl is None):
        parser.error("--code and --vctrl go together")

    # Drop an earlier result, so that a failed run leaves none behind.
    (args.folder / "power.json").unlink(missing_ok=True)
    bank = args.run / "netlists" / "bank.spice"
    if not bank.is_file() or "extracted by" not in bank.read_text().split("\n", 1)[0]:
        print(f"power_split: FAILED: no extracted bank at {bank}", file=sys.stderr)
        return 1
    try:
        if args.code is not None:
            code, vctrl, vc1 = args.code, args.vctrl, args.vctrl
            origin = "given on the command line"
        else:
            log = args.run / "spec" / "loop" / CORNER / "command.log"
            if not log.is_file():
                raise SimulationError(f"no loop bench log at {log}")
            code, vctrl, vc1 = lock_point(log.read_text())
            origin = f"the settled state of the loop bench at {CORNER}"
        target, divide = CHANNELS[CHANNEL]
        params = {"code": code, "vctrl_preset": f"{vctrl:.5f}", "vc1_preset": f"{vc1:.5f}",
                  "ratio": divide - RATIO_OFFSET, "stop_ns": STOP_NS}

        # run the deck with the run's extracted bank in place of the schematic
        print(f"power_split: {CHANNEL} GHz at {CORNER}, code {code}, VCTRL {vctrl:.4f} V, C1 {vc1:.4f} V",
              file=sys.stderr, flush=True)
        folder = args.folder / CORNER
        env = DeckEnvironment(CORNER, corners()[CORNER], folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
        env.replacements = subcircuits(bank.read_text())
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        _, seconds = run(env, folder, "power_split.sp", params)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"power_split: ngspice took {seconds:.0f} s, {cpu:.0f} s of CPU", file=sys.stderr, flush=True)

        # read the supplies over the window
        waves = read_raw(folder / "power.raw")
        start, stop = (edge * 1e-9 for edge in WINDOW_NS)
        if abs(stop - start - 2 * REF_PERIOD) > 1e-12:
            raise SimulationError("the window is not two reference cycles")
        powers = block_powers(waves, env.vdd, start, stop)
        change = settled_change_pct(waves, env.vdd, start, stop)
        if change > SETTLED_PCT:
            raise SimulationError(f"the total power moved {change:.1f}% between the window's two cycles")
        tank = measure.crossings(waves["time"], waves["v(outp)"] - waves["v(outn)"], 0.0)
        frequency = measure.frequency(tank[(tank > start) & (tank < stop)]) / 1e9
    except (SimulationError, measure.MeasureError) as error:
        print(f"power_split: FAILED: {error}", file=sys.stderr)
        return 1

    result = {
        "tree": revision(), "run_folder": str(args.run), "run": run_name(args.name or revision()),
        "bank": str(bank), "corner": CORNER, "channel_ghz": target, "code": code, "vctrl_v": vctrl, "vc1_v": vc1,
        "lock_point": origin, "window_ns": list(WINDOW_NS), "cycle_change_pct": round(change, 3),
        "oscillator_ghz": round(frequency, 4),
        "blocks_mw": {block: round(power * 1e3, 4) for block, power in powers.items()},
        "total_mw": round(sum(powers.values()) * 1e3, 4), "cpu_s": round(cpu, 1),
    }
    (args.folder / "power.json").write_text(json.dumps(result, indent=1) + "\n")
    for block, power in result["blocks_mw"].items():
        print(f"{block:26s} {power:8.3f} mW")
    print(f"{'total':26s} {result['total_mw']:8.3f} mW, {change:.2f}% between the two cycles")
    print(f"power_split: wrote {args.folder / 'power.json'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
