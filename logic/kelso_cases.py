"""Cases of kelso_ctrl closed around the loop model."""

import os

import numpy as np

import cocotb
from cocotb.triggers import Timer

from measures import last_rise, longest_run, settle_time, visited_codes
from plant import (AUTO_RECALIBRATE, BANK, CAL_DONE, CAL_FAIL, CHANNEL, CODE0, CODE1, CTRL, ENABLE, LOCK,
                   LOSS_OF_LOCK, N0, N1, OVERRIDE, RECALIBRATE, REF_PERIOD_PS, SEARCH_STATES, STATES, STATUS,
                   Adjusted, Plant, VvarRecovery, apb, load_parameters, lock_cycles, nearest_code, read, record,
                   shifted_to_code_zero, start, write)

WINDOW = 512
START = 2
COUNT = 6
LOCKING = 7
LOCKED = 8
FAIL = 9
HOP_LOCK_CYCLES = 64
# Code 0 and the steps at the top and bottom of the band at VHOLD at the fast_wcs crossing, from
# the crossings bench on the drawn core, varactor and bank (design notes, Band centred on the drawn
# core and varactor)
FAST_WCS_BAND_HZ = (2.50890e9, 11.56e6, 7.78e6)


# VVAR below its settled value when the first window opens, with the bypass held through the start
# (the start run of the oscillator bench, 0.95 mV at fast, rounded up) and without it (the whole
# power-up deck at slow_cold). VVAR low by 0.13 V ran the drawn-bank oscillator 17.2 MHz fast at
# slow_cold and code 16, and the filter's 330 kOhm into VVAR's 12.8 pF returns it with 4.2 us.
VVAR_LOW_V = 0.001
VVAR_UNHELD_V = 0.13
VVAR_HZ_PER_V = 17.2e6 / 0.13
VVAR_TIME_CONSTANT_S = 4.2e-6


def log(dut, message):
    dut._log.info(message)


def check_bypass(plant):
    """VVAR_BYPASS must follow the bias, start, handover and release states, one cycle late."""
    assert not plant.bypass_errors, (
        f"VVAR_BYPASS wrong in {len(plant.bypass_errors)} cycles, first (cycle, state before, level) "
        f"{plant.bypass_errors[0]}")


def spread(base, seed):
    """A fit with its bank steps spread by 15% and shifted, and a start phase, drawn from seed."""
    vhold = np.array([base.frequency_hz(code, base.vhold) for code in range(32)])
    steps = -np.diff(vhold)
    rng = np.random.default_rng(seed)
    drawn = steps * (1 + 0.15 * rng.standard_normal(steps.size)).clip(0.5, 1.5)
    shifted = vhold[0] + rng.uniform(-0.5, 0.5) * steps.mean() - np.concatenate(([0.0], np.cumsum(drawn)))
    return Adjusted(base.base, shifted / vhold), rng.uniform()


def cold_lock_plant(dut):
    """The plant of a cold-lock case, spread by KELSO_SEED when the bench sets one."""
    params = load_parameters()
    seed = os.environ.get("KELSO_SEED")
    if not seed:
        return Plant(dut, params)
    params, fraction = spread(params, int(seed))
    log(dut, f"seed {seed}: bank spread and start at {fraction:.3f} of an FB period")
    return Plant(dut, params, start_fraction=fraction)


async def cycles(count):
    await Timer(count * REF_PERIOD_PS, "ps")


async def run_until(dut, plant, done, limit, chunk=50):
    """Run REF cycles until done(plant) holds; False after limit cycles."""
    for _ in range(0, limit, chunk):
        await cycles(chunk)
        if done(plant):
            return True
    return False


def count_hz(params, divide):
    """Oscillator frequency of one count in the search window."""
    return divide / params.ref_period_s / WINDOW


def check_search(params, plant, divide, code, since=0):
    """The stored code must be the visited code nearest the target, to within two counts.

    Each count lies within one of its true value, so two codes whose true distances from W
    differ by less than two counts can read alike or in either order.
    """
    visited = visited_codes(plant.state[since:], plant.bank[since:], plant.ratio[since:], divide - 16, COUNT)
    assert len(visited) == 5 or (len(visited) == 6 and visited[-2:] == [1, 0]), (
        f"N {divide}: codes {visited} visited, not five bits and code 0 only after code 1")
    target = divide / params.ref_period_s
    miss = {v: abs(params.frequency_hz(v, params.vhold) - target) for v in visited}
    nearest = min(miss, key=miss.get)
    assert code in miss, f"N {divide}: stored code {code} was never visited ({visited})"
    assert miss[code] < miss[nearest] + 2 * count_hz(params, divide), (
        f"N {divide}: stored code {code} lies {miss[code] / 1e6:.1f} MHz off, visited code {nearest} "
        f"{miss[nearest] / 1e6:.1f} MHz (visited {visited})")
    return visited


async def cold_lock(dut, plant, channel, released_ps, since_restart=False):
    """Reset to within 10 ppm with the lock flag set, in microseconds."""
    params = plant.params
    period = params.ref_period_s
    if channel:
        await write(dut, CTRL, ENABLE | AUTO_RECALIBRATE | CHANNEL)
    locked = await run_until(dut, plant, lambda p: any(p.lock), 12000)
    assert locked, f"no lock within {len(plant.lock)} cycles, state {STATES[plant.state[-1]]}"
    await cycles(400)

    rise = last_rise(plant.lock)
    assert rise is not None, "lock flag fell after it was set"
    settled = settle_time(plant.fb_edges, period, 0.0)
    assert settled is not None, "FB is still outside 10 ppm at the end of the run"

    # Count from the release of reset, ahead of the plant's first edge
    microseconds = max(settled, rise * period) * 1e6 + (plant.first_edge_ps - released_ps) * 1e-6
    divide = plant.ratio[-1] + 16
    code = await read(dut, CODE1 if channel else CODE0)
    best = nearest_code(params, divide)
    since = 0
    if since_restart:
        since = max(k for k in range(1, len(plant.state)) if plant.state[k] == START and plant.state[k - 1] != START)
    check_search(params, plant, divide, code, since)
    log(dut, f"channel {channel}: N {divide}, code {code} (nearest at VHOLD {best}), lock flag at "
             f"{rise * period * 1e6:.2f} us, within 10 ppm at {settled * 1e6:.2f} us, "
             f"cold lock {microseconds:.2f} us, VCTRL {plant.vctrl[-1]:.3f} V")
    assert abs(code - best) <= 1, f"stored code {code} is more than one code from {best}"
    check_bypass(plant)
    return microseconds


async def hop(dut, plant, channel):
    """Hop to channel; returns the settling time in microseconds."""
    period = plant.params.ref_period_s
    before = len(plant.ratio)
    await write(dut, CTRL, ENABLE | AUTO_RECALIBRATE | (CHANNEL if channel else 0))
    await cycles(600)
    divide = 31 if channel else 30
    changes = [k for k in range(max(before, 1), len(plant.ratio))
               if plant.ratio[k] != plant.ratio[k - 1]]
    assert len(changes) == 1, f"the ratio changed {len(changes)} times during the hop"
    edge = changes[0]
    assert plant.ratio[edge] + 16 == divide
    moved = [k for k in range(max(before, 1), len(plant.bank)) if plant.bank[k] != plant.bank[k - 1]]
    assert set(moved) <= {edge}, f"the code moved at cycles {moved}, the ratio at {edge}"
    stored = await read(dut, CODE1 if channel else CODE0)
    assert plant.bank[edge] == stored, f"code {plant.bank[edge]} loaded, {stored} stored"
    searched = [k for k in range(edge, len(plant.state)) if plant.state[k] in SEARCH_STATES]
    assert not searched, f"a search started {(searched[0] - edge) * period * 1e6:.2f} us after the hop"
    settled = settle_time(plant.fb_edges, period, edge * period)
    assert settled is not None, "FB is still outside 10 ppm 600 cycles after the hop"
    rise = last_rise(plant.lock)
    assert rise is not None and rise > edge, "lock was not declared again after the hop"
    microseconds = (settled - edge * period) * 1e6
    log(dut, f"hop to N {divide}: within 10 ppm after {microseconds:.3f} us, lock flag again after "
             f"{(rise - edge) * period * 1e6:.2f} us")
    return microseconds


@cocotb.test()
async def registers(dut):
    """Reset values, transfers during reset release, writes and reads, and refused writes."""
    await start(dut, settle=False)

    # Read at once: the transfer waits for the reset synchroniser
    value, error, waits = await apb(dut, CTRL)
    log(dut, f"CTRL read in the first REF cycle after reset: {value:#04x} after {waits} wait states")
    assert waits >= 1, "a transfer during the reset synchroniser got no wait state"
    assert value == ENABLE | AUTO_RECALIBRATE and not error, f"CTRL reads {value:#04x}, PSLVERR {error}"

    # The sequencer leaves off on the first edge, so STATUS shows bias
    expected = {N0: 30, N1: 31, BANK: 16, CODE0: 16, CODE1: 16, STATUS: 0x10}
    for address, value in expected.items():
        got = await read(dut, address)
        assert got == value, f"address {address} reads {got:#04x} after reset, not {value:#04x}"

    # Stop the sequencer for the rest of the case
    assert await write(dut, CTRL, 0) == 0
    assert await read(dut, CTRL) == 0
    status = await read(dut, STATUS)
    assert status == 0, f"STATUS {status:#04x} while disabled"

    # Write and read back every field
    for address, value in ((N0, 16), (N1, 25), (BANK, 31), (BANK, 5), (N0, 31)):
        assert await write(dut, address, value) == 0
        assert await read(dut, address) == value
    await write(dut, CTRL, CHANNEL | OVERRIDE | AUTO_RECALIBRATE)
    assert await read(dut, CTRL) == CHANNEL | OVERRIDE | AUTO_RECALIBRATE
    assert await write(dut, CTRL, RECALIBRATE) == 0
    assert await read(dut, CTRL) == 0, "recalibrate did not clear itself"
    assert await write(dut, CTRL, 0xE0) == 0, "a write of the reserved CTRL bits gave PSLVERR"
    assert await read(dut, CTRL) == 0, "the reserved CTRL bits do not read 0"
    log(dut, "fields read back as written")

    # Refuse ratios outside 16 to 31, codes above 31 and writes to read-only addresses
    refused = ((N0, 15), (N0, 32), (N1, 0), (N1, 0xFF), (BANK, 32), (BANK, 0xE5), (CODE0, 3), (CODE1, 3), (7, 1))
    for address, value in refused:
        held = await read(dut, address) if address != 7 else 0
        assert await write(dut, address, value) == 1, f"write of {value} to {address} gave no PSLVERR"
        if address != 7:
            assert await read(dut, address) == held, f"refused write changed address {address}"
    value, error, _ = await apb(dut, 7)
    assert error == 1 and value == 0, "address 7 must read 0 with PSLVERR"
    log(dut, "refused writes left every register unchanged")

    # Write 1 to the status bits other than loss of lock: nothing changes
    await write(dut, STATUS, 0xFF)
    assert await read(dut, STATUS) == 0


@cocotb.test()
async def cold_lock_channel0(dut):
    """Reset to lock on 2.40 GHz with both searches."""
    released = await start(dut)
    plant = cold_lock_plant(dut)
    plant.start()
    microseconds = await cold_lock(dut, plant, 0, released)
    record("cold_lock_channel0_us", microseconds)


@cocotb.test()
async def cold_lock_channel1(dut):
    """Reset to lock on 2.48 GHz with both searches."""
    released = await start(dut)
    plant = cold_lock_plant(dut)
    plant.start()
    microseconds = await cold_lock(dut, plant, 1, released)
    record("cold_lock_channel1_us", microseconds)


async def lock_on_code_zero(dut, steps, params=None, codes=(0,)):
    """Cold lock on 2.48 GHz with the fit shifted so that code 0 is the nearest code; one of codes
    must be stored."""
    released = await start(dut)
    params, step = shifted_to_code_zero(params or load_parameters(), 31, steps)
    assert nearest_code(params, 31) == 0, "the shifted fit does not make code 0 the nearest"
    plant = Plant(dut, params)
    plant.start()
    log(dut, f"code 0 at VHOLD lies {steps:+.1f} of a {step / 1e6:.1f} MHz step from 2.48 GHz, "
             f"{steps * step / count_hz(params, 31):+.2f} counts")
    microseconds = await cold_lock(dut, plant, 1, released)
    code = await read(dut, CODE1)
    status = await read(dut, STATUS)
    assert code in codes, f"code {code} stored for 2.48 GHz, not code {' or '.join(map(str, codes))}"
    assert status & (LOCK | CAL_DONE) == LOCK | CAL_DONE and not status & CAL_FAIL, f"status {status:#04x}"
    return microseconds


@cocotb.test()
async def target_above_code_zero(dut):
    """2.48 GHz 0.3 of a step above code 0: the search counts code 0 and locks there."""
    record("target_above_code_zero_us", await lock_on_code_zero(dut, -0.3))


@cocotb.test()
async def target_below_code_zero(dut):
    """2.48 GHz 0.3 of a step below code 0, nearer it than code 1: code 0 is stored."""
    await lock_on_code_zero(dut, 0.3)


def banded(base, code0_hz, top_step_hz, bottom_step_hz):
    """The fit moved onto a band with the given code 0 and end steps at VHOLD.

    The fit's own steps are scaled by a factor running linearly from the top step's to the bottom
    step's, which keeps their pattern of differences.
    """
    vhold = np.array([base.frequency_hz(code, base.vhold) for code in range(32)])
    steps = -np.diff(vhold)
    factor = np.linspace(top_step_hz / steps[0], bottom_step_hz / steps[-1], steps.size)
    band = code0_hz - np.concatenate(([0.0], np.cumsum(steps * factor)))
    return Adjusted(base.base, band / vhold)


@cocotb.test()
async def fast_wcs_band(dut):
    """The drawn band of the fast_wcs crossing with 2.48 GHz half a step below code 0, the least that
    crossing_band allows: code 0 or 1 stored with no cal_fail.

    2.48 GHz then lies midway between codes 0 and 1, and the search keeps the code it visited
    first on a tie of counts, so code 1 is as right as code 0.
    """
    params = banded(load_parameters(), *FAST_WCS_BAND_HZ)
    code0 = params.frequency_hz(0, params.vhold)
    code31 = params.frequency_hz(31, params.vhold)
    log(dut, f"fast_wcs band at VHOLD: code 0 at {code0 / 1e9:.5f} GHz, code 31 at {code31 / 1e9:.5f} GHz, "
             f"end steps {FAST_WCS_BAND_HZ[1] / 1e6:.2f} and {FAST_WCS_BAND_HZ[2] / 1e6:.2f} MHz")
    await lock_on_code_zero(dut, 0.5, params, codes=(0, 1))


@cocotb.test()
async def hops(dut):
    """Hops both ways with auto-recalibrate on: no loss of lock, no search, lock declared again."""
    released = await start(dut)
    plant = Plant(dut, load_parameters())
    plant.start()
    await cold_lock(dut, plant, 0, released)
    up = await hop(dut, plant, 1)
    down = await hop(dut, plant, 0)
    record("hop_up_us", up)
    record("hop_down_us", down)
    status = await read(dut, STATUS)
    assert not status & LOSS_OF_LOCK, "loss of lock was raised by a hop"
    assert status & LOCK


@cocotb.test()
async def recalibrate_when_locked(dut):
    """Recalibrate from lock: both channels searched again, the same codes, lock again."""
    released = await start(dut)
    params = load_parameters()
    plant = Plant(dut, params)
    plant.start()
    await cold_lock(dut, plant, 0, released)
    codes = (await read(dut, CODE0), await read(dut, CODE1))
    begin = len(plant.state)
    await write(dut, CTRL, ENABLE | AUTO_RECALIBRATE | RECALIBRATE)
    relocked = await run_until(dut, plant, lambda p: p.state[-1] == LOCKED, 8000)
    assert relocked, f"no lock after recalibrate, state {STATES[plant.state[-1]]}"
    searched = sum(1 for k in range(begin + 1, len(plant.state))
                   if plant.state[k] == COUNT and plant.state[k - 1] != COUNT)
    again = (await read(dut, CODE0), await read(dut, CODE1))
    status = await read(dut, STATUS)
    log(dut, f"recalibrate: {searched} windows, codes {codes} then {again}, status {status:#04x}")
    assert searched == 10, f"{searched} search windows after recalibrate, not 10"
    assert again == codes
    check_bypass(plant)
    assert status & (LOCK | CAL_DONE) == LOCK | CAL_DONE and not status & LOSS_OF_LOCK


@cocotb.test()
async def target_outside_bank(dut):
    """N = 27 (2.16 GHz) lies below every code: cal_fail, a settled state, no hang."""
    await start(dut)
    params = load_parameters()
    plant = Plant(dut, params)
    plant.start()
    await write(dut, N0, 27)
    lowest = params.frequency_hz(31, params.vhold) / 1e9
    margin = params.frequency_hz(31, params.vhold) - 27 / params.ref_period_s
    assert margin > 4 * count_hz(params, 27), f"code 31 lies only {margin / 1e6:.1f} MHz above 2.16 GHz"
    failed = await run_until(dut, plant, lambda p: p.state[-1] == FAIL, 8000)
    assert failed, f"no failure within {len(plant.state)} cycles, state {STATES[plant.state[-1]]}"
    entered = len(plant.state)
    await cycles(800)
    assert all(state == FAIL for state in plant.state[entered:]), "the sequencer left its failed state"
    status = await read(dut, STATUS)
    assert status & CAL_FAIL and not status & (LOCK | CAL_DONE), f"status {status:#04x}"
    assert not dut.pump_enable.value and dut.hold.value, "pump on or HOLD off after the failure"
    log(dut, f"cal_fail after {entered * params.ref_period_s * 1e6:.1f} us with code 31 at "
             f"{lowest:.4f} GHz, bank {int(dut.bank.value)}, held for 800 cycles")

    # Restore N0 and restart from the failure
    await write(dut, N0, 30)
    await write(dut, CTRL, ENABLE | AUTO_RECALIBRATE | RECALIBRATE)
    await cycles(10)
    assert plant.state[-1] != FAIL, "recalibrate did not leave the failed state"
    status = await read(dut, STATUS)
    assert not status & CAL_FAIL


@cocotb.test()
async def no_oscillation(dut):
    """An oscillator that never starts: the class-B start runs twice, then cal_fail."""
    await start(dut)
    plant = Plant(dut, load_parameters(), oscillates=False)
    plant.start()
    failed = await run_until(dut, plant, lambda p: p.state[-1] == FAIL, 2000)
    assert failed, f"no failure, state {STATES[plant.state[-1]]}"
    starts = sum(1 for a, b in zip(plant.state, plant.state[1:]) if b == START and a != START)
    assert starts == 2, f"the class-B start ran {starts} times"
    status = await read(dut, STATUS)
    assert status & CAL_FAIL
    log(dut, f"class-B start run {starts} times, cal_fail after {len(plant.state)} cycles")


@cocotb.test()
async def early_feedback_runaway(dut):
    """Override code 0 for 2.40 GHz: FB early and running away, so lock is never declared."""
    await start(dut)
    params = load_parameters()
    plant = Plant(dut, params)
    plant.start()
    await write(dut, BANK, 0)
    await write(dut, CTRL, ENABLE | AUTO_RECALIBRATE | OVERRIDE)
    await cycles(3600)
    released = plant.state.index(LOCKING)
    edges = np.array(plant.fb_edges)
    edges = edges[edges >= released * params.ref_period_s]
    ratio = edges.size / (len(plant.state) - released)
    errors = np.array(plant.errors[released:])
    errors = errors[np.isfinite(errors)]
    window = params.phase_ok_window_s
    inside = int(np.sum((errors >= window[0]) & (errors <= window[1])))
    status = await read(dut, STATUS)
    log(dut, f"VCTRL {plant.vctrl[-1]:.3f} V, {ratio:.4f} FB edges a REF cycle, FB - REF from "
             f"{errors.min() * 1e9:.2f} to {errors.max() * 1e9:.2f} ns, inside the PHASE_OK window in "
             f"{inside} of {errors.size} cycles, status {status:#04x}")
    assert ratio > 1.01, "FB does not run away, so the case tests nothing"
    assert not any(plant.lock), "lock declared on a runaway loop"
    assert status & LOSS_OF_LOCK, "the lock timeout did not raise loss of lock"


@cocotb.test()
async def oscillator_stops_in_search(dut):
    """The oscillator stops during the first search: one class-B restart, then lock."""
    released = await start(dut)
    params = load_parameters()
    plant = Plant(dut, params)

    def stall(p):
        if p.state and p.state[-1] == COUNT and not p.stopped:
            p.oscillates = False
            p.stopped = len(p.state)
        elif p.stopped and not p.oscillates and p.state[-1] == START:
            p.oscillates = True

    plant.stopped = 0
    plant.on_cycle = stall
    plant.start()
    microseconds = await cold_lock(dut, plant, 0, released, since_restart=True)
    starts = sum(1 for a, b in zip(plant.state, plant.state[1:]) if b == START and a != START)
    log(dut, f"oscillator stopped at cycle {plant.stopped}, class-B start run {starts} times, "
             f"lock after {microseconds:.1f} us")
    assert starts == 2, f"the class-B start ran {starts} times"


async def stop_in_lock(dut, plant, revive):
    """Stop FB once the loop is locked; with revive it runs again at the class-B start.

    Returns the cycle at which FB stopped.
    """
    locked = await run_until(dut, plant, lambda p: p.state[-1] == LOCKED, 12000)
    assert locked, f"no lock before the stop, state {STATES[plant.state[-1]]}"
    await cycles(100)

    def stall(p):
        if not p.stopped:
            p.oscillates = False
            p.stopped = len(p.state)
        elif revive and not p.oscillates and p.state[-1] == START:
            p.oscillates = True

    plant.stopped = 0
    plant.on_cycle = stall
    await cycles(10)
    log(dut, f"FB stopped at cycle {plant.stopped} in state {STATES[plant.state[plant.stopped]]}")
    return plant.stopped


def class_b_starts(states, since):
    return sum(1 for a, b in zip(states[since:], states[since + 1:]) if b == START and a != START)


@cocotb.test()
async def oscillator_stops_in_lock_auto_off(dut):
    """FB stops in lock with automatic re-search off: one class-B restart, then cal_fail."""
    await start(dut)
    params = load_parameters()
    plant = Plant(dut, params)
    plant.start()
    await write(dut, CTRL, ENABLE)
    stopped = await stop_in_lock(dut, plant, revive=False)
    failed = await run_until(dut, plant, lambda p: p.state[-1] == FAIL, 4000)
    assert failed, f"no failure after the stop, state {STATES[plant.state[-1]]}"
    entered = len(plant.state)
    await cycles(1500)
    starts = class_b_starts(plant.state, stopped)
    status = await read(dut, STATUS)
    log(dut, f"fail state {(entered - stopped) * params.ref_period_s * 1e6:.1f} us after the stop, class-B "
             f"start run {starts} times, status {status:#04x}")
    assert starts == 1, f"the class-B start ran {starts} times after the stop"
    assert all(state == FAIL for state in plant.state[entered:]), "the sequencer left its failed state"
    assert status & (CAL_FAIL | LOSS_OF_LOCK) == CAL_FAIL | LOSS_OF_LOCK and not status & LOCK, f"status {status:#04x}"
    assert not dut.pump_enable.value and dut.hold.value, "pump on or HOLD off after the failure"


@cocotb.test()
async def oscillator_stops_in_lock_override(dut):
    """FB stops in lock on the override code: a class-B restart, then lock again on that code."""
    await start(dut)
    params = load_parameters()
    code = nearest_code(params, 30)
    plant = Plant(dut, params)
    plant.start()
    await write(dut, BANK, code)
    await write(dut, CTRL, ENABLE | AUTO_RECALIBRATE | OVERRIDE)
    stopped = await stop_in_lock(dut, plant, revive=True)
    relocked = await run_until(dut, plant, lambda p: p.state[-1] == LOCKED and START in p.state[stopped:], 5000)
    assert relocked, f"no lock again after the stop, state {STATES[plant.state[-1]]}"
    starts = class_b_starts(plant.state, stopped)
    searched = [k for k in range(stopped, len(plant.state)) if plant.state[k] in SEARCH_STATES]
    status = await read(dut, STATUS)
    log(dut, f"lock again {(len(plant.state) - stopped) * params.ref_period_s * 1e6:.1f} us after the stop, "
             f"class-B start run {starts} times, bank {int(dut.bank.value)}, status {status:#04x}")
    assert starts == 1, f"the class-B start ran {starts} times after the stop"
    assert not searched, "a search ran with the override set"
    assert int(dut.bank.value) == code, f"bank {int(dut.bank.value)} after the restart, not the override {code}"
    check_bypass(plant)
    assert status & (LOCK | LOSS_OF_LOCK) == LOCK | LOSS_OF_LOCK and not status & CAL_FAIL, f"status {status:#04x}"


@cocotb.test()
async def pump_disabled(dut):
    """A pump that gives no current: lock is never declared and loss of lock is raised."""
    await start(dut)
    params = load_parameters()
    plant = Plant(dut, params, pump_works=False)
    plant.start()
    searched = await run_until(dut, plant, lambda p: p.state[-1] == LOCKING, 8000)
    assert searched, f"the search did not end, state {STATES[plant.state[-1]]}"
    released = len(plant.state)
    await cycles(2400)
    code = await read(dut, CODE0)
    offset = (params.frequency_hz(code, params.vhold) * params.ref_period_s / 30 - 1) * 1e6
    status = await read(dut, STATUS)
    log(dut, f"code {code} runs {offset:.0f} ppm from 2.40 GHz at VHOLD, status {status:#04x}")
    flags = plant.lock[released:]
    if any(flags):
        first = flags.index(True)
        held = flags[first:].index(False) if False in flags[first:] else len(flags) - first
        log(dut, f"lock declared {first} cycles after HOLD was released and held for {held} cycles")
    assert not any(flags), "lock declared with the pump disabled"
    assert status & LOSS_OF_LOCK, "loss of lock was not raised"


def release_error(plant):
    """FB - REF in the first cycle after HOLD is released that has an FB edge, in seconds."""
    released = plant.state.index(LOCKING)
    errors = np.array(plant.errors[released:], dtype=float)
    finite = np.nonzero(np.isfinite(errors))[0]
    assert finite.size, "no FB edge after HOLD was released"
    return released + int(finite[0]), float(errors[finite[0]])


async def free_running(dut, base, ppm, length, clock):
    """The pump disabled on the override code moved ppm off 2.40 GHz, its phase placed just outside
    the PHASE_OK window on the side it drifts in from. Lock must never be declared.

    A first run finds FB - REF at the release. The second starts the oscillator that much further
    into its first period, so that the phase crosses the whole window within the first lock attempt.
    Returns the longest run inside the window in cycles.
    """
    code = nearest_code(base, 30)
    target = 30 / base.ref_period_s
    window = base.phase_ok_window_s
    drift = ppm * 1e-6 * base.ref_period_s
    entry = window[1] + 20 * drift if ppm > 0 else window[0] + 20 * drift
    params = Adjusted(base.base)
    params.offset_hz = target * (1 + ppm * 1e-6) - params.frequency_hz(code, params.vhold)
    fraction = 0.0
    for attempt in ("align", "case"):
        await start(dut, clock=clock and attempt == "align")
        plant = Plant(dut, params, start_fraction=fraction, pump_works=False)
        plant.start()
        await write(dut, BANK, code)
        await write(dut, CTRL, ENABLE | OVERRIDE)
        assert await run_until(dut, plant, lambda p: LOCKING in p.state, 1000), "HOLD was never released"
        if attempt == "align":
            await cycles(4)
            plant.stop()
            _, error = release_error(plant)
            fraction = ((error - entry) / base.ref_period_s) % 1.0
    first, error = release_error(plant)
    assert abs(error - entry) < 0.05e-9, f"FB - REF at the release is {error * 1e9:.3f} ns, not {entry * 1e9:.3f}"
    await cycles(length)
    plant.stop()
    errors = np.array(plant.errors[first:], dtype=float)
    inside = np.isfinite(errors) & (errors >= window[0]) & (errors <= window[1])
    crossing = (window[1] - window[0]) / abs(drift)
    status = await read(dut, STATUS)
    log(dut, f"code {code} at {ppm:+.1f} ppm: FB - REF from {errors[0] * 1e9:+.3f} ns at the release, "
             f"longest run inside the PHASE_OK window {longest_run(inside)} cycles of {crossing:.0f} to cross it, "
             f"lock count {lock_cycles()}, status {status:#04x}")
    assert longest_run(inside) >= 0.95 * crossing, f"at {ppm:+.1f} ppm the phase never crossed the window"
    assert not any(plant.lock[first:]), f"lock declared at {ppm:+.1f} ppm with the pump disabled"
    assert status & LOSS_OF_LOCK, f"loss of lock was not raised at {ppm:+.1f} ppm"
    return longest_run(inside)


@cocotb.test()
async def pump_disabled_near_target(dut):
    """The pump disabled on an override code 100 ppm above, then below, 2.40 GHz, its phase crossing
    the whole PHASE_OK window in the first lock attempt: lock never declared."""
    base = load_parameters()
    for ppm in (100.0, -100.0):
        await free_running(dut, base, ppm, 2400, clock=ppm > 0)


@cocotb.test()
async def pump_disabled_beyond_count(dut):
    """The pump disabled 5% beyond the error that the lock count rejects, both ways: lock never declared.

    The phase of a free-running loop crosses the PHASE_OK window in width / (T x error) cycles,
    so the count rejects every error above width / (T x count).
    """
    base = load_parameters()
    window = base.phase_ok_window_s
    rejected = (window[1] - window[0]) / (base.ref_period_s * lock_cycles()) * 1e6
    log(dut, f"window {window[0] * 1e9:+.3f} to {window[1] * 1e9:+.3f} ns, the count of {lock_cycles()} "
             f"rejects errors above {rejected:.1f} ppm")
    for ppm in (1.05 * rejected, -1.05 * rejected):
        longest = await free_running(dut, base, ppm, 2400, clock=ppm > 0)
        assert longest < lock_cycles()


@cocotb.test()
async def hop_in_first_attempt(dut):
    """A hop to 2.48 GHz during the first lock attempt with the pump disabled: lock never declared.

    After the hop the oscillator free-runs off 2.48 GHz by as much as makes its phase cross the
    PHASE_OK window in 1.5 times the hop count, so a short count would accept it. The error also
    wraps once in under 1,800 cycles, so the phase crosses the window within the attempt.
    """
    await start(dut)
    base = load_parameters()
    window = base.phase_ok_window_s
    drift = (window[1] - window[0]) / (1.5 * HOP_LOCK_CYCLES)
    assert base.ref_period_s / drift < 1800, "the window is too narrow for the phase to wrap within the attempt"
    params = Adjusted(base.base)
    plant = Plant(dut, params, pump_works=False)

    # Move the oscillator when the ratio turns from 30 to 31 in the attempt
    def hop_offset(p):
        locking = p.state[-1] in (LOCKING, LOCKED)
        p.armed = p.armed or (locking and p.ratio[-1] == 30 - 16)
        if p.armed and p.ratio[-1] == 31 - 16 and not p.hopped:
            p.hopped = len(p.ratio)
            target = 31 / p.params.ref_period_s * (1 + drift / p.params.ref_period_s)
            p.params.offset_hz += target - p.params.frequency_hz(p.bank[-1], p.vctrl[-1])

    plant.hopped = 0
    plant.armed = False
    plant.on_cycle = hop_offset
    plant.start()
    assert await run_until(dut, plant, lambda p: LOCKING in p.state, 8000, chunk=10), "the search did not end"
    await cycles(100)
    await write(dut, CTRL, ENABLE | CHANNEL)
    await cycles(2048)
    plant.stop()
    assert plant.hopped, "the hop did not load the other ratio"
    errors = np.array(plant.errors[plant.hopped:], dtype=float)
    inside = np.isfinite(errors) & (errors >= window[0]) & (errors <= window[1])
    status = await read(dut, STATUS)
    log(dut, f"hop {(plant.hopped - plant.state.index(LOCKING)) * base.ref_period_s * 1e6:.2f} us into the first "
             f"attempt, FB free-running {drift / base.ref_period_s * 1e6:.0f} ppm off 2.48 GHz, longest run inside "
             f"the PHASE_OK window {longest_run(inside)} cycles, status {status:#04x}")
    assert longest_run(inside) > HOP_LOCK_CYCLES, "the phase never held PHASE_OK for the hop count, so the case tests nothing"
    assert not any(plant.lock[plant.hopped:]), "a hop in the first lock attempt got the short count"


@cocotb.test()
async def phase_ok_stuck(dut):
    """PHASE_OK stuck ok and the pump disabled: the FB count catches the slipping loop."""
    await start(dut)
    params = load_parameters()
    plant = Plant(dut, params, pump_works=False, phase_ok_stuck=1)
    plant.start()
    locked = await run_until(dut, plant, lambda p: LOCKED in p.state, 8000)
    assert locked, f"no lock with PHASE_OK stuck ok, state {STATES[plant.state[-1]]}"
    declared = plant.state.index(LOCKED)
    lost = await run_until(dut, plant, lambda p: p.state[-1] != LOCKED, 6000)
    assert lost, "no loss of lock while FB slipped"
    index = next(k for k in range(declared, len(plant.state)) if plant.state[k] != LOCKED)
    period = params.ref_period_s
    edges = np.array(plant.fb_edges)
    counted = np.sum((edges >= declared * period) & (edges < index * period))
    slip = counted - (index - declared)
    status = await read(dut, STATUS)
    log(dut, f"loss of lock {index - declared} cycles after lock, FB count {counted} against "
             f"{index - declared} REF cycles, status {status:#04x}")
    assert status & LOSS_OF_LOCK
    assert 1 <= abs(slip) <= 3, f"loss of lock after a slip of {slip} FB cycles, not about 2"


@cocotb.test()
async def drift_to_rail(dut):
    """A locked loop drifting 2 MHz a microsecond: loss of lock at the rail, then a new search."""
    released = await start(dut)
    params = load_parameters()
    plant = Plant(dut, params)
    plant.start()
    await cold_lock(dut, plant, 0, released)
    await write(dut, STATUS, LOSS_OF_LOCK)
    begin = len(plant.state)
    rate = 2e6 / 1e-6 * params.ref_period_s

    def drift(p):
        if p.state and p.state[-1] == LOCKED:
            p.params.offset_hz += rate

    plant.on_cycle = drift
    lost = await run_until(dut, plant, lambda p: p.state[-1] != LOCKED, 6000)
    plant.on_cycle = None
    assert lost, "no loss of lock after the drift"
    index = next(k for k in range(begin, len(plant.state)) if plant.state[k] != LOCKED)
    volts = plant.vctrl[index - 1]
    status = await read(dut, STATUS)
    log(dut, f"loss of lock {(index - begin) * params.ref_period_s * 1e6:.2f} us into the drift, "
             f"{params.offset_hz / 1e6:.1f} MHz, VCTRL {volts:.3f} V, state {STATES[plant.state[-1]]}")
    assert status & LOSS_OF_LOCK and not status & LOCK, f"status {status:#04x}"
    assert volts < 0.1 or volts > params.vdd - 0.1, "loss of lock raised away from the rail"
    await cycles(20)
    assert any(state in SEARCH_STATES for state in plant.state[index:]), "no new search started"

    # Clear the sticky flag by writing 1
    await write(dut, STATUS, LOSS_OF_LOCK)
    assert not await read(dut, STATUS) & LOSS_OF_LOCK


@cocotb.test()
async def search_spread(dut):
    """Fixed-seed searches over start phases and bank spreads: none more than one code off."""
    base = load_parameters()
    misses = []
    farther = []
    searches = 0
    for seed in range(6):
        params, fraction = spread(base, seed)
        await start(dut, clock=seed == 0)
        plant = Plant(dut, params, start_fraction=fraction)
        plant.start()
        done = await run_until(dut, plant, lambda p: p.state[-1] in (LOCKING, FAIL), 8000)
        plant.stop()
        assert done, f"seed {seed}: the search did not end"
        for divide, address in ((30, CODE0), (31, CODE1)):
            code = await read(dut, address)
            best = nearest_code(params, divide)
            searches += 1
            if abs(code - best) > 1:
                misses.append((seed, divide, code, best))
                log(dut, f"seed {seed}, N {divide}: code {code}, nearest {best}, start at {fraction:.3f} "
                         f"of an FB period")
            try:
                check_search(params, plant, divide, code)
            except AssertionError as error:
                farther.append(str(error))
                log(dut, f"seed {seed}, {error}")
    log(dut, f"{len(misses)} of {searches} searches ended more than one code off, {len(farther)} kept a "
             f"code over two counts farther than a visited one")
    assert not misses and not farther


async def search_channel0(dut, params, recovery, clock):
    """One search from reset on a fresh copy of params; returns the plant and the stored CODE0."""
    await start(dut, clock=clock)
    plant = Plant(dut, Adjusted(params.base, params.scale))
    plant.params.offset_hz = params.offset_hz
    if recovery is not None:
        plant.carry_recovery(recovery)
    plant.start()
    done = await run_until(dut, plant, lambda p: p.state[-1] in (LOCKING, FAIL), 8000)
    plant.stop()
    assert done, f"the search did not end, state {STATES[plant.state[-1]]}"
    return plant, await read(dut, CODE0)


@cocotb.test()
async def vvar_recovery_at_search(dut):
    """VVAR still returning through its filter in the first window: the code stored with VVAR settled."""
    params = load_parameters()
    period = params.ref_period_s

    # 2.40 GHz half a step above code 16, midway to code 15, where the first decision is closest
    fast, slow = params.frequency_hz(15, params.vhold), params.frequency_hz(16, params.vhold)
    params.offset_hz = 30 / period - (fast + slow) / 2
    step_counts = (fast - slow) / count_hz(params, 30)

    # Search settled, with the held design's recovery and with the unheld design's
    _, settled = await search_channel0(dut, params, None, clock=True)
    held = VvarRecovery(VVAR_LOW_V, VVAR_UNHELD_V, VVAR_HZ_PER_V, VVAR_TIME_CONSTANT_S)
    plant, code = await search_channel0(dut, params, held, clock=False)
    unheld = VvarRecovery(VVAR_UNHELD_V, VVAR_UNHELD_V, VVAR_HZ_PER_V, VVAR_TIME_CONSTANT_S)
    _, unheld_code = await search_channel0(dut, params, unheld, clock=False)

    first = VVAR_HZ_PER_V * VVAR_LOW_V / count_hz(params, 30)
    log(dut, f"step of {step_counts:.2f} counts; code {settled} settled, {code} with VVAR {VVAR_LOW_V * 1e3:.1f} mV "
             f"low ({first:+.2f} counts at the first window), {unheld_code} with VVAR {VVAR_UNHELD_V:.2f} V low "
             f"as without the held bypass")
    check_bypass(plant)
    assert held.held and held.opened is not None, "the recovery did not see the bypass held through the start"
    assert code == settled, f"code {code} stored with VVAR recovering, {settled} with VVAR settled"

