#!/usr/bin/env python3
"""KELSO datasheet writer."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from kelso.common import revision  # noqa: E402

CORNERS = ("typ", "slow", "fast")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# a corner, then a mismatch sample or the settings of a row's at key (typ temp=-40 vdd=1.14)
WHERE = re.compile(r"(?P<corner>[A-Za-z_]\w*)(?: sample (?P<sample>\d+)|(?P<at>(?: \w+=[^\s,=]+)+))?")
STATUS = re.compile(r"(?P<word>met|missed|measured|not measured)(?: on the schematic)?(?P<stretch> \(stretch\))?")
CHANNELS = ("2.40 GHz", "2.48 GHz")
# benches that no corner bears on, whose rows are judged once
ONCE = ("logic", "flow", "crossings")
UNITS = {"deg": "°", "us": "µs", "": ""}

# figures that the benches print once for each channel, in this order, or for one channel only
TWICE = {
    "model.bandwidth_mhz": CHANNELS,
    "model.phase_margin_deg": CHANNELS,
    "model.hop_us": ("2.40 to 2.48 GHz", "2.48 to 2.40 GHz"),
    "spur.spur_dbc": CHANNELS,
    "pump.static_phase_ps": CHANNELS,
    "loop.lock_ppm": ("2.48 GHz",),
    "loop.miscounted_cycles": ("2.48 GHz",),
    "loop.correction_sign": ("2.48 GHz",),
    "loop.power_mw": ("2.48 GHz",),
    "loop.overshoot_error_pct": ("2.48 GHz",),
    "loop.settling_error_pct": ("2.48 GHz",),
    "loopgain.bandwidth_mhz": CHANNELS,
    "loopgain.phase_margin_deg": CHANNELS,
}

EXTRACTED_BANK = "schematic with the extracted core, varactor and bank"
SOURCES = {
    "oscillator": f"{EXTRACTED_BANK} (oscillator bench)",
    "model": "model",
    "model.cold_lock_us": "model, with the RTL closed around it",
    "noise": "estimate",
    "charge": "schematic (charge bench)",
    "spur": f"{EXTRACTED_BANK} (spur bench)",
    "pump": f"{EXTRACTED_BANK} (pump bench, mismatch samples)",
    "loop.lock_ppm": f"{EXTRACTED_BANK} (settling run, fitted oscillator and divider)",
    "loop.miscounted_cycles": f"{EXTRACTED_BANK} (ten transistor cycles)",
    "loop.correction_sign": f"{EXTRACTED_BANK} (ten transistor cycles)",
    "loop.power_mw": f"{EXTRACTED_BANK} (ten transistor cycles)",
    "loop.overshoot_error_pct": "model against the settling run",
    "loop.settling_error_pct": "model against the settling run",
    "logic": "RTL (cocotb and Icarus)",
    "flow": "OpenROAD flow",
    "bank": "extracted layout (bank bench)",
    "memory": "schematic (pump memory bench)",
    "crossings": f"{EXTRACTED_BANK} (crossings bench, four crossings)",
    "crossings.duty_pct": "schematic (crossings bench, output buffer at four crossings)",
    "start": "schematic (start bench, bias block, pump and filter from off)",
    "bankcheck": "schematic (bank alone)",
    "loopgain": "model with the schematic filter",
    "divider": "schematic (divider on transistors)",
}

PLL_PINS = [
    (("ref",), "in", "reference clock, 80 MHz, CMOS levels"),
    (("clkout",), "out", "output clock, 2.40 or 2.48 GHz, CMOS levels, to the ADC"),
    (("fb",), "out", "divided clock, 80 MHz in lock, to `kelso_ctrl`"),
    (("phase_ok",), "out", "the detector's phase flag, to `kelso_ctrl`"),
    (("vctrl",), "analog", "the filter node that tunes the varactor, brought out for observation"),
    (("bank4", "bank3", "bank2", "bank1", "bank0"), "in", "bank code, `bank4` the MSB; a higher code runs slower"),
    (("ratio3", "ratio2", "ratio1", "ratio0"), "in", "divide ratio N - 16, `ratio3` the MSB"),
    (("bias_enable",), "in", "bias block on"),
    (("vvar_bypass",), "in", "closes the bypass of VVAR's filter, from the bias enable to the bank search"),
    (("classb_enable",), "in", "class-B start-up pair on"),
    (("classc_enable",), "in", "class-C core on"),
    (("pump_enable",), "in", "charge pump on"),
    (("hold",), "in", "ties VCTRL and the filter's C1 to VHOLD (vdd/2) during the bank search"),
    (("vdd",), "supply", "1.2 V ±5%"),
    (("vss",), "supply", "ground"),
]

CTRL_PINS = {
    "ref_clock": "REF, 80 MHz",
    "reset": "asynchronous reset, active high, released on REF",
    "fb": "divided clock from the `pll`, up to 190 MHz at N = 16",
    "phase_ok": "the detector's phase flag, asynchronous to REF",
    "psel": "APB select",
    "penable": "APB enable",
    "pwrite": "APB write",
    "paddr": "APB address",
    "pwdata": "APB write data",
    "prdata": "APB read data",
    "pready": "APB ready, low until the registers leave reset, then high (no wait states)",
    "pslverr": "APB error, for refused accesses",
    "bias_enable": "to the `pll`",
    "classb_enable": "to the `pll`",
    "classc_enable": "to the `pll`",
    "pump_enable": "to the `pll`",
    "hold": "to the `pll`",
    "vvar_bypass": "to the `pll`",
    "bank": "bank code, to `bank4` to `bank0`",
    "ratio": "N - 16, to `ratio3` to `ratio0`",
    "lock": "lock flag",
}

REGISTERS = [
    ("0", "CTRL", "0 enable, 1 channel, 2 recalibrate, 3 override, 4 auto_recalibrate", "0x11",
     "read and write; recalibrate clears itself"),
    ("1", "N0", "4:0 divide ratio of channel 0", "30", "read and write, 16 to 31"),
    ("2", "N1", "4:0 divide ratio of channel 1", "31", "read and write, 16 to 31"),
    ("3", "BANK", "4:0 override code", "16", "read and write"),
    ("4", "CODE0", "4:0 stored code of channel 0", "16", "read only"),
    ("5", "CODE1", "4:0 stored code of channel 1", "16", "read only"),
    ("6", "STATUS", "0 lock, 1 loss_of_lock, 2 cal_done, 3 cal_fail, 7:4 state", "0x10",
     "read; write 1 to bit 1 to clear it"),
]

# loop dynamics that the model bench prints, and how many times
DYNAMICS = {"pump_gain_up": 1, "pump_gain_down": 1, "bandwidth_mhz": 2, "closed_loop_bandwidth_mhz": 2,
            "peaking_db": 2}

PLOTS = {
    "tuning": "tuning_corners.png",
    "settle": "lock_settle_typ.png",
    "cycles": "lock_cycles_typ.png",
}
PHASE_NOISE = "phase_noise_slow.png"
LAYOUT = "layout_bank.png"


class DatasheetError(RuntimeError):
    """An input of the datasheet that is missing or cannot be read."""


@dataclass
class Value:
    corner: str
    sample: int
    value: float
    at: str = ""


def progress(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing file {path}")
    return path.read_text()


def read_values(path):
    """values.csv of a run as {row: [Value]} in the order that the run wrote them."""
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number} has {len(fields)} fields")
        row, where, text = fields[:3]
        place = WHERE.fullmatch(where)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not row or not place or not math.isfinite(value):
            raise DatasheetError(f"{path} line {number} cannot be read: {','.join(fields)}")
        sample = int(place["sample"]) if place["sample"] else 0
        at = place["at"].strip() if place["at"] else ""
        values.setdefault(row, []).append(Value(place["corner"], sample, value, at))
    return values


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        raise DatasheetError(f"not a table line: {line}")
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """table.md of a run as one dict a line, keyed by its header."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {' | '.join(TABLE_HEADER)}")
    rows = []
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER) or not STATUS.fullmatch(cells[-1]):
            raise DatasheetError(f"{path} holds a line that cannot be read: {line}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def read_limits(path):
    try:
        limits = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not limits.get("spec"):
        raise DatasheetError(f"{path} holds no [[spec]] row")
    return limits


def read_report(folder):
    """The run's verdict, and the pending reason of each spec row that stood on its pending list."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path))
        items = report["checks"]["spec"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error!r}") from error
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{path} holds no verdict of a whole run")
    pending = {item["name"]: item["pending"] for item in items if "pending" in item}
    return report["verdict"], pending


def margin(row, value):
    """Limit minus value in the row's unit, positive where the limit is met."""
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    if not sides:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(sides)


def worst(row, numbers):
    """The value with the least margin."""
    if not numbers:
        raise DatasheetError(f"row {row['name']} has no value")
    return min(numbers, key=lambda number: margin(row, number))


def corners_of(row):
    """The corners of a row; mismatch samples run at typ unless the row names its corners."""
    return row.get("corners", ["typ"] if row.get("samples") else list(CORNERS))


def by_corner(row, values):
    """{corner: {sample: [values]}} of a row, checked against how often its bench prints it."""
    allowed = len(TWICE.get(row["figure"], ("once",)))
    corners = corners_of(row)
    found = {}
    runs = {}
    for value in values:
        if value.corner not in corners:
            raise DatasheetError(f"row {row['name']} has a value at {value.corner}, outside its corners")
        if value.at and not row.get("at"):
            raise DatasheetError(f"row {row['name']} has a value at {value.corner} {value.at}, but no at key")
        found.setdefault(value.corner, {}).setdefault(value.sample, []).append(value.value)
        runs.setdefault((value.corner, value.sample, value.at), []).append(value.value)
    for corner, samples in found.items():
        if row.get("samples") and 0 in samples or not row.get("samples") and set(samples) != {0}:
            raise DatasheetError(f"row {row['name']} mixes plain runs and mismatch samples at {corner}")
    # A row with an at key runs once for each of its settings at a corner.
    for (corner, _, _), numbers in runs.items():
        if len(numbers) > allowed:
            raise DatasheetError(f"row {row['name']} has {len(numbers)} values in one run at {corner}, "
                                 f"and its bench prints {allowed}")
    return found


def with_unit(text, unit):
    unit = UNITS.get(unit, unit)
    return f"{text}{unit}" if unit in ("%", "°") else f"{text} {unit}".strip()


def number(value, unit=""):
    return with_unit(f"{value:.4g}", unit)


def corner_cell(row, samples):
    """Figures of one corner: both channels, or the samples' range."""
    if row.get("samples"):
        numbers = [value for values in samples.values() for value in values]
        return f"{number(min(numbers))} to {number(max(numbers))} ({len(samples)} samples)"
    numbers = samples[0]
    channels = TWICE.get(row["figure"], ())
    if len(numbers) == 1 and len(channels) == 1:
        return f"{number(numbers[0])} ({channels[0]})"
    if len(numbers) == 1 and channels:
        return f"{number(numbers[0])} (both)"
    return ", ".join(number(value) for value in numbers)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = with_unit(f"{row['min']:g} to {row['max']:g}", unit)
    elif "max" in row:
        text = with_unit(f"at most {row['max']:g}", unit)
    else:
        text = with_unit(f"at least {row['min']:g}", unit)
    if row["figure"].partition(".")[0] in ONCE:
        return text + ", judged once"
    if corners_of(row) != list(CORNERS):
        return text + f", {' and '.join(corners_of(row))} only"
    return text


def source_of(row):
    bench = row["figure"].partition(".")[0]
    source = SOURCES.get(row["figure"]) or SOURCES.get(bench)
    if not source:
        raise DatasheetError(f"row {row['name']} comes from bench {bench}, whose source is not known")
    return source


def judge(rows, table, values, pending, run):
    """One line of the results table for each limits row."""
    if len(table) != len(rows):
        raise DatasheetError(f"the run's table has {len(table)} rows and the limits {len(rows)}")
    if unknown := sorted(set(values) - {row["name"] for row in rows}):
        raise DatasheetError(f"the run's values name rows that the limits do not: {', '.join(unknown)}")
    lines = []
    for row, line in zip(rows, table):
        if line["Row"] != (row.get("about") or row["name"]):
            raise DatasheetError(f"the run's table line {line['Row']!r} is not row {row['name']}")
        status = STATUS.fullmatch(line["Status"])
        corners = by_corner(row, values.get(row["name"], []))
        numbers = [value for samples in corners.values() for found in samples.values() for value in found]
        reason = pending.get(row["name"])
        entry = {"row": row, "run": run, "source": source_of(row), "reason": reason, "cells": {}}
        if status["word"] == "not measured":
            if numbers:
                raise DatasheetError(f"row {row['name']} has values, and the run's table says not measured")
            entry.update(worst=None, margin=None, status="not measured")
        else:
            found = worst(row, numbers)
            try:
                listed = float(line["Worst"])
            except ValueError:
                raise DatasheetError(f"row {row['name']} has no worst figure in the run's table") from None
            if not math.isclose(float(f"{found:.5g}"), listed, rel_tol=1e-9, abs_tol=1e-12):
                raise DatasheetError(f"row {row['name']}: worst {found:.5g} against {line['Worst']} in the run's table")
            met = margin(row, found) >= 0
            if met != (status["word"] == "met"):
                raise DatasheetError(f"row {row['name']}: margin {margin(row, found):+.4g} against "
                                     f"{line['Status']!r} in the run's table")
            entry.update(worst=found, margin=margin(row, found), status="met" if met else "missed")
            entry["cells"] = {corner: corner_cell(row, corners[corner]) for corner in corners}
        if reason is not None:
            entry["status"] = "open" if entry["worst"] is None else f"open, {entry['status']}"
        if row.get("stretch"):
            entry["status"] += " (stretch)"
        lines.append(entry)
    return lines


def results_table(entries):
    lines = ["| Row | Limit | typ | slow | fast | Margin | Status | Source | Run |", "|---" * 9 + "|"]
    for entry in entries:
        row = entry["row"]
        limit = limit_text(row)
        cells = [entry["cells"].get(corner, "not measured" if corner in corners_of(row) else "")
                 for corner in CORNERS]
        given = "" if entry["margin"] is None else number(entry["margin"], row.get("unit", ""))
        if given and entry["margin"] >= 0:
            given = "+" + given
        lines.append("| " + " | ".join([f"`{row['name']}`", limit, *cells, given, entry["status"], entry["source"],
                                        entry["run"]]) + " |")
    return lines


def shown_folder(folder):
    folder = Path(folder).resolve()
    if folder.is_relative_to(ROOT):
        return f"`{folder.relative_to(ROOT)}`"
    return f"`{'/'.join(folder.parts[-3:])}` (in another checkout)"


def run_name(name):
    return f"commit {name}" if re.fullmatch(r"[0-9a-f]{7,40}", name) else name


def subcircuit_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not match:
        raise DatasheetError(f"no subcircuit {name}")
    return match[1].replace("\n+", " ").split()


def module_ports(text, name):
    match = re.search(rf"\bmodule\s+{name}\s*\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"no module {name}")
    ports = re.findall(r"\b(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", match[1])
    return [(port, direction, int(msb) + 1 if msb else 1) for direction, msb, port in ports]


def pin_tables():
    ports = subcircuit_ports(read_text(ROOT / "circuits/pll.sp"), "pll")
    described = [port for group, _, _ in PLL_PINS for port in group]
    if sorted(described) != sorted(ports):
        raise DatasheetError(f"the pins of pll are {' '.join(ports)}, "
                             f"and the datasheet describes {' '.join(described)}")
    pll = ["| Pin | Direction | Function |", "|---|---|---|"]
    pll += [f"| {', '.join(f'`{port}`' for port in group)} | {direction} | {words} |"
            for group, direction, words in PLL_PINS]
    logic = module_ports(read_text(ROOT / "logic/kelso_ctrl.sv"), "kelso_ctrl")
    if sorted(port for port, _, _ in logic) != sorted(CTRL_PINS):
        raise DatasheetError("the ports of kelso_ctrl and the datasheet's list differ")
    ctrl = ["| Port | Direction | Width | Function |", "|---|---|---|---|"]
    ctrl += [f"| `{port}` | {direction[:-3] if direction == 'input' else direction[:3]} | {width} | {CTRL_PINS[port]} |"
             for port, direction, width in logic]
    return pll, ctrl


def power_section(path, run_entries, allow_missing, name=""):
    path = Path(path)
    if not path.is_file():
        if allow_missing:
            return ["| Block | Power (mW) |", "|---|---|", "| every block | not measured |", "",
                    "The power split by block was not measured for this datasheet."]
        raise DatasheetError(f"missing power split {path}; run benches/power_split.py, or give --no-power")
    try:
        power = json.loads(path.read_text())
        blocks = {block: float(value) for block, value in power["blocks_mw"].items()}
        total = float(power["total_mw"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from error
    if not blocks or not all(math.isfinite(value) and value > 0 for value in blocks.values()):
        raise DatasheetError(f"{path} holds a block with no positive power")
    if not math.isclose(sum(blocks.values()), total, rel_tol=1e-3):
        raise DatasheetError(f"{path}: the blocks add to {sum(blocks.values()):.4g} mW, not {total:.4g} mW")
    lines = [
        f"The supply power splits by block as below, at typ (tt, 1.2 V, 27 °C) at the 2.40 GHz lock point "
        f"(code {power['code']}, VCTRL {power['vctrl_v']:.3f} V). It comes from one ngspice run of "
        f"`benches/power_split.sp` by `benches/power_split.py` on the tree of {power['tree']}, with the "
        f"extracted bank of the sign-off run of {run_name(power['run'])}, and is a schematic figure with the extracted "
        f"bank. Every block has its own supply source, and the power is the mean over two reference "
        f"cycles ({power['window_ns'][0]:g} to {power['window_ns'][1]:g} ns), which differ by "
        f"{power['cycle_change_pct']:.2f}%. The detector sees the reference on both inputs, as in lock, and the "
        f"divider's output drives only its wire. "
        f"The oscillator ran at {power['oscillator_ghz']:.4f} GHz.",
        "",
        "| Block | Power (mW) | Share |",
        "|---|---|---|",
    ]
    lines += [f"| {block} | {value:.3f} | {100 * value / total:.1f}% |" for block, value in blocks.items()]
    lines.append(f"| total | {total:.3f} | 100% |")
    loop = next((entry for entry in run_entries if entry["row"]["name"] == "power"), None)
    if loop and "typ" in loop["cells"]:
        run = "the same sign-off run" if run_name(power["run"]) == name else f"the sign-off run of {name}"
        lines += ["", f"The loop bench's ten transistor cycles of {run} give {loop['cells']['typ']} mW "
                      f"for the whole loop at typ (2.40, 2.48 GHz). The filter, varactor and coil draw no supply."]
    return lines


def model_figures(path):
    """The loop dynamics that one corner's model bench printed, or None where it did not run."""
    if not path.is_file():
        return None
    printed = {}
    for line in read_text(path).splitlines():
        found = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
        if found and found[1] in DYNAMICS:
            try:
                value = float(found[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{path} prints {found[1]} = {found[2]}")
            printed.setdefault(found[1], []).append(value)
    for name, count in DYNAMICS.items():
        if len(printed.get(name, [])) != count:
            raise DatasheetError(f"{path} prints {name} {len(printed.get(name, []))} times, not {count}")
    return printed


def dynamics_section(folder):
    """Pump gain, crossover, closed-loop bandwidth and peaking at each corner, from the model bench."""
    lines = ["These figures come from the loop model of the same run, fitted at each corner with each pump "
             "half's small-signal gain, as a fraction of its DC current at VHOLD. The crossover is the open-loop "
             "unity-gain frequency that the `bandwidth` row judges. The closed-loop bandwidth is the -3 dB "
             "frequency of the transfer from the reference phase to the output phase, and the peaking is that "
             "transfer's largest gain above its DC value. Each cell gives 2.40 and 2.48 GHz in that order.", "",
             "| Corner | Pump gain, up and down | Crossover (MHz) | Closed-loop bandwidth (MHz) | Peaking (dB) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        printed = model_figures(folder / "spec" / "model" / corner / "command.log")
        if printed is None:
            lines.append(f"| {corner} | not measured | not measured | not measured | not measured |")
            continue
        pair = {name: ", ".join(f"{value:.2f}" for value in printed[name]) for name in DYNAMICS}
        lines.append(f"| {corner} | {printed['pump_gain_up'][0]:.3f}, {printed['pump_gain_down'][0]:.3f} | "
                     f"{pair['bandwidth_mhz']} | {pair['closed_loop_bandwidth_mhz']} | {pair['peaking_db']} |")
    return lines


def held_codes(table):
    """Whether every held code of the ramp table stays inside the control window and in lock, or None."""
    rows = [split_cells(line) for line in table.splitlines() if line.strip()]
    header = rows[0]
    if "Control window" not in header or "Ramp" not in header or len(rows) < 3:
        return None
    window, ramp = header.index("Control window"), header.index("Ramp")
    return all(row[window] == "stays inside" and row[ramp] == "stays in lock" for row in rows[2:])


def sweeps_section(doc):
    """The temperature ramp's result from the sweep summary, or a plain word that it has not run."""
    summary = doc / "sweeps.md"
    sections = re.split(r"(?m)^## ", summary.read_text())[1:] if summary.is_file() else []
    found = next((section for section in sections if section.lower().startswith("temperature")), "")
    title, _, body = found.partition("\n")
    paragraphs = [paragraph.strip() for paragraph in body.strip().split("\n\n") if paragraph.strip()]
    if not paragraphs or paragraphs[0].startswith("Not run"):
        progress("the sweep summary holds no temperature ramp, so the drift section says not yet run")
        return ["The temperature ramp of the loop model after calibration (`make sweeps`) has not yet run, so "
                "the temperature drift that a stored code tolerates is not given here. Past that drift, loss "
                "of lock starts a new search where CTRL.auto_recalibrate is set."]
    progress(f"drift from the sweep summary's section {title.strip()!r}")
    lines = [f"These figures come from the section \"{title.strip()}\" of [the sweep summary](sweeps.md), which "
             "`benches/sweeps.py` writes from its records in `doc/sweeps/`. The summary also lists the commands, "
             "the fits and the VCTRL that lock needs every 5 C.", "", paragraphs[0], ""]
    table = next((paragraph for paragraph in paragraphs if paragraph.startswith("| Process |")), None)
    if table:
        lines += [table, ""]
        held = held_codes(table)
        if held:
            lines.append("Every code in the table, stored at either end of the range, stays inside the control "
                         "window and in lock from -40 to 105 C, so a stored code tolerates the whole temperature "
                         "range in these ramps of the loop model. Past the window, loss of lock starts a new "
                         "search where CTRL.auto_recalibrate is set.")
        elif held is False:
            lines.append("Where a code in the table leaves the control window or loses lock, that sets the drift "
                         "that the code tolerates. Past it, loss of lock starts a new search where "
                         "CTRL.auto_recalibrate is set.")
    return lines


def plots_section(here, name):
    missing = [file for file in PLOTS.values() if not (here / file).is_file()]
    if missing:
        raise DatasheetError(f"missing plots {', '.join(missing)}; run doc/plots.py first")
    lines = [
        f"The plots below are drawn by `doc/plots.py` from the bench folders of the sign-off run of {name}. "
        "Each one names its source and run in its own caption.",
        "",
        f"![Tuning curves at typ, slow and fast, schematic with the extracted bank]({PLOTS['tuning']})",
        "",
        f"![Settling run at typ, schematic with the extracted bank and the fitted oscillator]({PLOTS['settle']})",
        "",
        f"![Ten transistor cycles at typ, schematic with the extracted bank]({PLOTS['cycles']})",
        "",
    ]
    if (here / PHASE_NOISE).is_file():
        lines += [f"![Phase noise by source at slow, estimate]({PHASE_NOISE})", ""]
    else:
        lines += [f"The plot of phase noise by source at slow (an estimate from the impulse sensitivity function "
                  f"and .noise, `{PHASE_NOISE}`) is not there yet.", ""]
    lines += [f"![Bank layout]({LAYOUT})", "",
              "The bank picture shows the drawn layout itself, not a simulation. `layout/plot.py` draws it from "
              "the GDS that `layout/bank.py` writes (`make layout`), the layout that the bank's sign-off run "
              "checks and extracts, and `make datasheet` does not redraw it."]
    return lines


def write(folder, name, bank_folder, power, allow_missing_power, output):
    folder, bank_folder = Path(folder), Path(bank_folder)
    progress(f"reading {folder} and {bank_folder}")
    entries, verdicts = [], {}
    for config, run_folder in (("kelso", folder), ("bank", bank_folder)):
        limits = read_limits(ROOT / "signoff" / f"{config}.limits.toml")
        table = read_table(run_folder / "spec" / "table.md")
        values = read_values(run_folder / "spec" / "values.csv")
        verdicts[config], pending = read_report(run_folder)
        entries += judge(limits["spec"], table, values, pending, f"{config}, {name}")
    progress(f"{len(entries)} rows read")
    pll, ctrl = pin_tables()
    text = [
        "# KELSO datasheet",
        "",
        f"Written by `doc/datasheet.py` (`make datasheet`) from the run folders {shown_folder(folder)} and "
        f"{shown_folder(bank_folder)} of the sign-off run of {name}.",
        "",
        "## The design",
        "",
        "KELSO is an integer-N charge-pump PLL on IHP SG13G2. It multiplies an 80 MHz reference by N = 30 or 31 "
        "to give the 2.40 or 2.48 GHz sampling clock of a 2.4 GS/s time-interleaved ADC, from 1.2 V ±5% over "
        "-40 to 105 °C. The oscillator is a complementary class-C LC core with capacitive source degeneration, "
        "split PMOS tail sources in subthreshold with RC tail feedback, and an auxiliary NMOS class-B pair that "
        "starts it. A 5-bit switched capacitor bank sets the band and a MOS varactor tunes within it. A tri-state "
        "detector with a reset delay drives a current-steering charge pump into a passive second-order filter, "
        "and four TSPC divide-by-2/3 cells divide the oscillator by 16 to 31. The control logic `kelso_ctrl`, "
        "clocked by the reference, starts the oscillator, searches the bank code of each channel and detects "
        "lock. Every analog block is a SPICE subcircuit on the kit's devices.",
        "",
        "### Pins of `pll`",
        "",
        *pll,
        "",
        "The benches drive `ref` through a kit buffer (`sg13g2_buf_2`) and load `clkout` with 300 fF of wire and "
        "a `sg13g2_buf_8`, which is the load that the figures below hold for.",
        "",
        "### Pins of `kelso_ctrl`",
        "",
        *ctrl,
        "",
        "Every output comes from a flip-flop, and `bank` and `ratio` change on the same REF edge. The reset "
        "is asynchronous, and its release is synchronised to REF.",
        "",
        "## Registers",
        "",
        "The registers sit on an APB port with no wait states. A refused access (N outside 16 to 31, a write "
        "to CODE0, CODE1 or address 7, a read of address 7) is answered with PSLVERR and changes nothing.",
        "",
        "| Address | Name | Bits | Reset | Access |",
        "|---|---|---|---|---|",
        *[f"| {address} | {register} | {bits} | {reset} | {access} |"
          for address, register, bits, reset, access in REGISTERS],
        "",
        "A new N takes effect at the next search or hop. With CTRL.override set, the BANK code drives the bank "
        "outside the search, and the search is skipped.",
        "",
        "## Start-up and calibration",
        "",
        "CTRL.enable and CTRL.auto_recalibrate reset to 1, so the loop starts after reset with no register "
        "write. The sequence, in REF cycles, is:",
        "",
        "1. Bias on for 160 cycles.",
        "2. Class-B start for 80 cycles, then class-B and class-C together for 80 cycles.",
        "3. Class-C alone for 80 cycles while FB is counted. With no FB edge the class-B start runs once more.",
        "4. With HOLD on and the pump off, the bank code of channel 0 and then channel 1 is searched bit by bit "
        "from the MSB. Each trial code settles for 19 cycles and FB is counted over a window of 512 cycles. "
        "The bit is kept while the count exceeds 512, because a higher code runs slower. The visited code "
        "whose count lies nearest 512 is stored in CODE0 or CODE1. Both searches take 5,310 cycles.",
        "5. HOLD is released and the pump turned on at the selected channel's code. Lock is set once "
        "PHASE_OK has held for 1,024 cycles in a row.",
        "",
        "A channel whose nearest count misses 512 by more than 3 sets `cal_fail`, as does a second search "
        "window with no FB edge. Once locked, loss of lock is raised when the FB count since lock differs from "
        "the REF count by two, when PHASE_OK fails for four cycles in a row, or when PHASE_OK does not hold "
        "within 2,048 cycles of the start of locking. With CTRL.auto_recalibrate set, loss of lock starts a "
        "new search of both channels. A write of CTRL.channel is a hop: the other stored code and N are "
        "loaded on one edge and the loop locks again without a search. A hop out of the locked state sets lock "
        "once PHASE_OK has held for 64 cycles, and any other hop, such as one during a lock attempt, waits the full 1,024 (12.8 µs). The PHASE_OK window is "
        "0.48 to 0.92 ns wide over the corners and crossings, so the count of 1,024 rejects a free-running loop "
        "more than 72 ppm off, since its phase crosses the window in fewer cycles.",
        "",
        "## Results",
        "",
        f"The sign-off run of {name} ended in SIGNOFF {verdicts['kelso']} for `signoff/kelso.toml` and in "
        f"SIGNOFF {verdicts['bank']} for `signoff/bank.toml`. The core, the varactor and the bank are drawn "
        "and extracted (capacitance only), and every oscillator, model, loop, spur, noise and crossings run "
        "simulates those extractions with every other block from its schematic. The loop rows come from the "
        "specification's two runs that stand in for the whole transistor loop, on the 2.48 GHz channel: the "
        "settling run, with transistor bias, detector, pump and filter and an oscillator and divider fitted "
        "at that corner, and ten reference cycles of the whole transistor deck from the settled state.",
        "",
        "Where a cell holds two figures, they are for 2.40 and 2.48 GHz, in that order (for `hop`, 2.40 to "
        "2.48 GHz and back), and \"both\" marks a figure that both channels gave, while a channel in parentheses marks a row "
        "run on that channel alone. The margin is the limit "
        "minus the worst figure, in the row's unit, and is positive where the limit is met. A stretch row "
        "gates nothing.",
        "",
        *results_table(entries),
        "",
        "| Row | What it measures |",
        "|---|---|",
        *[f"| `{entry['row']['name']}` | {entry['row'].get('about', '')} |" for entry in entries],
        "",
    ]
    open_rows = [entry for entry in entries if entry["reason"] is not None]
    if open_rows:
        text += ["### Open rows", "",
                 "These rows stood in the project's pending list at the run, so the run ends open rather than "
                 "failed while they are missed or not measured.", "",
                 "| Row | Reason |", "|---|---|"]
        text += [f"| `{entry['row']['name']}` | {entry['reason']} |" for entry in open_rows]
        text.append("")
    text += ["## Loop dynamics", "", *dynamics_section(folder), "",
             "## Power by block", "", *power_section(power, entries, allow_missing_power, name), "",
             "## Temperature drift of a stored code", "", *sweeps_section(Path(output).parent), "",
             "## Plots", "", *plots_section(Path(output).parent, name), ""]
    Path(output).write_text("\n".join(text))
    progress(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "build/signoff/kelso",
                        help="the sign-off run folder of signoff/kelso.toml")
    parser.add_argument("name", nargs="?", help="the run's name, such as its commit (default: the tree's revision)")
    parser.add_argument("--bank", type=Path, help="the bank's run folder (default: bank beside FOLDER)")
    parser.add_argument("--power", type=Path, default=ROOT / "build/power_split/power.json")
    parser.add_argument("--no-power", action="store_true",
                        help="print \"not measured\" when the power split is missing")
    parser.add_argument("--output", type=Path, default=ROOT / "doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        write(args.folder, run_name(args.name or revision()), args.bank or args.folder.parent / "bank",
              args.power, args.no_power, args.output)
    except DatasheetError as error:
        print(f"datasheet: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
