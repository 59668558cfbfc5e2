"""Tests of the bench script's figures and file handling."""

import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from kelso import common, oscillator, whole  # noqa: E402
from kelso import spice  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

VDD = 1.2


def linear_table(step_ghz=0.015, kvco_ghz=0.1, top=2.6, narrow=None):
    """f = top - code * step + kvco * (v - vhold); one code may tune over three quarters of the range."""
    table = {}
    for code in range(common.CODES):
        gain = kvco_ghz * (0.75 if code == narrow else 1.0)
        for v in common.window(VDD):
            table[(code, v)] = top - code * step_ghz + gain * (v - VDD / 2)
    return table


def test_bank_figures_of_a_linear_bank():
    figures = oscillator.bank_figures(linear_table(), VDD)
    # the window spans 0.6 V, so each code tunes 60 MHz against a 15 MHz step: overlap (60 - 15) / 15
    assert figures["overlap_pct"] == pytest.approx(300.0)
    assert figures["top_ghz"] == pytest.approx(2.6 + 0.03)
    assert figures["bottom_ghz"] == pytest.approx(2.6 - 31 * 0.015 - 0.03)
    assert figures["largest_step_mhz"] == pytest.approx(15.0)


@pytest.mark.parametrize("narrow", [3, 27])
def test_bank_overlap_finds_the_worst_code_anywhere(narrow):
    figures = oscillator.bank_figures(linear_table(narrow=narrow), VDD)
    # a code tuning 45 MHz: each pair with it spans 37.5 MHz against an end step of 15 + 7.5 MHz
    assert figures["overlap_pct"] == pytest.approx(100 * 0.0375 / 0.0225)


def test_bank_figures_refuse_codes_out_of_order():
    table = linear_table(step_ghz=-0.015)
    with pytest.raises(SimulationError):
        oscillator.bank_figures(table, VDD)


def reduced(table):
    """The points that the oscillator bench runs."""
    return {point: table[point] for point in oscillator.oscillator_points(VDD)}


def test_bank_figures_need_only_the_ends_and_the_centre_codes():
    figures = oscillator.bank_figures(reduced(linear_table()), VDD)
    assert figures["overlap_pct"] == pytest.approx(300.0)
    assert figures["code0_margin_steps"] == pytest.approx((2.6 - 2.48) / 0.015)
    assert figures["code31_margin_steps"] == pytest.approx((2.40 - (2.6 - 31 * 0.015)) / 0.015)


def test_bank_figures_refuse_a_missing_end():
    table = reduced(linear_table())
    del table[(12, VDD - 0.3)]
    with pytest.raises(KeyError):
        oscillator.bank_figures(table, VDD)


@pytest.mark.parametrize("end", [0.3, VDD - 0.3])
def test_bank_overlap_takes_the_larger_end_step(end):
    table = reduced(linear_table())
    # code 9 sits 5 MHz lower at one end only, so its step from code 8 is 20 MHz there
    table[(9, end)] -= 0.005
    figures = oscillator.bank_figures(table, VDD)
    overlap = (table[(9, VDD - 0.3)] - table[(8, 0.3)]) / 0.020
    assert figures["overlap_pct"] == pytest.approx(100 * overlap)
    assert figures["largest_step_mhz"] == pytest.approx(20.0)


def test_half_window_slopes_split_at_the_centre():
    table = linear_table(kvco_ghz=0.12)
    centre = VDD / 2
    table[(5, VDD - 0.3)] = table[(5, centre)] + 0.003
    lower, upper = oscillator.half_window_slopes(table, VDD, 5)
    assert lower == pytest.approx(120.0)
    # 3 MHz over the upper 0.3 V
    assert upper == pytest.approx(10.0)


def test_set_params_changes_only_named_values():
    deck = "* t\n.param code=16 vctrl_set=0.6\n.param recode=3\nv1 a 0 {code}\n"
    text = spice.set_params(deck, {"code": 7})
    assert ".param code=7 vctrl_set=0.6" in text
    assert ".param recode=3" in text


def test_set_params_refuses_an_unknown_name():
    with pytest.raises(SimulationError):
        spice.set_params("* t\n.param code=1\n", {"vctrl": 0.3})


def test_cell_text_swaps_one_cell():
    netlist = ".subckt a x y\nr1 x y 1\n.ends a\n.subckt b x y\nr1 x y 2\n.ends b\n"
    text = spice.cell_text(netlist, {"b": ".subckt b x y\nc1 x y 1p\n.ends b\n"})
    assert "r1 x y 1" in text and "c1 x y 1p" in text and "r1 x y 2" not in text
    with pytest.raises(SimulationError):
        spice.cell_text(netlist, {"c": ".subckt c\n.ends c\n"})


def test_environment_reports_what_is_missing(tmp_path):
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        spice.Environment({"SIGNOFF_NETLIST": "x", "SIGNOFF_DIR": str(tmp_path),
                           "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "typ"})
    header = tmp_path / "h.spice"
    header.write_text("* h\n")
    with pytest.raises(SimulationError, match="not a number"):
        spice.Environment({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "typ", "SIGNOFF_CORNER": "typ"})


def write_raw(path, names, rows, points=None):
    header = ["Title: t", "Date: d", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode()
    blob += b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(blob)


def test_read_raw_gives_columns(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [(0.0, 1.0), (1e-9, 2.0), (2e-9, 3.0)])
    waves = spice.read_raw(path)
    assert waves["time"][-1] == 2e-9
    assert list(waves["v(a)"]) == [1.0, 2.0, 3.0]


def test_read_raw_refuses_a_truncated_file(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [(0.0, 1.0), (1e-9, 2.0)], points=5)
    with pytest.raises(SimulationError, match="truncated"):
        spice.read_raw(path)


def test_read_raw_refuses_text_and_missing_files(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: t\nValues:\n0 0\n")
    with pytest.raises(SimulationError):
        spice.read_raw(path)
    with pytest.raises(SimulationError):
        spice.read_raw(tmp_path / "none.raw")


def test_run_cost_reads_the_statistics(tmp_path):
    (tmp_path / "run.log").write_text("Transient timepoints = 1200\nTotal analysis time (seconds) = 3.6\n")
    assert whole.run_cost(tmp_path) == (1200, 3.6)
    (tmp_path / "run.log").write_text("nothing here\n")
    with pytest.raises(SimulationError):
        whole.run_cost(tmp_path)


class FakeEnvironment:
    def __init__(self, folder):
        self.folder = folder
        self.vdd = 1.2


def square_raw(path, fb_delay, fb_period, stop=80e-9):
    """A raw file with REF at 5 ns plus a 40 ps buffer delay and FB from fb_delay."""
    time = np.arange(0.0, stop, 5e-12)
    ref = np.where(((time - 5.04e-9) % 12.5e-9 < 6.25e-9) & (time > 5.04e-9), 1.2, 0.0)
    fb = np.where(((time - fb_delay) % fb_period < fb_period / 2) & (time > fb_delay), 1.2, 0.0)
    rows = list(zip(time, ref, fb, np.full(time.size, 0.6), np.zeros(time.size), np.full(time.size, -1e-3)))
    write_raw(path, ["time", "v(ref)", "v(fb)", "v(vctrl)", "v(phase_ok)", "i(vsupply)"], rows)


def test_phase_run_retries_a_failed_operating_point(tmp_path, monkeypatch):
    calls = []

    def fake_run(env, folder, deck, params, label=None, log=print):
        calls.append(float(params["vctrl_preset"]))
        if len(calls) == 1:
            raise SimulationError("loop.sp failed: Error: Transient op failed, timestep too small")
        folder.mkdir(parents=True)
        square_raw(folder / "loop.raw", fb_delay=8.3e-9, fb_period=12.5e-9)
        return {}, 1.0

    monkeypatch.setattr(whole, "run", fake_run)
    result = whole.phase_run(FakeEnvironment(tmp_path), {"vctrl_preset": "0.55"}, "phase", "phase run")
    vctrl, period, following, buffer_delay = result
    assert calls == pytest.approx([0.55, 0.555])
    assert vctrl == pytest.approx(0.555)
    assert period == pytest.approx(12.5e-9, rel=1e-4)
    # first FB edge at least 2 ns after the 30 ns release: 8.3 + 2 * 12.5 = 33.3 ns
    assert following == pytest.approx(33.3e-9, abs=10e-12)
    assert buffer_delay == pytest.approx(0.04e-9, abs=10e-12)


def test_phase_run_gives_none_when_every_preset_fails(tmp_path, monkeypatch):
    def fake_run(env, folder, deck, params, label=None, log=print):
        raise SimulationError("loop.sp failed: Error: The operating point could not be simulated")

    monkeypatch.setattr(whole, "run", fake_run)
    assert whole.phase_run(FakeEnvironment(tmp_path), {"vctrl_preset": "0.6"}, "p", "p") is None


def test_phase_run_passes_other_failures_on(tmp_path, monkeypatch):
    def fake_run(env, folder, deck, params, label=None, log=print):
        raise SimulationError("loop.sp failed: exit -11")

    monkeypatch.setattr(whole, "run", fake_run)
    with pytest.raises(SimulationError, match="exit -11"):
        whole.phase_run(FakeEnvironment(tmp_path), {"vctrl_preset": "0.6"}, "p", "p")


def test_phase_record_reads_back_with_its_start(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from model import compare
    times = np.arange(20) * 12.5e-9
    errors = 0.15e-9 * np.exp(-np.arange(20) / 5.0)
    path = tmp_path / "record.csv"
    whole.write_record(path, times, errors, {"corner": "typ", "code": 17, "vctrl": "0.59200", "divide": 30})
    read_times, read_errors = compare.read_record(path)
    assert read_times == pytest.approx(times, abs=1e-15)
    assert read_errors == pytest.approx(errors, rel=1e-6)
    assert compare.record_header(path) == {"corner": "typ", "code": "17", "vctrl": "0.59200", "divide": "30"}


def test_oscillator_runs_a_point_once_for_two_callers(monkeypatch):
    calls = []
    gate = __import__("threading").Barrier(2)

    def fake_run(self, code, vctrl):
        calls.append((code, vctrl))
        return 2.4 + 0.01 * code + vctrl

    monkeypatch.setattr(common.Oscillator, "_run", fake_run)
    shared = common.Oscillator(env=None)

    def ask(code):
        gate.wait()
        return shared.frequency(code, 0.6)

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(ask, [3, 3]))
    assert results == [pytest.approx(3.03), pytest.approx(3.03)]
    assert calls == [(3, 0.6)]
    # a different point, or the same code at another VCTRL, is a new run
    assert shared.frequency(4, 0.6) == pytest.approx(3.04)
    assert shared.frequency(3, 0.7) == pytest.approx(3.13)
    assert len(calls) == 3


def test_oscillator_passes_a_failed_run_to_every_caller(monkeypatch):
    def failing(self, code, vctrl):
        raise SimulationError("no oscillation")

    monkeypatch.setattr(common.Oscillator, "_run", failing)
    shared = common.Oscillator(env=None)
    for _ in range(2):
        with pytest.raises(SimulationError, match="no oscillation"):
            shared.frequency(5, 0.3)


def test_views_name_the_extracted_blocks():
    from kelso.spice import views
    assert views("* The cells\n.subckt pump a b\n.ends\n") == "from the schematic"
    text = "* The cells\n* bank, extracted by Magic\n.subckt bank outp outn\n.ends bank\n"
    assert views(text) == "from the schematic with the extracted bank"
