"""Tests of the sweep runner's measurements and records."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import sweeps  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from model.temperature import Drift, LockWatch, loss_of_lock, needed_vctrl, ramp, window_exit  # noqa: E402

VOLTS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
KVCO = 100e6


def fit(shift_hz=0.0, corner="typ", **changes):
    """A fit with straight tuning curves, 15 MHz a code, shifted by shift_hz."""
    tuning = {code: [VOLTS, [(2.46e9 - 15e6 * code + shift_hz + KVCO * (v - 0.6)) / 1e9 for v in VOLTS]]
              for code in (3, 4, 5)}
    values = dict(corner=corner, vdd=1.2, ref_period_s=12.5e-9, r_ohm=7.2e3, c1_f=33e-12, c2_f=1.24e-12,
                  pump_volts=[0.3, 0.6, 0.9], pump_up_a=[1e-3] * 3, pump_down_a=[1e-3] * 3,
                  pump_gain_up=1.0, pump_gain_down=1.0, overlap_s=0.4e-9, feedback_delay_s=1e-9, tuning=tuning,
                  codes_vhold_ghz=[(2.46e9 - 15e6 * code + shift_hz) / 1e9 for code in range(32)],
                  tuning_pole_hz=None, tuning_zero_hz=None, phase_ok_window_s=[-0.5e-9, 0.5e-9])
    values.update(changes)
    return Parameters(**values).validate()


# Log figures and search codes

def test_one_figure_reads_exactly_one_finite_line():
    found = sweeps.figures("settling_ns = 512.5\nlock_ppm = -0.25\nnoise\n")
    assert sweeps.one_figure(found, "settling_ns", "log") == 512.5
    assert sweeps.one_figure(found, "lock_ppm", "log") == -0.25
    with pytest.raises(sweeps.SweepError):
        sweeps.one_figure(found, "power_mw", "log")
    with pytest.raises(sweeps.SweepError):
        sweeps.one_figure(sweeps.figures("a = 1\na = 2\n"), "a", "log")
    with pytest.raises(sweeps.SweepError):
        sweeps.one_figure(sweeps.figures("a = nan\n"), "a", "log")


def test_failure_reason_prefers_the_assertion():
    text = "x\nAssertionError: no lock within 12000 cycles\nlogic bench cold-lock: FAILED: a case recorded no time\n"
    assert sweeps.failure_reason(text, 1) == "no lock within 12000 cycles"
    assert sweeps.failure_reason("kelso_bench whole: FAILED: no oscillation\n", 1) == "no oscillation"
    assert "exit 2" in sweeps.failure_reason("nothing useful\n", 2)


LOG = """
 77606.25ns INFO     cocotb.kelso_ctrl   channel 0: N 30, code 18 (nearest at VHOLD 18), lock flag at 72.45 us
155237.50ns INFO     cocotb.kelso_ctrl   channel 1: N 31, code 10 (nearest at VHOLD 11), lock flag at 72.46 us
"""


def test_search_codes_from_a_cold_lock_log():
    assert sweeps.search_codes(LOG) == {30: 18, 31: 10}
    with pytest.raises(sweeps.SweepError):
        sweeps.search_codes(LOG.splitlines()[1])
    with pytest.raises(sweeps.SweepError):
        sweeps.search_codes(LOG + LOG)
    with pytest.raises(sweeps.SweepError):
        sweeps.search_codes("")


# Cold-lock summary

# Limits read from the locked file

LIMITS = """
[[spec]]
name = "static_phase"
max = 37.5
unit = "ps"

[[spec]]
name = "bandwidth"
min = 2.5
max = 5.5
"""


def test_spec_limit_reads_the_named_row_and_bound(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    assert sweeps.spec_limit("static_phase", limits=limits) == 37.5
    assert sweeps.spec_limit("bandwidth", "min", limits=limits) == 2.5
    assert sweeps.spec_limit("bandwidth", "max", limits=limits) == 5.5


@pytest.mark.parametrize("text, name, bound", [
    (LIMITS, "cold_lock", "max"),
    (LIMITS, "static_phase", "min"),
    (LIMITS + '\n[[spec]]\nname = "static_phase"\nmax = 40\n', "static_phase", "max"),
    (LIMITS.replace("max = 37.5", 'max = "37.5"'), "static_phase", "max"),
    (LIMITS.replace("max = 37.5", "max = true"), "static_phase", "max"),
    ("[[spec]\nname = ", "static_phase", "max"),
])
def test_spec_limit_refuses_a_missing_doubled_or_garbled_row(tmp_path, text, name, bound):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(ValueError):
        sweeps.spec_limit(name, bound, limits=limits)


def test_spec_limit_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        sweeps.spec_limit("static_phase", limits=tmp_path / "none.toml")


def test_sweeps_read_each_bound_from_the_locked_limits():
    for row in (sweeps.STATIC_PHASE_ROW, sweeps.COLD_LOCK_ROW, sweeps.LOCK_ROW):
        assert sweeps.spec_limit(row) > 0


def test_cold_lock_summary_known_answer():
    summary = sweeps.cold_lock_summary([72.0, 75.0, None, 101.5, 73.0])
    assert summary == {"seeds": 5, "locked": 4, "within_limit": 3, "median_us": 74.0, "worst_us": 101.5}


@pytest.mark.parametrize("times", [[70.0, 90.0], [90.0, 70.0]])
def test_cold_lock_worst_in_either_order(times):
    summary = sweeps.cold_lock_summary(times)
    assert summary["worst_us"] == 90.0 and summary["median_us"] == 80.0


def test_cold_lock_summary_with_no_seed_locked():
    summary = sweeps.cold_lock_summary([None, None])
    assert summary["locked"] == 0 and summary["worst_us"] is None and summary["median_us"] is None


@pytest.mark.parametrize("times", [[], [float("nan")], [-3.0], ["72.0"], [True], [math.inf]])
def test_cold_lock_summary_refuses_garbled_times(times):
    with pytest.raises(ValueError):
        sweeps.cold_lock_summary(times)


# Pump summary

HEADER = ",".join(sweeps.PUMP_COLUMNS)


def write_summary(path, rows):
    path.write_text("\n".join([HEADER] + rows) + "\n")
    return path


@pytest.mark.parametrize("bounds", [(12.5, 30.25), (30.25, 12.5)])
def test_pump_summary_picks_the_worst_bound_in_either_order(tmp_path, bounds):
    rows = [f"typ,2.40,50,0,-1.5,3.2,{bounds[0]},4.1,2.2", f"slow,2.48,49,1,2.5,6.1,{bounds[1]},7.0,3.3"]
    table, worst = sweeps.read_pump_summary(write_summary(tmp_path / "summary.csv", rows))
    assert len(table) == 2 and worst["abs_mean_plus_3sigma_ps"] == 30.25
    assert worst["corner"] == ("slow" if bounds[1] > bounds[0] else "typ")
    assert table[0]["signed_mean_ps"] == -1.5 and table[0]["values"] == 50
    assert table[1]["failed_samples"] == 1


@pytest.mark.parametrize("rows", [["typ,2.40,50,0,-1.5,3.2,x,4.1,2.2"], ["typ,2.40,50,0,-1.5,3.2"], [],
                                  ["typ,2.40,50,0,-1.5,3.2,nan,4.1,2.2"], ["typ,2.40,50,one,-1.5,3.2,9,4.1,2.2"]])
def test_pump_summary_refuses_garbled_rows(tmp_path, rows):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_pump_summary(write_summary(tmp_path / "summary.csv", rows))


def test_pump_summary_refuses_a_missing_file_or_another_header(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_pump_summary(tmp_path / "none.csv")
    path = tmp_path / "other.csv"
    path.write_text("corner,channel,bound\ntyp,2.40,3.0\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_pump_summary(path)


def write_samples(folder, samples, failed):
    (folder / "static_phase.csv").write_text("\n".join([",".join(sweeps.PUMP_SAMPLE_COLUMNS)] + samples) + "\n")
    (folder / "failed_samples.csv").write_text("\n".join([",".join(sweeps.PUMP_FAILED_COLUMNS)] + failed) + "\n")


def test_pump_samples_keep_every_figure_and_each_failure(tmp_path):
    write_samples(tmp_path, ["typ,1,0.45,-3.5,3.5", "typ,1,0.75,6.25,6.25", "slow,2,0.45,1.0,1.0"],
                  ["slow,32,net charge does not rise with the offset"])
    samples, failed = sweeps.read_pump_samples(tmp_path)
    assert [row["static_phase_signed_ps"] for row in samples] == [-3.5, 6.25, 1.0]
    assert samples[1] == {"corner": "typ", "sample": 1, "vctrl_v": "0.75", "static_phase_signed_ps": 6.25,
                          "static_phase_ps": 6.25}
    assert failed == [{"corner": "slow", "sample": 32, "reason": "net charge does not rise with the offset"}]
    lines = "\n".join(sweeps.pump_lines({"results": [], "samples": samples, "failed": failed}))
    assert "| slow | 32 | net charge does not rise with the offset |" in lines
    assert "| typ | 1 | -3.50 | 6.25 | 6.25 |" in lines
    assert "| slow | 2 | 1.00 | not run | 1.00 |" in lines


@pytest.mark.parametrize("samples, failed", [
    (["typ,1,0.45,x,3.5"], []), (["typ,one,0.45,3.5,3.5"], []), (["typ,1,0.45,nan,3.5"], []),
    (["typ,1,0.45,3.5"], []), ([], ["slow,x,reason"]),
])
def test_pump_samples_refuse_garbled_rows(tmp_path, samples, failed):
    write_samples(tmp_path, samples, failed)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_pump_samples(tmp_path)


def test_pump_samples_refuse_a_missing_file(tmp_path):
    write_samples(tmp_path, [], [])
    (tmp_path / "failed_samples.csv").unlink()
    with pytest.raises(sweeps.SweepError):
        sweeps.read_pump_samples(tmp_path)


# Control window

def test_window_exit_interpolates_the_crossing_on_either_side():
    temperatures = [-40.0, -35.0, -30.0, -25.0]
    assert window_exit(temperatures, [0.6, 0.8, 0.95, 1.0], 0.3, 0.9) == pytest.approx((-31.6666667, "high"))
    assert window_exit(temperatures, [0.6, 0.4, 0.2, 0.1], 0.3, 0.9) == pytest.approx((-32.5, "low"))
    # a falling ramp
    assert window_exit([105.0, 100.0, 95.0], [0.5, 0.35, 0.25], 0.3, 0.9) == pytest.approx((97.5, "low"))


def test_window_exit_stays_inside_starts_outside_or_passes_the_rails():
    assert window_exit([0.0, 5.0, 10.0], [0.5, 0.6, 0.89], 0.3, 0.9) is None
    assert window_exit([0.0, 5.0], [0.95, 0.6], 0.3, 0.9) == (0.0, "high")
    assert window_exit([0.0, 5.0, 10.0], [0.5, 0.6, None], 0.3, 0.9) == (10.0, "rail")


@pytest.mark.parametrize("temperatures, volts", [([0.0, 5.0], [0.5]), ([0.0, 5.0, 2.0], [0.5] * 3),
                                                 ([0.0, float("nan")], [0.5, 0.5]), ([0.0, 5.0], [0.5, math.nan]),
                                                 ([0.0, 5.0], [0.5, "0.6"]), ([0.0], [0.5])])
def test_window_exit_refuses_garbled_input(temperatures, volts):
    with pytest.raises(ValueError):
        window_exit(temperatures, volts, 0.3, 0.9)


# Loss-of-lock rules

def test_count_rule_fires_at_a_slip_of_two_either_way():
    assert loss_of_lock([1, 2, 1, 0, 2, 2], [True] * 6) == (5, "count")
    assert loss_of_lock([1, 0, 1, 0], [True] * 4) == (3, "count")
    # an edge that moves across the reference edge gives 2 then 0: no slip
    assert loss_of_lock([1, 2, 0, 1, 2, 0, 1], [True] * 7) is None


def test_phase_rule_fires_after_four_misses_in_a_row():
    flags = [True, False, False, False, True, False, False, False, False, True]
    assert loss_of_lock([1] * len(flags), flags) == (8, "phase")
    assert loss_of_lock([1] * 4, [False, False, False, True]) is None


@pytest.mark.parametrize("edges, flags", [([1, 1], [True]), ([1, 1.0], [True, True]), ([1, -1], [True, True]),
                                          ([1, 1], [True, None]), ([True, 1], [True, True])])
def test_rules_refuse_garbled_periods(edges, flags):
    with pytest.raises(ValueError):
        loss_of_lock(edges, flags)


def test_lock_watch_reports_each_period():
    watch = LockWatch()
    assert [watch.update(1, True), watch.update(2, True), watch.update(2, True)] == [None, None, "count"]


# Drift between fitted temperatures

def test_drift_interpolates_every_figure_linearly():
    cold = fit(0.0, "cold", r_ohm=7.0e3, phase_ok_window_s=[-0.6e-9, 0.6e-9])
    hot = fit(-40e6, "hot", r_ohm=8.0e3, pump_up_a=[0.8e-3] * 3, phase_ok_window_s=[-0.4e-9, 0.4e-9])
    drift = Drift({105: hot, -40: cold})
    drift.set(32.5)
    assert drift.frequency_hz(4, 0.6) == pytest.approx(2.46e9 - 60e6 - 20e6)
    assert drift.r_ohm == pytest.approx(7.5e3)
    assert drift.pump_up(0.6) == pytest.approx(0.9e-3)
    assert drift.phase_ok_window_s == pytest.approx([-0.5e-9, 0.5e-9])
    assert drift.codes_vhold_ghz[4] == pytest.approx(2.38)
    drift.set(-40)
    assert drift.frequency_hz(4, 0.6) == pytest.approx(2.40e9)
    drift.set(105)
    assert drift.frequency_hz(4, np.array([0.5, 0.7])) == pytest.approx([2.35e9, 2.37e9])


def test_drift_refuses_other_supplies_and_temperatures_outside():
    with pytest.raises(ValueError):
        Drift({-40: fit(), 105: fit(vdd=1.26)})
    with pytest.raises(ValueError):
        Drift({-40: fit()})
    drift = Drift({-40: fit(), 105: fit(-40e6)})
    with pytest.raises(ValueError):
        drift.set(106)


def test_needed_vctrl_follows_the_drift():
    drift = Drift({-40: fit(0.0), 105: fit(-40e6)})
    # code 4 runs at 2.40 GHz at 0.6 V when cold, and 40 MHz slower hot, so 0.4 V more
    assert needed_vctrl(drift, 4, 30, -40) == pytest.approx(0.6, abs=1e-9)
    assert needed_vctrl(drift, 4, 30, 105) == pytest.approx(1.0, abs=1e-9)
    assert needed_vctrl(drift, 4, 30, 32.5) == pytest.approx(0.8, abs=1e-9)


def test_ramp_stays_in_lock_or_fires_past_the_rail():
    print("a 10 MHz drift stays in lock; a 100 MHz drift leaves it past vdd")
    gentle = ramp(Drift({-40: fit(0.0), 105: fit(-10e6)}), 4, 30, -40, 105, 600, lead_cycles=300)
    assert gentle.loss is None and gentle.lost_at is None
    assert gentle.vctrl[-1] == pytest.approx(0.7, abs=0.01)
    steep = ramp(Drift({-40: fit(0.0), 105: fit(-100e6)}), 4, 30, -40, 105, 600, lead_cycles=300)
    # 1.2 V is reached where 0.6 V more is needed, 60 of the 100 MHz, at 47 C. The phase then walks
    # out of the 0.5 ns window before FB has slipped two periods.
    assert steep.loss is not None and steep.loss[1] == "phase"
    assert 47 < steep.lost_at < 60
    assert steep.vctrl[-1] == pytest.approx(1.2, abs=0.02)


# Whole transistor loop

WHOLE_LOG = """[12:00:00] loop: code 18, VCTRL 0.6049 V
preset_code = 18
preset_vctrl_v = 0.6049
start_vctrl_v = 0.6051
applied_step_ns = 0.158
settling_ns = 530.5
final_phase_ps = -3.2
vctrl_excursion_v = 0.012
lock_ppm = 0.08
power_mw = 8.88
loop_cpu_s = 2650
"""


def whole_folders(tmp_path, monkeypatch, log_text):
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    monkeypatch.setattr(sweeps, "RECORDS", tmp_path / "doc" / "sweeps")
    monkeypatch.setattr(sweeps, "BUILD", tmp_path / "build" / "sweeps")
    monkeypatch.setattr(sweeps, "WHOLE_FOLDER", tmp_path / "whole")
    folder = tmp_path / "whole" / "typ"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log_text)
    (folder / "phase_record.csv").write_text("# whole transistor loop (schematic)\ntime_s,error_s\n0,1e-10\n")
    (tmp_path / "make.log").write_text("make: *** [Makefile:40: loop] Error 1\n")


def test_whole_result_reads_the_figures_and_keeps_the_phase_record(tmp_path, monkeypatch):
    whole_folders(tmp_path, monkeypatch, WHOLE_LOG)
    result = sweeps.whole_result("typ", {"exit": 0, "log": "make.log"})
    assert result["lock_ppm"] == 0.08 and result["settling_ns"] == 530.5 and result["preset_code"] == 18
    assert result["phase_record"] == "doc/sweeps/whole_typ_2.40_phase.csv"
    assert (tmp_path / "doc" / "sweeps" / "whole_typ_2.40_phase.csv").read_text().startswith("# whole")


@pytest.mark.parametrize("log_text, exit_code", [(WHOLE_LOG.replace("lock_ppm = 0.08\n", ""), 0),
                                                 (WHOLE_LOG + "lock_ppm = 0.09\n", 0),
                                                 (WHOLE_LOG + "kelso_bench whole: FAILED: no oscillation\n", 1)])
def test_whole_result_refuses_a_failed_or_garbled_run(tmp_path, monkeypatch, log_text, exit_code):
    whole_folders(tmp_path, monkeypatch, log_text)
    with pytest.raises(sweeps.SweepError) as error:
        sweeps.whole_result("typ", {"exit": exit_code, "log": "make.log"})
    if exit_code:
        assert "no oscillation" in str(error.value)


# Records and report

def test_records_and_report(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "RECORDS", tmp_path / "sweeps")
    monkeypatch.setattr(sweeps, "REPORT", tmp_path / "sweeps.md")
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    (tmp_path / "sweeps").mkdir()
    assert sweeps.read_record("whole") is None
    record = {"generator": "benches/sweeps.py cold-lock", "status": "passed", "summary": "every seed locked",
              "source": "logic around the model", "runs": [
                  {"command": "x", "revision": "commit abc", "started": "now", "wall_s": 1.0, "cpu_s": 2.0,
                   "exit": 0}],
              "results": [{"corner": "typ", "fit": "f", "fit_origin": "model at typ", "seeds": 2, "locked": 2,
                           "within_limit": 2, "median_us": 73.0, "worst_us": 74.0, "unseeded_us": 72.9,
                           "seed_results": []}]}
    sweeps.record_path("cold-lock").write_text(json.dumps(record))
    assert sweeps.report()
    text = (tmp_path / "sweeps.md").read_text()
    assert text.splitlines()[2].startswith("`benches/sweeps.py report` wrote this file")
    assert "| typ | 2 of 2 | 2 | 73.00 | 74.00 | 72.90 | model at typ |" in text
    assert text.count("Not run.") == 3

    # the other sections, with a failed corner and a channel not run
    run = record["runs"]
    figures = {"preset_code": 18.0, "start_vctrl_v": 0.605, "applied_step_ns": 0.158, "settling_ns": 530.0,
               "final_phase_ps": -3.2, "lock_ppm": 12.5, "power_mw": 8.88, "loop_cpu_s": 2650.0}
    whole = {"generator": "benches/sweeps.py whole", "status": "failed", "summary": "s", "runs": run, "results": [
        {"corner": "typ", "channel_ghz": "2.40", **figures}, {"corner": "typ", "channel_ghz": "2.48", "not_run": "r"},
        {"corner": "slow", "channel_ghz": "2.40", "failure": "no oscillation"}]}
    pump = {"generator": "benches/sweeps.py pump-seeds", "status": "passed", "summary": "s", "runs": run,
            "results": [{"corner": "typ", "vctrl_v": "both", "values": 100, "failed_samples": 0,
                         "signed_mean_ps": -1.0,
                         "signed_sigma_ps": 2.0, "abs_mean_plus_3sigma_ps": 7.0}]}
    sweeps.record_path("whole").write_text(json.dumps(whole))
    sweeps.record_path("pump-seeds").write_text(json.dumps(pump))
    assert sweeps.report()
    text = (tmp_path / "sweeps.md").read_text()
    assert "| typ | 2.40 | 18, 0.605 | 0.158 | 530 | -3.2 | 12.500 | 8.88 | over 10 ppm |" in text
    assert "| slow | 2.40 |" in text and "failed: no oscillation" in text
    assert "| typ | both | 100 | 0 | -1.00 | 2.00 | 7.00 |" in text
    assert text.count("Not run.") == 1

    # a garbled record is written down and fails the report
    sweeps.record_path("temperature").write_text("{not json")
    assert not sweeps.report()
    assert "cannot be read" in (tmp_path / "sweeps.md").read_text()


@pytest.mark.parametrize("change", [{"generator": "someone"}, {"status": "fine"}, {"runs": {}},
                                    {"runs": [{"command": "x"}]}])
def test_read_record_refuses_garbled_records(tmp_path, monkeypatch, change):
    monkeypatch.setattr(sweeps, "RECORDS", tmp_path)
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    record = {"generator": "benches/sweeps.py whole", "status": "failed", "summary": "", "runs": [], "results": []}
    record.update(change)
    sweeps.record_path("whole").write_text(json.dumps(record))
    with pytest.raises(sweeps.SweepError):
        sweeps.read_record("whole")
    del record["summary"]
    sweeps.record_path("whole").write_text(json.dumps(record))
    with pytest.raises(sweeps.SweepError):
        sweeps.read_record("whole")


def test_existing_pump_run_reads_its_command_and_cpu(tmp_path):
    import subprocess
    folder = tmp_path / "build" / "pump_seeds"
    (folder / "typ" / "spec" / "pump" / "typ_sample_1").mkdir(parents=True)
    (folder / "typ" / "spec" / "pump" / "typ_sample_1" / "command.log.cmd").write_text("x\n")
    (folder / "static_phase_summary.csv").write_text("corner\n")
    (folder / "run.log").write_text("command: benches/pump_seeds.py --cores 5\n"
                                    "typ: 157 s of CPU a sample, 2.19 CPU-hours\n"
                                    "slow: 160 s of CPU a sample, 0.50 CPU-hours\n"
                                    "typ: 157 s of CPU a sample, 2.19 CPU-hours\n")
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q",
                    "--allow-empty", "-m", "t"], check=True)
    facts = sweeps.existing_pump_run(tmp_path)
    assert facts["cpu_s"] == pytest.approx(3600 * 2.69)
    assert facts["command"].startswith("benches/pump_seeds.py --cores 5")
    assert facts["exit"] == 0 and facts["wall_s"] >= 0


def test_existing_pump_run_refuses_a_log_without_cpu(tmp_path):
    folder = tmp_path / "build" / "pump_seeds"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("command: benches/pump_seeds.py\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.existing_pump_run(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(sweeps.SweepError):
        sweeps.existing_pump_run(tmp_path)


def test_run_command_gives_each_child_its_own_cpu_and_exit(tmp_path, monkeypatch):
    import sys as system
    from concurrent.futures import ThreadPoolExecutor
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    busy = [system.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"]
    idle = [system.executable, "-c", "import time, sys\ntime.sleep(0.4)\nsys.exit(3)"]
    with ThreadPoolExecutor(2) as pool:
        first = pool.submit(sweeps.run_command, busy, tmp_path / "busy.log")
        second = pool.submit(sweeps.run_command, idle, tmp_path / "idle.log")
        busy_facts, idle_facts = first.result(), second.result()
    assert busy_facts["exit"] == 0 and busy_facts["cpu_s"] >= 0.35
    assert idle_facts["exit"] == 3 and idle_facts["cpu_s"] < 0.2


def test_load_fit_takes_a_written_fit_whatever_the_rows_gave(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    written = tmp_path / "fit.json"
    written.write_text((ROOT / "tests/cases/fit_typ.json").read_text())
    assert sweeps.load_fit({"fit": "fit.json", "exit": 1, "log": "fit.log"}).corner == "typ"
    with pytest.raises(sweeps.SweepError):
        sweeps.load_fit({"fit": "missing.json", "exit": 1, "log": "fit.log"})
    (tmp_path / "garbled.json").write_text("{not json")
    with pytest.raises(sweeps.SweepError):
        sweeps.load_fit({"fit": "garbled.json", "exit": 0, "log": "fit.log"})
