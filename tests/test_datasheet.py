"""Tests of the datasheet writer and the power split reader."""

import json
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
import datasheet  # noqa: E402
import power_split  # noqa: E402
from datasheet import DatasheetError  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

ROWS = [
    {"name": "bandwidth", "figure": "model.bandwidth_mhz", "min": 2.5, "max": 5.5, "unit": "MHz",
     "about": "open-loop unity-gain frequency"},
    {"name": "power", "figure": "loop.power_mw", "max": 35, "unit": "mW", "corners": ["typ"],
     "about": "supply power | whole loop"},
    {"name": "static_phase", "figure": "pump.static_phase_ps", "max": 50, "unit": "ps", "samples": 10,
     "about": "static phase error"},
    {"name": "bank_top", "figure": "oscillator.top_ghz", "min": 2.48, "unit": "GHz", "about": "highest frequency"},
    {"name": "loop_correction", "figure": "loop.correction_sign", "min": 1, "about": "sign of the correction"},
    {"name": "jitter", "figure": "noise.jitter_ps", "max": 1.5, "unit": "ps", "corners": ["slow"],
     "about": "rms jitter"},
]

# A run's table as signoff writes it, with the row printed twice at each corner and the samples
VALUES = """row,where,value,unit,netlist
bandwidth,typ,3.63,MHz,schematic
bandwidth,typ,3.76,MHz,schematic
bandwidth,slow,3.62,MHz,schematic
bandwidth,slow,3.64,MHz,schematic
bandwidth,fast,3.78,MHz,schematic
bandwidth,fast,3.68,MHz,schematic
power,typ,8.98,mW,schematic
static_phase,typ sample 1,2.5,ps,schematic
static_phase,typ sample 1,6.0,ps,schematic
static_phase,typ sample 2,4.25,ps,schematic
bank_top,typ,2.63,GHz,schematic
bank_top,slow,2.562,GHz,schematic
bank_top,fast,2.699,GHz,schematic
loop_correction,typ,1,,schematic
loop_correction,slow,1,,schematic
loop_correction,fast,1,,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop unity-gain frequency | at least 2.5, at most 5.5 | 3.62 | MHz | slow | 3.62 | 3.78 | met on the schematic |
| supply power \\| whole loop | at most 35 | 8.98 | mW | typ | 8.98 | 8.98 | met on the schematic |
| static phase error | at most 50 | 6 | ps | typ sample 1 | 2.5 | 6 | met on the schematic |
| highest frequency | at least 2.48 | 2.562 | GHz | slow | 2.562 | 2.699 | met on the schematic |
| sign of the correction | at least 1 | 1 | | typ | 1 | 1 | met |
| rms jitter | at most 1.5 | | ps | | | | not measured |
"""

# The spec check's items in a run's report, one of them on the pending list
ITEMS = [{"name": "bandwidth", "status": "pass", "text": "3.62 MHz"},
         {"name": "jitter", "status": "fail", "text": "there is no [[bench]] named noise yet",
          "pending": "the noise bench is not built yet"}]


def write_run(folder, values=VALUES, table=TABLE, items=ITEMS, verdict="OPEN"):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / "table.md").write_text(table)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "checks": {"spec": {"items": items}}}))
    return folder


def judged(tmp_path, values=VALUES, table=TABLE, items=ITEMS):
    folder = write_run(tmp_path / "run", values, table, items)
    _, pending = datasheet.read_report(folder)
    return datasheet.judge(ROWS, datasheet.read_table(folder / "spec/table.md"),
                           datasheet.read_values(folder / "spec/values.csv"), pending, "kelso, commit 0000000")


def test_values_keep_both_prints_and_samples_in_order(tmp_path):
    values = datasheet.read_values(write_run(tmp_path / "run") / "spec/values.csv")
    assert [(v.corner, v.sample, v.value) for v in values["bandwidth"][:2]] == [("typ", 0, 3.63), ("typ", 0, 3.76)]
    assert [(v.corner, v.sample, v.value) for v in values["static_phase"]] == [
        ("typ", 1, 2.5), ("typ", 1, 6.0), ("typ", 2, 4.25)]


def test_known_table(tmp_path):
    entries = {entry["row"]["name"]: entry for entry in judged(tmp_path)}
    bandwidth = entries["bandwidth"]
    assert bandwidth["worst"] == 3.62
    assert bandwidth["margin"] == pytest.approx(1.12)
    assert bandwidth["cells"] == {"typ": "3.63, 3.76", "slow": "3.62, 3.64", "fast": "3.78, 3.68"}
    assert entries["power"]["margin"] == pytest.approx(26.02)
    assert set(entries["power"]["cells"]) == {"typ"}
    assert entries["static_phase"]["cells"] == {"typ": "2.5 to 6 (2 samples)"}
    assert "| at most 50 ps, typ only | 2.5 to 6 (2 samples) |  |  | +44 ps |" in datasheet.results_table(
        [entries["static_phase"]])[-1]
    assert entries["static_phase"]["margin"] == pytest.approx(44.0)
    assert entries["bank_top"]["worst"] == 2.562
    assert entries["bank_top"]["margin"] == pytest.approx(0.082)
    assert entries["power"]["cells"]["typ"] == "8.98 (2.48 GHz)"
    assert entries["loop_correction"]["cells"]["typ"] == "1 (2.48 GHz)"
    assert entries["loop_correction"]["margin"] == 0
    assert entries["loop_correction"]["status"] == "met"
    assert entries["bank_top"]["source"] == "schematic with the extracted core, varactor and bank (oscillator bench)"
    assert entries["bandwidth"]["source"] == "model"
    assert entries["jitter"]["source"] == "estimate"


def test_pending_row_is_open_with_its_reason(tmp_path):
    jitter = judged(tmp_path)[-1]
    assert jitter["status"] == "open"
    assert jitter["reason"] == "the noise bench is not built yet"
    assert jitter["worst"] is None
    assert datasheet.results_table([jitter])[-1] == (
        "| `jitter` | at most 1.5 ps, slow only |  | not measured |  |  | open | estimate | kelso, commit 0000000 |")
    assert datasheet.read_report(tmp_path / "run") == ("OPEN", {"jitter": "the noise bench is not built yet"})


def test_missed_row_has_negative_margin(tmp_path):
    values = VALUES.replace("power,typ,8.98", "power,typ,36.5")
    table = TABLE.replace("| 8.98 | mW | typ | 8.98 | 8.98 | met on the schematic |",
                          "| 36.5 | mW | typ | 36.5 | 36.5 | missed on the schematic |")
    power = judged(tmp_path, values, table)[1]
    assert power["status"] == "missed"
    assert power["margin"] == pytest.approx(-1.5)
    assert "| -1.5 mW | missed |" in datasheet.results_table([power])[-1]
    items = ITEMS + [{"name": "power", "status": "fail", "text": "36.5 mW", "pending": "a reason"}]
    assert judged(tmp_path / "again", values, table, items)[1]["status"] == "open, missed"


@pytest.mark.parametrize("row, numbers, expected", [
    ({"name": "power", "max": 35}, [8.88, 8.98], 8.98),
    ({"name": "power", "max": 35}, [8.98, 8.88], 8.98),
    ({"name": "margin", "min": 55}, [58.4, 58.1], 58.1),
    ({"name": "margin", "min": 55}, [58.1, 58.4], 58.1),
    ({"name": "bandwidth", "min": 2.5, "max": 5.5}, [2.7, 5.4], 5.4),
    ({"name": "bandwidth", "min": 2.5, "max": 5.5}, [5.4, 2.7], 5.4),
    ({"name": "bandwidth", "min": 2.5, "max": 5.5}, [2.55, 5.4], 2.55),
    ({"name": "spur", "max": -42}, [-77.5, -76.8], -76.8),
    ({"name": "spur", "max": -42}, [-76.8, -77.5], -76.8),
])
def test_worst_in_either_order(row, numbers, expected):
    assert datasheet.worst(row, numbers) == expected


def test_margin_sign():
    assert datasheet.margin({"name": "power", "max": 35}, 8.98) == pytest.approx(26.02)
    assert datasheet.margin({"name": "margin", "min": 55}, 54.0) == pytest.approx(-1.0)
    assert datasheet.margin({"name": "spur", "max": -42}, -40.0) == pytest.approx(-2.0)


def test_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing file"):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError, match="missing file"):
        datasheet.read_table(tmp_path / "table.md")
    with pytest.raises(DatasheetError, match="missing file"):
        datasheet.read_report(tmp_path)


@pytest.mark.parametrize("report", ["{", json.dumps({"verdict": "OPEN"}),
                                    json.dumps({"verdict": "PARTIAL", "checks": {"spec": {"items": []}}})])
def test_garbled_or_partial_report_fails(tmp_path, report):
    (tmp_path / "report.json").write_text(report)
    with pytest.raises(DatasheetError):
        datasheet.read_report(tmp_path)


@pytest.mark.parametrize("garbled", [
    VALUES.replace("bandwidth,typ,3.63", "bandwidth,typ,abc"),
    VALUES.replace("bandwidth,typ,3.63,MHz,schematic", "bandwidth,typ,3.63"),
    VALUES.replace("typ sample 2", "typ sample two"),
    VALUES.replace("bandwidth,typ,3.63", "bandwidth,typ,nan"),
    VALUES.replace("row,where,value", "row,corner,value"),
    "",
])
def test_garbled_values_fail(tmp_path, garbled):
    with pytest.raises(DatasheetError):
        judged(tmp_path, values=garbled)


@pytest.mark.parametrize("values, table", [
    (VALUES + "bandwidth,typ,3.70,MHz,schematic\n", TABLE),
    (VALUES.replace("power,typ", "power,slow", 1), TABLE),
    (VALUES.replace("static_phase,typ sample 2", "static_phase,typ"), TABLE),
    (VALUES, TABLE.replace("| 3.62 | MHz |", "| 3.64 | MHz |")),
    (VALUES, TABLE.replace("| 6 | ps | typ sample 1 | 2.5 | 6 | met", "| 6 | ps | typ sample 1 | 2.5 | 6 | missed")),
    (VALUES, TABLE.replace("| highest frequency |", "| lowest frequency |")),
    (VALUES, TABLE.replace("| rms jitter | at most 1.5 | | ps | | | | not measured |\n", "")),
    (VALUES, TABLE.replace("not measured", "unknown")),
    (VALUES, TABLE.replace("| Row |", "| Name |")),
    (VALUES, TABLE.replace("| 2.562 | GHz | slow |", "| | GHz | slow |")),
    (VALUES + "hop,typ,0.5,us,schematic\n", TABLE),
])
def test_inconsistent_run_fails(tmp_path, values, table):
    with pytest.raises(DatasheetError):
        judged(tmp_path, values, table)


def test_power_section(tmp_path):
    power = {"tree": "commit 0000000", "run": "commit 0000000", "code": 18, "vctrl_v": 0.6048,
             "window_ns": [14.0, 39.0], "cycle_change_pct": 0.2, "oscillator_ghz": 2.4016,
             "blocks_mw": {"oscillator core": 3.0, "output buffer": 1.0}, "total_mw": 4.0}
    path = tmp_path / "power.json"
    path.write_text(json.dumps(power))
    lines = datasheet.power_section(path, [], False)
    assert "| oscillator core | 3.000 | 75.0% |" in lines
    assert "| total | 4.000 | 100% |" in lines

    with pytest.raises(DatasheetError, match="missing power split"):
        datasheet.power_section(tmp_path / "none.json", [], False)
    assert any("not measured" in line for line in datasheet.power_section(tmp_path / "none.json", [], True))
    for broken in ({**power, "total_mw": 5.0}, {**power, "blocks_mw": {"oscillator core": 0.0}, "total_mw": 0.0},
                   {key: value for key, value in power.items() if key != "blocks_mw"}):
        path.write_text(json.dumps(broken))
        with pytest.raises(DatasheetError):
            datasheet.power_section(path, [], False)
    path.write_text("{ not json")
    with pytest.raises(DatasheetError):
        datasheet.power_section(path, [], False)


def test_pins_cover_the_netlist_and_the_rtl():
    pll, ctrl = datasheet.pin_tables()
    assert any("`bank4`, `bank3`, `bank2`, `bank1`, `bank0`" in line for line in pll)
    assert "| `paddr` | in | 3 | APB address |" in ctrl
    assert "| `bank` | out | 5 | bank code, to `bank4` to `bank0` |" in ctrl
    text = ".subckt pll ref clkout\n+ vdd vss\nxbias a b bias\n.ends pll\n"
    assert datasheet.subcircuit_ports(text, "pll") == ["ref", "clkout", "vdd", "vss"]
    with pytest.raises(DatasheetError):
        datasheet.subcircuit_ports(text, "bias")


def test_whole_datasheet_from_a_run_with_nothing_measured(tmp_path):
    limits = tomllib.loads((ROOT / "signoff/kelso.limits.toml").read_text())
    header = TABLE.splitlines()[:2]
    table = header + [f"| {row.get('about', row['name'])} | x | | {row.get('unit', '')} | | | | not measured"
                      + " (stretch)" * bool(row.get("stretch")) + " |" for row in limits["spec"]]
    write_run(tmp_path / "kelso", "row,where,value,unit,netlist\n", "\n".join(table) + "\n")
    write_run(tmp_path / "bank", "row,where,value,unit,netlist\nbank_dnl,typ,0.3492,LSB,layout\n"
              "bank_dnl,slow,0.3343,LSB,layout\nbank_dnl,fast,0.3698,LSB,layout\n",
              header[0] + "\n" + header[1] + "\n| largest step difference | at most 0.5 | 0.3698 | LSB | fast | 0.3343 "
              "| 0.3698 | met |\n")
    bank_limits = tomllib.loads((ROOT / "signoff/bank.limits.toml").read_text())
    about = bank_limits["spec"][0]["about"]
    table_path = tmp_path / "bank/spec/table.md"
    table_path.write_text(table_path.read_text().replace("largest step difference", about))
    doc = tmp_path / "doc"
    doc.mkdir()
    output = doc / "datasheet.md"
    with pytest.raises(DatasheetError, match="missing plots"):
        datasheet.write(tmp_path / "kelso", "commit 0000000", tmp_path / "bank", tmp_path / "none.json", True, output)
    for name in datasheet.PLOTS.values():
        (doc / name).write_bytes(b"")
    with pytest.raises(DatasheetError, match="missing power split"):
        datasheet.write(tmp_path / "kelso", "commit 0000000", tmp_path / "bank", tmp_path / "none.json", False, output)
    datasheet.write(tmp_path / "kelso", "commit 0000000", tmp_path / "bank", tmp_path / "none.json", True, output)
    text = output.read_text()
    assert "Written by `doc/datasheet.py`" in text.splitlines()[2]
    assert "| `bank_dnl` | at most 0.5 LSB | 0.3492 | 0.3343 | 0.3698 | +0.1302 LSB | met |" in text
    assert "not yet run" in text
    assert "| `jitter` |" in text and "SIGNOFF OPEN" in text


def test_power_split_reads_each_supply():
    time = np.linspace(0.0, 40e-9, 4001)
    waves = {"time": time}
    for index, source in enumerate(power_split.SUPPLIES):
        waves[f"i({source})"] = np.full(time.size, -(index + 1) * 1e-3)
    # Add a pulse of 10 mA for 1 ns to the core's supply in the second cycle.
    waves["i(vvco_supply)"] = waves["i(vvco_supply)"] - 10e-3 * ((time > 30e-9) & (time <= 31e-9))
    powers = power_split.block_powers(waves, 1.2, 14e-9, 39e-9)
    assert powers["oscillator core"] == pytest.approx(1.2e-3 + 1.2 * 10e-3 * 1 / 25, rel=1e-2)
    assert powers["bank drivers"] == pytest.approx(1.2 * 9e-3)
    change = power_split.settled_change_pct(waves, 1.2, 14e-9, 39e-9)
    total = 1.2e-3 * sum(range(1, 10))
    assert change == pytest.approx(100 * 1.2 * 10e-3 / 12.5 / (total + 1.2 * 10e-3 / 12.5), rel=2e-2)

    waves["i(vpump_supply)"] = -waves["i(vpump_supply)"]
    with pytest.raises(Exception, match="absorbs"):
        power_split.block_powers(waves, 1.2, 14e-9, 39e-9)
    del waves["i(vpump_supply)"]
    with pytest.raises(SimulationError, match="vpump_supply"):
        power_split.block_powers(waves, 1.2, 14e-9, 39e-9)


def test_power_split_lock_point():
    log = ("[13:28:18] loop 2.48: code 10, VCTRL 0.5604 V, 12 oscillator runs\n"
           "[13:28:18] loop 2.40: code 18, VCTRL 0.6048 V, 12 oscillator runs\n"
           "[13:50:00] loop 2.48: ten transistor cycles from VCTRL 0.5611 V, C1 0.5608 V\n"
           "[13:51:00] loop 2.40: ten transistor cycles from VCTRL 0.6052 V, C1 0.6049 V\n")
    assert power_split.lock_point(log) == (10, 0.5611, 0.5608)
    with pytest.raises(SimulationError):
        power_split.lock_point(log.replace("loop 2.48: ten", "loop 2.40: ten"))
    with pytest.raises(SimulationError):
        power_split.lock_point("")


def test_drift_section_says_not_yet_run(tmp_path):
    assert "has not yet run" in datasheet.sweeps_section(tmp_path)[0]
    summary = tmp_path / "sweeps.md"
    summary.write_text("# Long sweeps\n\nIntro.\n\n## Temperature ramp after calibration\n\nNot run. No record.\n")
    assert "has not yet run" in datasheet.sweeps_section(tmp_path)[0]


RAMPS = """| Process | Stored at (C) | Control window | Ramp |
|---|---|---|---|
| ss, 1.14 V | -40 | stays inside | stays in lock |
| ff, 1.26 V | 105 | stays inside | stays in lock |"""


def test_drift_section_takes_the_result_and_the_ramp_table(tmp_path):
    summary = tmp_path / "sweeps.md"
    text = ("# Long sweeps\n\n## Temperature ramp after calibration\n\nResult: passed.\n\n| Command |\n|---|\n\n"
            + RAMPS + "\n\n- a list\n\n## Other\n\nNot run.\n")
    summary.write_text(text)
    lines = datasheet.sweeps_section(tmp_path)
    assert "Temperature ramp after calibration" in lines[0]
    assert lines[2] == "Result: passed."
    assert RAMPS in lines and "| Command |" not in "".join(lines) and "- a list" not in lines
    assert "tolerates the whole temperature range" in lines[-1]
    summary.write_text(text.replace("| ff, 1.26 V | 105 | stays inside |", "| ff, 1.26 V | 105 | leaves at 80 C |"))
    assert "leaves the control window" in datasheet.sweeps_section(tmp_path)[-1]


MODEL_LOG = """[04:01:00] model: typ
pump_gain_up = 0.785
pump_gain_down = 0.764
bandwidth_mhz = 2.902
phase_margin_deg = 59.95
closed_loop_bandwidth_mhz = 4.78
peaking_db = 1.545
bandwidth_mhz = 2.884
phase_margin_deg = 59.98
closed_loop_bandwidth_mhz = 4.744
peaking_db = 1.551
"""


def test_dynamics_section_reads_each_corner_and_says_where_none_ran(tmp_path):
    for corner, text in (("typ", MODEL_LOG), ("slow", MODEL_LOG.replace("4.744", "5.201"))):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    lines = datasheet.dynamics_section(tmp_path)
    assert "| typ | 0.785, 0.764 | 2.90, 2.88 | 4.78, 4.74 | 1.54, 1.55 |" in lines
    assert "| slow | 0.785, 0.764 | 2.90, 2.88 | 4.78, 5.20 | 1.54, 1.55 |" in lines
    assert "| fast | not measured | not measured | not measured | not measured |" in lines


@pytest.mark.parametrize("garbled", [MODEL_LOG.replace("peaking_db = 1.551\n", ""),
                                     MODEL_LOG.replace("= 0.764", "= nan"),
                                     MODEL_LOG.replace("= 4.78", "= 4.78 MHz"),
                                     MODEL_LOG + "pump_gain_up = 0.8\n"])
def test_dynamics_section_refuses_a_garbled_model_log(tmp_path, garbled):
    folder = tmp_path / "spec" / "model" / "typ"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(garbled)
    with pytest.raises(DatasheetError):
        datasheet.dynamics_section(tmp_path)


def test_values_of_a_row_with_settings_keep_them(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "pump_start,slow temp=-40 vdd=1.14,0.139,us,schematic\n"
                    "pump_start,typ temp=105 vdd=1.26,0.104,us,schematic\n")
    values = datasheet.read_values(path)["pump_start"]
    assert [(v.corner, v.sample, v.value, v.at) for v in values] == [
        ("slow", 0, 0.139, "temp=-40 vdd=1.14"), ("typ", 0, 0.104, "temp=105 vdd=1.26")]


@pytest.mark.parametrize("where", ["slow temp=", "slow temp=-40 sample 2", "slow  vdd=1.14"])
def test_garbled_settings_fail(tmp_path, where):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\npump_start,{where},0.1,us,schematic\n")
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.read_values(path)
