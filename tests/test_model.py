"""Tests of the loop model."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import linear, loop  # noqa: E402
from model.loop import _Segment  # noqa: E402
from model.parameters import Parameters  # noqa: E402

VOLTS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]


def linear_tuning(codes, kvco_hz=100e6, top_ghz=2.46, step_ghz=0.015):
    return {code: [VOLTS, [top_ghz - step_ghz * code + kvco_hz / 1e9 * (v - 0.6) for v in VOLTS]]
            for code in codes}


def parameters(**changes):
    values = dict(corner="typ", vdd=1.2, ref_period_s=12.5e-9, r_ohm=7.2e3, c1_f=33e-12, c2_f=1.24e-12,
                  pump_volts=[0.3, 0.6, 0.9], pump_up_a=[1e-3] * 3, pump_down_a=[1e-3] * 3,
                  pump_gain_up=1.0, pump_gain_down=1.0, overlap_s=0.4e-9, feedback_delay_s=1e-9,
                  tuning=linear_tuning((3, 4, 5)),
                  codes_vhold_ghz=[2.46 - 0.015 * code for code in range(32)],
                  tuning_pole_hz=None, tuning_zero_hz=None, phase_ok_window_s=[-0.8e-9, 0.8e-9])
    values.update(changes)
    return Parameters(**values).validate()


def third_order_crossover(icp, kvco, divide, r, c1, c2):
    """Unity gain of Icp Kvco (1 + s R C1) / (N s^2 (C1 + C2) (1 + s R Cs)), from its cubic in w^2."""
    k = icp * kvco / (divide * (c1 + c2))
    a, b = r * c1, r * c1 * c2 / (c1 + c2)
    # x^2 (1 + b^2 x) = k^2 (1 + a^2 x), with x = w^2
    roots = np.roots([b ** 2, 1.0, -(k * a) ** 2, -k ** 2])
    x = max(r.real for r in roots if abs(r.imag) < 1e-9 * abs(r) and r.real > 0)
    return math.sqrt(x) / (2 * math.pi)


# Linear loop gain

def test_loop_gain_matches_the_third_order_closed_form():
    params = parameters()
    print("closed form: crossover and margin with no sampling and no delay")
    crossover, margin = linear.loop_gain(params, 4, 30, 0.6, sampling=False, delay=False)
    expected = third_order_crossover(1e-3, 100e6, 30, 7.2e3, 33e-12, 1.24e-12)
    omega = 2 * math.pi * expected
    series = 33e-12 * 1.24e-12 / (33e-12 + 1.24e-12)
    expected_margin = math.degrees(math.atan(omega * 7.2e3 * 33e-12) - math.atan(omega * 7.2e3 * series))
    assert crossover == pytest.approx(expected, rel=1e-6)
    assert margin == pytest.approx(expected_margin, abs=1e-4)

    # Icp R Kvco / (2 pi N) is the crossover to within the filter's pole and zero
    assert crossover == pytest.approx(1e-3 * 7.2e3 * 100e6 / (2 * math.pi * 30), rel=0.06)
    assert 3.4e6 < crossover < 4.0e6 and 67 < margin < 70


def test_loop_gain_scales_with_pump_and_ratio():
    base, _ = linear.loop_gain(parameters(), 4, 30, 0.6)
    doubled, _ = linear.loop_gain(parameters(pump_up_a=[2e-3] * 3, pump_down_a=[2e-3] * 3), 4, 30, 0.6)
    slower, _ = linear.loop_gain(parameters(), 4, 60, 0.6)
    assert 1.7 < doubled / base < 2.1
    assert 0.45 < slower / base < 0.6


def test_sampling_delay_and_tuning_port_each_cost_their_phase():
    params = parameters()
    crossover, plain = linear.loop_gain(params, 4, 30, 0.6, sampling=False, delay=False)
    _, delayed = linear.loop_gain(params, 4, 30, 0.6, sampling=False, delay=True)
    assert plain - delayed == pytest.approx(360 * crossover * 1e-9, rel=1e-6)
    sampled_crossover, sampled = linear.loop_gain(params, 4, 30, 0.6, sampling=True, delay=False)
    lag = 180 * sampled_crossover * 12.5e-9
    filter_phase = plain - float(linear.phase(params, sampled_crossover, False, False)) - 180
    assert plain - sampled == pytest.approx(lag - filter_phase, abs=0.05)
    assert 7 < lag < 9

    # lagging pole-zero, pole at 18 MHz and zero at 21.5 MHz
    ported = parameters(tuning_pole_hz=18e6, tuning_zero_hz=21.5e6)
    port_crossover, port_margin = linear.loop_gain(ported, 4, 30, 0.6, sampling=False, delay=False)
    cost = math.degrees(math.atan(port_crossover / 18e6) - math.atan(port_crossover / 21.5e6))
    assert cost > 1.0
    closed = third_order_crossover(1e-3, 100e6, 30, 7.2e3, 33e-12, 1.24e-12)
    assert port_crossover < closed
    assert plain - port_margin == pytest.approx(cost, abs=0.2)


def test_pump_gain_scales_each_half_of_the_loop_gain():
    full = parameters(pump_up_a=[1e-3] * 3, pump_down_a=[0.8e-3] * 3)
    reduced = parameters(pump_up_a=[1e-3] * 3, pump_down_a=[0.8e-3] * 3, pump_gain_up=0.9, pump_gain_down=0.6)
    hertz = [1e6, 3e6, 10e6]
    ratio = linear.magnitude(reduced, 4, 30, 0.6, hertz) / linear.magnitude(full, 4, 30, 0.6, hertz)
    # (0.9 x 1.0 + 0.6 x 0.8) / (1.0 + 0.8)
    assert ratio == pytest.approx([0.69 / 0.9] * 3, rel=1e-12)


def test_closed_loop_of_a_second_order_loop_matches_its_closed_form():
    # With C2 a million times under C1 the loop is K (1 + s / wz) / s^2, so the closed loop has
    # wn^2 = K and 2 zeta wn = K / wz, whose -3 dB point and peak are known.
    icp, kvco, divide, r, c1 = 1e-3, 100e6, 30, 7.2e3, 33e-12
    params = parameters(c2_f=c1 * 1e-6)
    gain = icp * kvco / (divide * c1 * (1 + 1e-6))
    natural = math.sqrt(gain)
    damping = r * c1 * natural / 2
    spread = 1 + 2 * damping ** 2
    corner = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    x = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    peak = 10 * math.log10((1 + 4 * damping ** 2 * x) / ((1 - x) ** 2 + 4 * damping ** 2 * x))
    print(f"closed loop: wn {natural / 2 / math.pi / 1e6:.3f} MHz, zeta {damping:.3f}, "
          f"-3 dB at {corner / 1e6:.3f} MHz, {peak:.3f} dB of peaking")

    bandwidth, peaking = linear.closed_loop(params, 4, divide, 0.6, sampling=False, delay=False)
    assert bandwidth == pytest.approx(corner, rel=1e-4)
    assert peaking == pytest.approx(peak, abs=1e-4)

    # the crossover lies below the closed-loop corner, and sampling and delay raise the peak
    crossover, _ = linear.loop_gain(params, 4, divide, 0.6, sampling=False, delay=False)
    assert crossover < bandwidth
    _, delayed = linear.closed_loop(params, 4, divide, 0.6)
    assert delayed > peaking + 0.1


def test_closed_loop_with_more_damping_peaks_less():
    light = linear.closed_loop(parameters(r_ohm=4e3), 4, 30, 0.6, sampling=False, delay=False)
    heavy = linear.closed_loop(parameters(r_ohm=12e3), 4, 30, 0.6, sampling=False, delay=False)
    assert light[1] > heavy[1] > 0


def test_closed_loop_that_never_falls_3_db_fails():
    params = parameters(pump_up_a=[1.0] * 3, pump_down_a=[1.0] * 3)
    with pytest.raises(ValueError, match="-3 dB"):
        linear.closed_loop(params, 4, 30, 0.6, sampling=False, delay=False)


# Step response

def second_order_error(step, natural, damping, times):
    decay = damping * natural
    ringing = natural * math.sqrt(1 - damping ** 2)
    return step * np.exp(-decay * times) * (np.cos(ringing * times) - decay / ringing * np.sin(ringing * times))


@pytest.mark.parametrize("step", [0.1e-9, -0.1e-9])
def test_small_step_follows_the_second_order_response(step):
    # The loop is made nearly continuous (natural frequency 1/160 of the reference, C2 of
    # C1/10^4, no delay or overlap), so the time-domain model must follow
    # e(t) = step exp(-zeta wn t) (cos wd t - zeta wn / wd sin wd t) to within 4% of the step.
    natural = 2 * math.pi * 0.5e6
    damping = 0.7
    kvco = 1e9
    icp = 10e-6
    c1 = icp * kvco / (30 * natural ** 2)
    r = 2 * damping / (natural * c1)
    params = parameters(r_ohm=r, c1_f=c1, c2_f=c1 * 1e-4, pump_up_a=[icp] * 3, pump_down_a=[icp] * 3,
                        overlap_s=0.0, feedback_delay_s=0.0, tuning=linear_tuning((4,), kvco_hz=kvco))
    vctrl = loop.lock_vctrl(params, 4, 30)
    print(f"step response: {step * 1e9:+.2f} ns, R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.1f} pF")
    response = loop.step_response(params, 4, 30, vctrl, vctrl, step, 400)
    expected = second_order_error(step, natural, damping, response.times)
    assert response.errors[0] == pytest.approx(step, abs=1e-15)
    assert np.max(np.abs(response.errors - expected)) < 0.04 * abs(step)

    # overshoot of the second-order error, exp(-pi zeta / sqrt(1 - zeta^2)) scaled by its phase
    assert np.sign(response.errors[60]) == -np.sign(step)
    assert abs(response.errors[-1]) < 0.01 * abs(step)


@pytest.mark.parametrize("error_s,expected_fc", [(0.2e-9, 260.0), (-0.2e-9, -16.0)])
def test_pump_gain_applies_to_the_one_sided_part_of_a_pulse(error_s, expected_fc):
    # Up 1.0 mA at a gain of 0.9 and down 0.8 mA at 0.6: FB 0.2 ns late gives 0.9 x 1.0 mA x 0.2 ns
    # plus the overlap's (1.0 - 0.8) mA x 0.4 ns, and 0.2 ns early gives -0.6 x 0.8 mA x 0.2 ns plus
    # the same overlap charge.
    params = parameters(pump_up_a=[1e-3] * 3, pump_down_a=[0.8e-3] * 3, pump_gain_up=0.9, pump_gain_down=0.6)
    vctrl = loop.lock_vctrl(params, 4, 30)

    # Count 60 cycles, so that the next FB edge falls after the period.
    pumped = loop.Loop(params, 60, 4, vctrl, vctrl, start_phase_s=error_s)
    pumped.advance(4, 60)
    charge = params.c2_f * (pumped.vctrl - vctrl) + params.c1_f * (pumped.vc1 - vctrl)
    assert charge * 1e15 == pytest.approx(expected_fc, rel=1e-6)


def test_late_feedback_raises_vctrl_and_early_lowers_it():
    params = parameters()
    vctrl = loop.lock_vctrl(params, 4, 30)
    late = loop.step_response(params, 4, 30, vctrl, vctrl, 0.15e-9, 3)
    early = loop.step_response(params, 4, 30, vctrl, vctrl, -0.15e-9, 3)
    assert late.vctrl[1] > vctrl + 0.01
    assert early.vctrl[1] < vctrl - 0.01
    assert late.errors[1] < late.errors[0]
    assert early.errors[1] > early.errors[0]


# Exact filter advance

@pytest.mark.parametrize("pole_zero", [None, (18e6, 21.5e6)])
@pytest.mark.parametrize("current", [1e-3, -0.7e-3, 0.0])
def test_filter_advance_matches_a_fine_integration(pole_zero, current):
    pole, zero = pole_zero if pole_zero else (None, None)
    params = parameters(tuning_pole_hz=pole, tuning_zero_hz=zero)
    v0, u0, x0 = 0.63, 0.58, 0.61
    segment = _Segment(params, v0, u0, x0, current)
    c1, c2, r = params.c1_f, params.c2_f, params.r_ohm

    def slope(_, state):
        v, u, x = state
        branch = (v - u) / r
        wp = 2 * math.pi * pole if pole else 0.0
        return [(current - branch) / c2, branch / c1, wp * (v - x)]

    times = np.linspace(0, 20e-9, 41)
    solution = solve_ivp(slope, (0, times[-1]), [v0, u0, x0], t_eval=times, method="DOP853",
                         rtol=1e-11, atol=1e-14)
    assert np.allclose(segment.v(times), solution.y[0], atol=1e-9, rtol=0)
    assert np.allclose(segment.u(times), solution.y[1], atol=1e-9, rtol=0)
    if pole:
        assert np.allclose(segment.x(times), solution.y[2], atol=1e-9, rtol=0)
        seen = pole / zero * solution.y[0] + (1 - pole / zero) * solution.y[2]
        assert np.allclose(segment.seen(times), seen, atol=1e-9, rtol=0)

    # charge is conserved exactly
    charge = c2 * segment.v(times) + c1 * segment.u(times)
    assert np.allclose(charge, c2 * v0 + c1 * u0 + current * times, rtol=0, atol=1e-22)


# Controls of the loop

def test_locked_loop_gives_one_edge_a_period_on_time():
    params = parameters()
    vctrl = loop.lock_vctrl(params, 4, 30)
    model = loop.Loop(params, 30, 4, vctrl, vctrl)
    results = [model.advance(4, 30) for _ in range(200)]

    # An edge on time can fall at the end of one period or the start of the next.
    assert abs(sum(len(r.fb_edges) for r in results[-100:]) - 100) <= 1
    assert all(r.phase_ok for r in results[-50:])
    assert max(abs(r.error_s) for r in results[-50:]) < 1e-15
    assert results[-1].frequency_hz == pytest.approx(2.4e9, rel=1e-7)


def test_hold_and_pump_enable():
    params = parameters()
    model = loop.Loop(params, 30, 4, 0.8, 0.7)
    held = model.advance(4, 30, hold=True)
    assert held.vctrl == pytest.approx(0.6) and model.vc1 == pytest.approx(0.6)
    for _ in range(20):
        quiet = model.advance(4, 30, pump_enable=False)
    assert quiet.vctrl == pytest.approx(0.6)
    assert quiet.frequency_hz == pytest.approx(2.4e9)


def test_stopped_oscillator_gives_no_edges_and_restarts():
    params = parameters()
    model = loop.Loop(params, 30, 4, 0.6, 0.6)
    stopped = [model.advance(4, 30, running=False, pump_enable=False) for _ in range(3)]
    assert all(len(r.fb_edges) == 0 for r in stopped)
    assert stopped[-1].phase_ok is False
    started = [model.advance(4, 30, pump_enable=False) for _ in range(3)]
    # the first count after the start ends a reference period plus the FB delay later
    assert [len(r.fb_edges) for r in started] == [0, 1, 1]


def test_phase_ok_follows_its_window():
    params = parameters(phase_ok_window_s=[-0.3e-9, 0.5e-9])
    vctrl = loop.lock_vctrl(params, 4, 30)
    for start, expected in ((0.4e-9, True), (0.6e-9, False), (-0.2e-9, True), (-0.4e-9, False)):
        model = loop.Loop(params, 30, 4, vctrl, vctrl, start_phase_s=start)
        assert model.advance(4, 30, pump_enable=False).phase_ok is expected, start


def test_ratio_change_moves_the_feedback_period():
    params = parameters()
    model = loop.Loop(params, 30, 4, 0.6, 0.6)
    edges = []
    for index in range(6):
        result = model.advance(4, 31, pump_enable=False)
        edges.extend(index * 12.5e-9 + result.fb_edges)
    # one count of 30 is already under way; the next ones take 31 cycles of 2.4 GHz
    assert np.diff(edges)[-1] == pytest.approx(31 / 2.4e9, rel=1e-9)


def test_stored_code_and_lock_point():
    params = parameters()
    assert loop.stored_code(params, 30) == 4
    assert loop.stored_code(params, 29) == 9
    assert loop.lock_vctrl(params, 4, 30) == pytest.approx(0.6, abs=1e-9)
    with pytest.raises(ValueError):
        loop.lock_vctrl(params, 4, 34)


def test_hop_settles_and_a_hop_to_the_same_channel_takes_no_time():
    params = parameters(tuning=linear_tuning((2, 3, 4)))
    print("hop: code 4 at N 30 to code 2 at N 31 and back")
    there = loop.hop(params, (4, 30), (2, 31))
    back = loop.hop(params, (2, 31), (4, 30))
    assert 0.2e-6 < there.settle_s < 4e-6 and 0.2e-6 < back.settle_s < 4e-6
    assert loop.hop(params, (4, 30), (4, 30)).settle_s == 0.0


# Fit files

def test_fit_survives_a_round_trip(tmp_path):
    params = parameters(tuning_pole_hz=18e6, tuning_zero_hz=21.5e6)
    path = tmp_path / "fit.json"
    params.to_json(path)
    again = Parameters.from_json(path)
    assert again == params
    assert again.frequency_hz(4, 0.65) == pytest.approx(params.frequency_hz(4, 0.65))


def test_codes_without_a_curve_scale_the_nearest_one():
    params = parameters()
    assert params.frequency_hz(20, 0.6) == pytest.approx((2.46 - 0.3) * 1e9)
    assert params.kvco_hz_per_v(20, 0.6) == pytest.approx(100e6 * 2.16 / 2.385, rel=1e-9)
    bare = parameters(codes_vhold_ghz=None)
    with pytest.raises(ValueError):
        bare.frequency_hz(20, 0.6)


GARBLED = [
    ("r_ohm", None),
    ("c2_f", float("nan")),
    ("c1_f", -33e-12),
    ("vdd", "1.2"),
    ("pump_up_a", [1e-3, 1e-3]),
    ("pump_volts", [0.3, 0.9, 0.6]),
    ("tuning", {}),
    ("tuning", {"4": [VOLTS, [2.4] * 7]}),
    ("tuning", {"x": [VOLTS, VOLTS]}),
    ("tuning", {"40": linear_tuning((4,))[4]}),
    ("codes_vhold_ghz", [2.4] * 31),
    ("phase_ok_window_s", [0.5e-9, -0.5e-9]),
    ("tuning_pole_hz", 18e6),
    ("pump_gain_up", None),
    ("pump_gain_down", "0.8"),
    ("pump_gain_up", float("nan")),
    ("pump_gain_down", -0.8),
    ("pump_gain_up", 86.0),
    ("pump_gain_down", [0.8]),
]


@pytest.mark.parametrize("name,value", GARBLED)
def test_garbled_fit_is_refused(tmp_path, name, value):
    data = parameters().to_dict()
    data[name] = value
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.from_json(path)


def test_missing_or_unreadable_fit_is_refused(tmp_path):
    data = parameters().to_dict()
    del data["overlap_s"]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="overlap_s"):
        Parameters.from_json(path)
    path.write_text('{"corner": "typ", ')
    with pytest.raises(ValueError):
        Parameters.from_json(path)
    with pytest.raises(FileNotFoundError):
        Parameters.from_json(tmp_path / "absent.json")


@pytest.mark.parametrize("name", ["pump_gain_up", "pump_gain_down"])
def test_fit_without_a_pump_gain_is_refused(tmp_path, name):
    data = parameters().to_dict()
    del data[name]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=name):
        Parameters.from_json(path)
    with pytest.raises(ValueError, match=name):
        parameters(**{name: None})


# Comparison with a recorded loop

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from model import compare  # noqa: E402


def write_record(path, times, errors, header="time_s,error_s"):
    lines = ([header] if header else []) + [f"{t:.9e},{e:.9e}" for t, e in zip(times, errors)]
    path.write_text("\n".join(lines) + "\n")


def test_record_of_a_known_response_gives_its_overshoot_and_settling(tmp_path):
    times = 12.5e-9 * np.arange(400)
    natural, damping = 2 * math.pi * 2e6, 0.5
    errors = second_order_error(0.2e-9, natural, damping, times)
    path = tmp_path / "record.csv"
    write_record(path, 1e-6 + times, errors)
    read_times, read_errors = compare.read_record(path)
    assert read_times[0] == 0 and read_errors[0] == pytest.approx(0.2e-9)

    # The error's first extreme past zero lies where tan(wd t) = 2 a wd / (a^2 - wd^2), a = zeta wn.
    decay = damping * natural
    ringing = natural * math.sqrt(1 - damping ** 2)
    extreme = math.atan2(2 * decay * ringing, decay ** 2 - ringing ** 2) / ringing
    expected = -100 * float(second_order_error(1.0, natural, damping, np.array([extreme]))[0])
    assert 25 < expected < 35
    assert compare.overshoot_pct(read_errors) == pytest.approx(expected, rel=0.02)
    assert compare.overshoot_pct(-read_errors) == pytest.approx(expected, rel=0.02)
    settling = compare.settling_s(read_times, read_errors)
    envelope = math.log(1 / 0.02) / (damping * natural)
    assert 0.6 * envelope < settling <= envelope + 12.5e-9


def test_overshoot_is_zero_for_a_monotone_decay():
    errors = 0.15e-9 * np.exp(-np.arange(100) / 10)
    assert compare.overshoot_pct(errors) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("body", [
    "time_s,error_s\n",
    "time_s,error_s\n" + "".join(f"{i * 12.5e-9},{1e-10}\n" for i in range(5)),
    "time_s,error_s\n" + "".join(f"{i * 12.5e-9},{1e-10}\n" for i in range(20)) + "3e-7,abc\n",
    "time_s,error_s\n" + "".join(f"{(20 - i) * 12.5e-9},{1e-10}\n" for i in range(20)),
    "time_s,error_s\n" + "".join(f"{i * 12.5e-9},nan\n" for i in range(20)),
    "time_s,error_s\n" + "".join(f"{i * 12.5e-9},{1e-10},7\n" for i in range(20)),
])
def test_garbled_record_is_refused(tmp_path, body):
    path = tmp_path / "record.csv"
    path.write_text(body)
    with pytest.raises(ValueError):
        compare.read_record(path)


def model_fit_and_step(tmp_path):
    """A fit file and the model's own step response from its lock point on code 4."""
    params = parameters()
    fit = tmp_path / "fit.json"
    params.to_json(fit)
    vctrl = loop.lock_vctrl(params, 4, 30)
    return fit, vctrl, loop.step_response(params, 4, 30, vctrl, vctrl, 0.15e-9, 160)


def test_compare_script_runs_on_a_model_record_and_fails_on_a_missing_one(tmp_path, capsys):
    fit, _, response = model_fit_and_step(tmp_path)
    record = tmp_path / "record.csv"
    write_record(record, response.times, response.errors)
    assert compare.main([str(fit), str(record)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overshoot_error_pct"]) < 1e-6
    assert float(printed["settling_error_pct"]) < 1e-6
    assert compare.main([str(fit), str(tmp_path / "absent.csv")]) == 1


def test_compare_of_two_corners_fails_on_a_missing_record_and_leaves_the_notes(tmp_path, capsys):
    fit, _, response = model_fit_and_step(tmp_path)
    record = tmp_path / "record.csv"
    write_record(record, response.times, response.errors)
    notes = tmp_path / "notes.rst"
    notes.write_text("Notes\n")
    absent = tmp_path / "whole_loop_slow.csv"
    assert compare.main([str(fit), str(record), str(fit), str(absent), "--notes", str(notes)]) == 1
    assert "whole_loop_slow.csv" in capsys.readouterr().err
    assert notes.read_text() == "Notes\n"
    assert compare.main([str(fit), str(record), str(fit)]) == 1
    assert compare.main([str(fit), str(record), str(fit), str(record), "--notes", str(notes)]) == 0
    assert notes.read_text().count("The model ran the recorded") == 2


def test_compare_starts_the_model_in_its_own_lock_whatever_the_record_header_says(tmp_path, capsys):
    fit, vctrl, response = model_fit_and_step(tmp_path)
    record = tmp_path / "record.csv"
    lines = ["# code = 4", f"# vctrl = {vctrl + 0.02:.5f}", "# divide = 30", "time_s,error_s"]
    lines += [f"{t:.9e},{e:.9e}" for t, e in zip(response.times, response.errors)]
    record.write_text("\n".join(lines) + "\n")
    assert compare.main([str(fit), str(record)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overshoot_error_pct"]) < 1e-6
    # started 20 mV off its lock, the model's step carries a frequency ramp
    assert compare.main([str(fit), str(record), "--vctrl", f"{vctrl + 0.02:.5f}"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overshoot_error_pct"]) > 5


# Fitting helpers of the model mode

from kelso import fit as fitting  # noqa: E402
from kelso import blocks, model_mode  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402


class Corner:
    corner = "typ"
    vdd = 1.2
    folder = Path("/nonexistent")


def detector_with_window(early_ns, late_ns, asked):
    """A stand-in for pfd_window.sp whose PHASE_OK reads ok from early_ns to late_ns."""
    def sweep(env, sign, start_ns, step_ps, cycles, name):
        asked.append((name, cycles))
        errors = 1e-9 * sign * (start_ns + 1e-3 * step_ps * np.arange(cycles))
        return errors, (errors >= early_ns * 1e-9) & (errors <= late_ns * 1e-9)
    return sweep


@pytest.mark.parametrize("early_end,late_end", [(-0.63, 0.91), (-0.91, 0.63), (-1.27, 0.27)])
def test_window_ends_lie_within_half_a_fine_step(monkeypatch, early_end, late_end):
    asked = []
    monkeypatch.setattr(fitting, "window_sweep", detector_with_window(early_end, late_end, asked))
    monkeypatch.setattr(fitting, "detector_run", lambda env, error_ns: ({"overlap_ns": 0.39}, True))
    overlap, window = fitting.detector(Corner())
    half_step = 0.5 * fitting.WINDOW_FINE_PS * 1e-12
    assert window[0] == pytest.approx(early_end * 1e-9, abs=half_step + 1e-15)
    assert window[1] == pytest.approx(late_end * 1e-9, abs=half_step + 1e-15)
    assert overlap == pytest.approx(0.39e-9)
    assert sorted(name for name, _ in asked) == ["early_coarse", "early_fine", "late_coarse", "late_fine"]
    assert sum(cycles for _, cycles in asked) <= 2 * (fitting.WINDOW_COARSE_CYCLES + 12)


def test_window_end_found_when_the_fine_sweep_reads_the_coarse_end_not_ok(monkeypatch):
    # The coarse sweep reads ok out to its step at 0.66 ns; the fine sweep reads the end 30 ps
    # nearer zero, as a reading within a time step of the end can.
    def sweep(env, sign, start_ns, step_ps, cycles, name):
        errors = 1e-9 * sign * (start_ns + 1e-3 * step_ps * np.arange(cycles))
        end = 0.7e-9 if name.endswith("coarse") else 0.63e-9
        return errors, np.abs(errors) <= end
    monkeypatch.setattr(fitting, "window_sweep", sweep)
    monkeypatch.setattr(fitting, "detector_run", lambda env, error_ns: ({"overlap_ns": 0.39}, True))
    _, window = fitting.detector(Corner())
    half_step = 0.5 * fitting.WINDOW_FINE_PS * 1e-12
    assert window[0] == pytest.approx(-0.63e-9, abs=half_step + 1e-15)
    assert window[1] == pytest.approx(0.63e-9, abs=half_step + 1e-15)


def test_window_still_ok_at_the_widest_step_fails(monkeypatch):
    monkeypatch.setattr(fitting, "window_sweep", detector_with_window(-0.5, 1.8, []))
    monkeypatch.setattr(fitting, "detector_run", lambda env, error_ns: ({"overlap_ns": 0.4}, True))
    with pytest.raises(SimulationError, match="still reads ok"):
        fitting.detector(Corner())


def test_window_that_never_reads_ok_fails(monkeypatch):
    monkeypatch.setattr(fitting, "window_sweep", detector_with_window(0.3, 0.5, []))
    monkeypatch.setattr(fitting, "detector_run", lambda env, error_ns: ({"overlap_ns": 0.4}, True))
    with pytest.raises(SimulationError, match="not ok"):
        fitting.detector(Corner())


def test_stored_codes_pick_the_nearest_code_in_either_order():
    rising = [2.30 + 0.01 * code for code in range(32)]
    falling = rising[::-1]
    assert model_mode.stored_codes(falling) == {"2.40": 21, "2.48": 13}
    assert model_mode.stored_codes(rising) == {"2.40": 10, "2.48": 18}


def lc_bank(code, vctrl=0.6, l_h=1e-9, c0_f=3.75e-12, unit_f=33.5e-15, bow_f=0.0, kvar_f_per_v=-0.2e-12):
    """An ideal LC tank in GHz: code 0 plus unit capacitors, a varactor, and an optional
    capacitance bow_f that only codes with both bits 0 and 1 on carry (a non-additive bank)."""
    c = c0_f + unit_f * code + kvar_f_per_v * (vctrl - 0.6) + (bow_f if code & 3 == 3 else 0.0)
    return 1e-9 / (2 * math.pi * math.sqrt(l_h * c))


def test_bank_from_bits_rebuilds_an_additive_bank():
    measured = {code: lc_bank(code) for code in blocks.BIT_CODES}
    built = blocks.bank_from_bits(measured)
    assert len(built) == 32
    assert built == pytest.approx([lc_bank(code) for code in range(32)], rel=1e-12)
    # a bit taken twice or left out would move code 15 by a whole step of 5 MHz or more
    assert 1e3 * (built[15] - built[31]) == pytest.approx(1e3 * (lc_bank(15) - lc_bank(31)), abs=1e-6)


def test_bank_from_bits_refuses_a_missing_bit_and_a_bit_that_raises_the_frequency():
    measured = {code: lc_bank(code) for code in blocks.BIT_CODES}
    with pytest.raises(SimulationError, match="needs codes 8"):
        blocks.bank_from_bits({code: f for code, f in measured.items() if code != 8})
    with pytest.raises(SimulationError, match="does not lower"):
        blocks.bank_from_bits({**measured, 4: measured[0] + 0.01})
    with pytest.raises(SimulationError, match="got frequencies"):
        blocks.bank_from_bits({**measured, 2: float("nan")})


class BankOscillator:
    def __init__(self, bow_f=0.0):
        self.bow_f = bow_f
        self.asked = []

    def table(self, points):
        self.asked += list(points)
        return {(code, v): lc_bank(code, v, bow_f=self.bow_f) for code, v in points}


def test_model_bank_measures_bits_stored_curves_and_neighbours():
    env = type("Env", (), {"vdd": 1.2})()
    oscillator = BankOscillator()
    codes_vhold, stored, tuning, gap = model_mode.measure_oscillator(env, oscillator)
    # 2.40 GHz lies nearest code 19 and 2.48 GHz nearest code 11 in this tank
    assert stored == {"2.40": 19, "2.48": 11}
    assert sorted(tuning) == [11, 19]
    assert abs(gap) < 1e-6
    # six bit codes at VHOLD, seven points for each stored code, and the bracketing neighbours
    # at VHOLD: 2.40 GHz lies below code 19 and 2.48 GHz above code 11
    assert lc_bank(19) > 2.40 and lc_bank(11) < 2.48
    assert len(oscillator.asked) == len(set(oscillator.asked)) == 6 + 2 * 5 + 2
    assert {(20, 0.6), (10, 0.6)} <= set(oscillator.asked)
    assert codes_vhold == pytest.approx([lc_bank(code) for code in range(32)], rel=1e-12)


@pytest.mark.parametrize("bow_f", [2e-15, -2e-15])
def test_model_bank_reports_the_gap_of_a_non_additive_bank_with_its_sign(bow_f):
    env = type("Env", (), {"vdd": 1.2})()
    codes_vhold, stored, _, gap = model_mode.measure_oscillator(env, BankOscillator(bow_f))
    assert stored == {"2.40": 19, "2.48": 11}
    # codes 11 and 19 carry the bow, and code 11, higher in frequency, moves more
    assert abs(lc_bank(11, bow_f=bow_f) - lc_bank(11)) > abs(lc_bank(19, bow_f=bow_f) - lc_bank(19))
    assert gap == pytest.approx(1e3 * (lc_bank(11, bow_f=bow_f) - lc_bank(11)), rel=1e-6)
    assert np.sign(gap) == -np.sign(bow_f)
    # a measured code keeps its measured frequency, and an unmeasured one its built one
    assert codes_vhold[11] == pytest.approx(lc_bank(11, bow_f=bow_f), rel=1e-12)
    assert codes_vhold[27] == pytest.approx(lc_bank(27), rel=1e-12)


@pytest.mark.parametrize("code, target, expected", [(5, 2.553, 4), (5, 2.547, 6), (0, 2.603, None), (31, 2.0, None)])
def test_bracketing_code_lies_on_the_target_side(code, target, expected):
    falling = [2.60 - 0.01 * c for c in range(32)]
    assert model_mode.bracketing_code(falling, code, target) == expected


def test_model_bank_refuses_a_gap_over_half_a_step():
    env = type("Env", (), {"vdd": 1.2})()
    with pytest.raises(SimulationError, match="over half the least step"):
        model_mode.measure_oscillator(env, BankOscillator(25e-15))


def block_figures(**changes):
    figures = dict(r_ohm=7.2e3, c1_f=33e-12, c2_drawn_f=0.5e-12, pump_volts=[0.3, 0.6, 0.9],
                   pump_up_a=[1e-3] * 3, pump_down_a=[1e-3] * 3, overlap_s=0.4e-9,
                   phase_ok_window_s=[-0.8e-9, 0.8e-9], pump_gain_up=0.78, pump_gain_down=0.76)
    figures.update(changes)
    return figures


def test_fit_from_block_figures_and_its_refusals():
    tuning = linear_tuning((3, 4, 5))
    params = fitting.parameters(Corner(), block_figures(), tuning, 1e-9, 1.24e-12)
    assert params.c2_f == 1.24e-12 and params.r_ohm == 7.2e3
    with pytest.raises(SimulationError):
        fitting.parameters(Corner(), block_figures(), tuning, 1e-9, 0.3e-12)
    with pytest.raises(SimulationError):
        fitting.parameters(Corner(), block_figures(pump_up_a=[1e-3, float("nan"), 1e-3]), tuning, 1e-9, 1.24e-12)
    with pytest.raises(SimulationError):
        fitting.parameters(Corner(), block_figures(), tuning, -1e-9, 1.24e-12)
    assert (params.pump_gain_up, params.pump_gain_down) == (0.78, 0.76)
    for name in ("pump_gain_up", "pump_gain_down"):
        figures = block_figures()
        del figures[name]
        with pytest.raises(SimulationError, match=name):
            fitting.parameters(Corner(), figures, tuning, 1e-9, 1.24e-12)
    with pytest.raises(SimulationError):
        fitting.parameters(Corner(), block_figures(pump_gain_down=float("nan")), tuning, 1e-9, 1.24e-12)


@pytest.mark.parametrize("up,down", [((1.0, 0.99, 0.9), (1.1, 0.98, 0.8)), ((1.1, 0.98, 0.8), (1.0, 0.99, 0.9))])
def test_gain_fractions_divide_each_half_by_its_own_current_at_vhold(up, down):
    fractions = fitting.gain_fractions(1.2, [0.3, 0.6, 0.9], [1e-3 * a for a in up], [1e-3 * a for a in down],
                                       (0.78e-3, 0.76e-3))
    assert fractions["pump_gain_up"] == pytest.approx(0.78 / up[1], rel=1e-12)
    assert fractions["pump_gain_down"] == pytest.approx(0.76 / down[1], rel=1e-12)


def test_pump_gain_deck_without_a_figure_fails(monkeypatch, tmp_path):
    env = type("Env", (), {"vdd": 1.2, "folder": tmp_path})()
    monkeypatch.setattr(fitting, "_run", lambda env, folder, deck, params: ({"up_gain_ma": 0.78}, 20.0))
    with pytest.raises(SimulationError, match="down_gain_ma"):
        fitting.pump_gain(env)
    monkeypatch.setattr(fitting, "_run", lambda env, folder, deck, params: (
        {"up_gain_ma": 0.78, "down_gain_ma": 0.76}, 20.0))
    assert fitting.pump_gain(env) == pytest.approx((0.78e-3, 0.76e-3))


def test_missing_figure_of_a_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="iup_ma"):
        fitting._figure({"idn_ma": 1.0}, "iup_ma", "pump.sp", tmp_path)
    with pytest.raises(SimulationError):
        fitting._figure({"iup_ma": float("nan")}, "iup_ma", "pump.sp", tmp_path)
