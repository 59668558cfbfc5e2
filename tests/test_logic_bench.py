"""Tests of the logic bench's figures and result files."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "logic"))
import bench  # noqa: E402
import plant  # noqa: E402
from measures import last_rise, longest_run, settle_time, visited_codes  # noqa: E402

PERIOD = 12.5e-9


def edges_with_error(ppm_list):
    """FB edges whose successive periods are off by the given ppm."""
    times = [0.0]
    for ppm in ppm_list:
        times.append(times[-1] + PERIOD * (1 + ppm * 1e-6))
    return times


# Settling

def test_settle_time_is_the_end_of_the_last_period_outside_the_band():
    edges = edges_with_error([50.0] * 20 + [4.0] * 300)
    print("20 periods at 50 ppm, then 300 at 4 ppm")
    assert settle_time(edges, PERIOD, 0.0) == pytest.approx(edges[20])


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_sees_either_sign(sign):
    edges = edges_with_error([4.0] * 100 + [sign * 11.0] + [0.0] * 250)
    assert settle_time(edges, PERIOD, 0.0) == pytest.approx(edges[101])
    # a period before the start time does not count
    assert settle_time(edges, PERIOD, edges[102]) == pytest.approx(edges[102])


def test_settle_time_is_none_while_the_end_is_outside():
    edges = edges_with_error([0.0] * 300 + [20.0] * 5)
    assert settle_time(edges, PERIOD, 0.0) is None
    assert settle_time(edges_with_error([0.0] * 50), PERIOD, 0.0) is None


@pytest.mark.parametrize("edges", [[0.0, 1e-8, float("nan")], [0.0, 2e-8, 1e-8], [[0.0, 1.0]]])
def test_settle_time_refuses_garbled_edges(edges):
    with pytest.raises(ValueError):
        settle_time(edges, PERIOD, 0.0)


# Lock flag and search records

def test_last_rise():
    assert last_rise([False, True, False, True, True]) == 3
    assert last_rise([True, True]) == 0
    assert last_rise([True, False]) is None
    assert last_rise([]) is None


@pytest.mark.parametrize("flags, expected", [([True, True, False, True, True, True, False], 3),
                                              ([True, True, True, False, True, True], 3),
                                              ([False, False], 0), ([], 0)])
def test_longest_run(flags, expected):
    assert longest_run(flags) == expected


@pytest.mark.parametrize("flags", [[1, 0, 1], [[True, False]], ["yes"]])
def test_longest_run_refuses_garbled_flags(flags):
    with pytest.raises(ValueError):
        longest_run(flags)


def test_visited_codes_follow_the_counting_state_and_ratio():
    states = [5, 6, 6, 5, 6, 6, 6, 7]
    banks = [16, 16, 16, 8, 8, 8, 12, 12]
    ratios = [14, 14, 14, 14, 14, 15, 15, 15]
    assert visited_codes(states, banks, ratios, 14, 6) == [16, 8]
    assert visited_codes(states, banks, ratios, 15, 6) == [8, 12]


# Result files

def results_file(tmp_path, body):
    path = tmp_path / "results.xml"
    path.write_text(f'<testsuites name="results"><testsuite name="all">{body}</testsuite></testsuites>')
    return path


def test_results_count_failures_and_errors(tmp_path):
    path = results_file(tmp_path, '<testcase name="a"/><testcase name="b"><failure/></testcase>'
                                  '<testcase name="c"><error/></testcase>')
    assert bench.read_results(path, ["a", "b", "c"]) == 2
    assert bench.read_results(path, ["a"]) == 0


@pytest.mark.parametrize("body", ['<testcase name="a"/>', '<testcase name="a"/><testcase name="b"><skipped/></testcase>'])
def test_results_with_a_case_not_run_fail(tmp_path, body):
    with pytest.raises(bench.BenchError):
        bench.read_results(results_file(tmp_path, body), ["a", "b"])


def test_results_missing_or_garbled_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_results(tmp_path / "none.xml", ["a"])
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(bench.BenchError):
        bench.read_results(garbled, ["a"])


def test_unknown_bits():
    text = "reset test, reset held: 2 unknown output bits\nunknown output bits: 3\n"
    assert bench.unknown_bits(text) == 3
    with pytest.raises(bench.BenchError):
        bench.unknown_bits("reset test, reset held: 0 unknown output bits\n")
    with pytest.raises(bench.BenchError):
        bench.unknown_bits("unknown output bits: 0\nunknown output bits: 0\n")
    with pytest.raises(bench.BenchError):
        bench.unknown_bits("unknown output bits: x\n")


def test_cases_are_found():
    names = bench.case_names()
    print("cases:", ", ".join(names))
    assert "cold_lock_channel0" in names and "target_outside_bank" in names


def test_a_missing_simulator_fails_with_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["all"]) == 1
    assert "=" not in capsys.readouterr().out


def test_a_missing_fit_fails(tmp_path, capsys):
    assert bench.main(["cold-lock", "--fit", str(tmp_path / "none.json")]) == 1
    assert "=" not in capsys.readouterr().out


def test_a_garbled_fit_fails(tmp_path, capsys):
    fit = tmp_path / "fit.json"
    fit.write_text('{"corner": "typ"}')
    assert bench.main(["cold-lock", "--fit", str(fit)]) == 1
    assert "=" not in capsys.readouterr().out


# Plant helpers

def linear_fit():
    """A bank of 13 MHz steps from 2.60 GHz at VHOLD, 100 MHz/V."""
    from model.parameters import Parameters

    volts = [0.3, 0.45, 0.6, 0.75, 0.9]
    tuning = {code: [volts, [2.60 - 0.013 * code + 0.1 * (v - 0.6) for v in volts]] for code in range(32)}
    return Parameters(corner="typ", vdd=1.2, ref_period_s=12.5e-9, r_ohm=7.2e3, c1_f=33e-12, c2_f=1.2e-12,
                      pump_volts=[0.3, 0.9], pump_up_a=[1e-3] * 2, pump_down_a=[1e-3] * 2, pump_gain_up=1.0,
                      pump_gain_down=1.0, overlap_s=0.4e-9,
                      feedback_delay_s=1e-9, tuning=tuning, codes_vhold_ghz=None, tuning_pole_hz=None,
                      tuning_zero_hz=None, phase_ok_window_s=[-0.5e-9, 0.5e-9]).validate()


def test_adjusted_fit_scales_each_code_and_adds_the_offset():
    from plant import Adjusted

    base = linear_fit()
    scale = [1.0] * 32
    scale[15] = 1.01
    params = Adjusted(base, scale)
    assert params.frequency_hz(15, 0.6) == pytest.approx(1.01 * 2.405e9)
    assert params.frequency_hz(14, 0.5) == pytest.approx(2.408e9)
    params.offset_hz = 2e6
    assert params.frequency_hz(15, 0.6) == pytest.approx(1.01 * 2.405e9 + 2e6)
    assert params.r_ohm == base.r_ohm


@pytest.mark.parametrize("offset_hz, divide, expected", [(0.0, 30, 15), (-4e6, 30, 15), (-8e6, 30, 15),
                                                          (8e6, 30, 16), (0.0, 31, 9), (-6e6, 31, 9)])
def test_nearest_code_at_vhold(offset_hz, divide, expected):
    from plant import Adjusted, nearest_code

    # 2.40 GHz lies 5 MHz below code 15 (2.405) and 8 MHz above code 16 (2.392)
    params = Adjusted(linear_fit())
    params.offset_hz = offset_hz
    print(f"offset {offset_hz / 1e6:+.0f} MHz, N {divide}: code {nearest_code(params, divide)}")
    assert nearest_code(params, divide) == expected


@pytest.mark.parametrize("steps", [0.3, -0.3])
def test_fit_shifted_to_code_zero(steps):
    from plant import Adjusted, nearest_code, shifted_to_code_zero

    # Code 0 runs at 2.60 GHz and code 1 at 2.587 GHz at VHOLD
    base = Adjusted(linear_fit())
    moved, step = shifted_to_code_zero(base, 31, steps)
    print(f"{steps:+.1f} of a step: code 0 at {moved.frequency_hz(0, 0.6) / 1e9:.6f} GHz")
    assert step == pytest.approx(13e6)
    assert moved.frequency_hz(0, 0.6) == pytest.approx(2.48e9 + steps * 13e6)
    assert moved.frequency_hz(1, 0.6) == pytest.approx(2.48e9 + (steps - 1) * 13e6)
    assert nearest_code(moved, 31) == 0
    assert base.offset_hz == 0.0


def test_fit_shifted_to_code_zero_refuses_a_reversed_bank():
    from plant import Adjusted, shifted_to_code_zero

    reversed_bank = Adjusted(linear_fit(), [1.0] + [1.1] * 31)
    with pytest.raises(ValueError):
        shifted_to_code_zero(reversed_bank, 31, 0.3)


def test_listed_miss_is_reported_but_not_counted(tmp_path):
    path = results_file(tmp_path, '<testcase name="a"><failure/></testcase><testcase name="b"><failure/></testcase>'
                                  '<testcase name="c"/>')
    assert bench.read_results(path, ["a", "b", "c"], {"b": "a known miss"}) == 1
    assert bench.read_results(path, ["a", "b", "c"], {"c": "a miss that passes"}) == 2


# Lock count

def test_lock_count_is_read_from_the_design(tmp_path):
    design = tmp_path / "ctrl.sv"
    design.write_text("    localparam int HOP_LOCK_CYCLES = 64;\n    localparam int LOCK_CYCLES = 700;\n")
    assert plant.lock_cycles(design) == 700
    assert plant.lock_cycles() > 64


@pytest.mark.parametrize("text", ["localparam int LOCK_CYCLES = ;\n",
                                  "localparam int LOCK_CYCLES = 5;\nlocalparam int LOCK_CYCLES = 6;\n", ""])
def test_lock_count_missing_or_twice_fails(tmp_path, text):
    design = tmp_path / "ctrl.sv"
    design.write_text(text)
    with pytest.raises(RuntimeError):
        plant.lock_cycles(design)


def test_window_cases_on_the_slow_fit_exist():
    names = bench.case_names()
    assert set(bench.WINDOW_CASES) <= set(names)
    assert bench.SLOW_FIT.is_file()
