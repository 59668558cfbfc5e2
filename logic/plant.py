"""Loop model as the plant of the control logic."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.loop import Loop  # noqa: E402
from model.parameters import Parameters  # noqa: E402

import cocotb  # noqa: E402
from cocotb.clock import Clock  # noqa: E402
from cocotb.simtime import get_sim_time  # noqa: E402
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer  # noqa: E402

DESIGN = ROOT / "logic" / "kelso_ctrl.sv"
REF_PERIOD_PS = 12500
RATIO_OFFSET = 16
# The detector samples UP and DN about 1.05 ns after the edges at typ, so PHASE_OK changes then.
PHASE_OK_DELAY_PS = 1100
FB_DUTY = 0.45

STATES = {0: "off", 1: "bias", 2: "start", 3: "handover", 4: "release", 5: "settle", 6: "count",
          7: "locking", 8: "locked", 9: "fail"}
SEARCH_STATES = (5, 6)
BYPASS_STATES = (1, 2, 3, 4)


def load_parameters():
    path = os.environ.get("KELSO_FIT")
    if not path:
        raise RuntimeError("KELSO_FIT names no fit")
    params = Parameters.from_json(path)
    if params.phase_ok_window_s is None:
        raise RuntimeError(f"{path} holds no PHASE_OK window, which the lock detector needs")
    return Adjusted(params)


def lock_cycles(design=DESIGN):
    """LOCK_CYCLES as kelso_ctrl.sv declares it."""
    found = re.findall(r"^\s*localparam\s+int\s+LOCK_CYCLES\s*=\s*(\d+)\s*;", Path(design).read_text(), re.M)
    if len(found) != 1:
        raise RuntimeError(f"{design} declares LOCK_CYCLES {len(found)} times, not once")
    return int(found[0])


def record(name, value):
    """Add a figure to the results file that the bench script reads."""
    path = os.environ.get("KELSO_RESULTS")
    if not path:
        return
    path = Path(path)
    data = json.loads(path.read_text()) if path.exists() else {}
    data[name] = value
    path.write_text(json.dumps(data, indent=1) + "\n")


class Adjusted:
    """A fit whose tuning curves are scaled per code and shifted by a common offset."""

    def __init__(self, base, scale=None):
        self.base = base
        self.scale = scale if scale is not None else np.ones(32)
        self.offset_hz = 0.0
        self.known = {}

    def __getattr__(self, name):
        return getattr(self.base, name)

    def frequency_hz(self, code, vctrl):
        # Keep scalar points, since the model asks for the same one every period while HOLD is on
        if np.ndim(vctrl) == 0:
            key = (int(code), float(vctrl), self.offset_hz)
            if key not in self.known:
                if len(self.known) > 4096:
                    self.known.clear()
                self.known[key] = self.base.frequency_hz(code, vctrl) * self.scale[int(code)] + self.offset_hz
            return self.known[key]
        return self.base.frequency_hz(code, vctrl) * self.scale[int(code)] + self.offset_hz

    def kvco_hz_per_v(self, code, vctrl):
        return self.base.kvco_hz_per_v(code, vctrl) * self.scale[int(code)]


def nearest_code(params, divide):
    target = divide / params.ref_period_s
    return int(np.argmin([abs(params.frequency_hz(code, params.vhold) - target) for code in range(32)]))


def shifted_to_code_zero(params, divide, steps):
    """A copy of the fit moved so that code 0 at VHOLD lies steps of its own step above N / T.

    Returns the moved fit and the step between codes 0 and 1 at VHOLD in Hz.
    """
    moved = Adjusted(params.base, params.scale)
    step = moved.frequency_hz(0, moved.vhold) - moved.frequency_hz(1, moved.vhold)
    if step <= 0:
        raise ValueError("code 0 does not run faster than code 1 at VHOLD")
    moved.offset_hz = divide / moved.ref_period_s + steps * step - moved.frequency_hz(0, moved.vhold)
    return moved, step


class VvarRecovery:
    """VVAR's recovery after the class-B start, as a frequency offset from the first window on.

    VVAR lies low_v below its settled value when the search's first window opens, or unheld_v
    when the bypass was not held through the start, and returns through its filter with
    time_constant_s. VVAR low by a volt makes the oscillator hz_per_v faster.
    """

    def __init__(self, low_v, unheld_v, hz_per_v, time_constant_s):
        if hz_per_v <= 0 or time_constant_s <= 0:
            raise ValueError("the gain and the time constant must be positive")
        self.low_v = low_v
        self.unheld_v = unheld_v
        self.hz_per_v = hz_per_v
        self.time_constant_s = time_constant_s
        self.held = True
        self.departure_v = None
        self.opened = None

    def offset_hz(self, previous, state, bypass, cycle, period):
        """Frequency offset for one REF cycle, from the states of this cycle and the one before
        and the port, which follows the state before."""
        if state in BYPASS_STATES and self.opened is not None:
            self.held, self.departure_v, self.opened = True, None, None
        if previous in BYPASS_STATES and not bypass:
            self.held = False
        if state == 6 and self.opened is None:
            self.opened = cycle
            self.departure_v = self.low_v if self.held else self.unheld_v
        if self.opened is None:
            return 0.0
        return self.hz_per_v * self.departure_v * np.exp(-(cycle - self.opened) * period / self.time_constant_s)


class Plant:
    """Steps the loop model once a REF cycle and drives FB and PHASE_OK."""

    def __init__(self, dut, params, start_fraction=0.0, pump_works=True, oscillates=True, phase_ok_stuck=None):
        self.dut = dut
        self.params = params
        self.pump_works = pump_works
        self.oscillates = oscillates
        self.phase_ok_stuck = phase_ok_stuck
        self.on_cycle = None
        self.start_fraction = start_fraction
        vhold = params.vhold
        self.loop = Loop(params, 30, 16, vhold, vhold)
        self.loop.running = False
        self.loop.fb_queue.clear()
        self.cycle = 0
        self.events = []
        self.fb_edges = []
        self.lock = []
        self.state = []
        self.vctrl = []
        self.ratio = []
        self.bank = []
        self.bypass = []
        self.bypass_errors = []
        self.recovery = None
        self.errors = []
        self.task = None
        self.first_edge_ps = None
        self.phase_ok = 0

    def carry_recovery(self, recovery):
        """Add VVAR's recovery to the fit's own offset from the next cycle on."""
        self.recovery = recovery
        self.base_offset_hz = self.params.offset_hz

    def start(self):
        self.task = cocotb.start_soon(self._run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def _run(self):
        dut = self.dut
        period = self.params.ref_period_s
        while True:
            await RisingEdge(dut.ref_clock)
            await ReadOnly()
            now = int(get_sim_time("ps"))
            if self.first_edge_ps is None:
                self.first_edge_ps = now

            # Read the controls set at this edge
            bank = int(dut.bank.value)
            ratio = int(dut.ratio.value)
            running = bool(dut.bias_enable.value) and (bool(dut.classb_enable.value) or bool(dut.classc_enable.value))
            running = running and self.oscillates
            pump = bool(dut.pump_enable.value) and self.pump_works
            hold = bool(dut.hold.value)
            bypass = bool(dut.vvar_bypass.value)

            # The port follows the state of the cycle before, like every output
            if self.state and bypass != (self.state[-1] in BYPASS_STATES):
                self.bypass_errors.append((self.cycle, STATES.get(self.state[-1], "unknown"), bypass))
            self.bypass.append(bypass)
            self.lock.append(bool(dut.lock.value))
            self.state.append(int(dut.state.value))
            self.bank.append(bank)
            self.ratio.append(ratio)

            # Start the oscillator part of the way into its first FB period
            divide = ratio + RATIO_OFFSET
            if running and not self.loop.running:
                self.loop.running = True
                self.loop.count = float(divide)
                self.loop.phase = self.start_fraction * divide

            # Step the model one period
            if self.on_cycle is not None:
                self.on_cycle(self)
            if self.recovery is not None:
                previous = self.state[-2] if len(self.state) > 1 else 0
                self.params.offset_hz = self.base_offset_hz + self.recovery.offset_hz(
                    previous, self.state[-1], bypass, self.cycle, period)
            result = self.loop.advance(bank, divide, running=running, pump_enable=pump, hold=hold)
            self.vctrl.append(result.vctrl)
            self.errors.append(result.error_s)
            start = self.cycle * period
            self.cycle += 1
            width_ps = None
            if result.frequency_hz > 0:
                width_ps = max(1, int(FB_DUTY * divide / result.frequency_hz * 1e12))
            for edge in result.fb_edges:
                self.fb_edges.append(start + edge)
                rise = now + max(1, int(round(edge * 1e12)))
                self.events.append((rise, "fb", 1))
                self.events.append((rise + width_ps, "fb", 0))
            phase_ok = int(bool(result.phase_ok) if self.phase_ok_stuck is None else self.phase_ok_stuck)
            if phase_ok != self.phase_ok:
                self.phase_ok = phase_ok
                self.events.append((now + PHASE_OK_DELAY_PS, "phase_ok", phase_ok))
            self.events.sort()

            # Drive the events of this period
            until = now + REF_PERIOD_PS
            clock = now
            while self.events and self.events[0][0] < until:
                time, name, value = self.events.pop(0)
                if time > clock:
                    await Timer(time - clock, "ps")
                    clock = time
                elif clock == now:
                    await Timer(1, "ps")
                    clock += 1
                getattr(dut, name).value = value


# APB register port
CTRL, N0, N1, BANK, CODE0, CODE1, STATUS = range(7)
ENABLE, CHANNEL, RECALIBRATE, OVERRIDE, AUTO_RECALIBRATE = (1 << bit for bit in range(5))
LOCK, LOSS_OF_LOCK, CAL_DONE, CAL_FAIL = (1 << bit for bit in range(4))


async def apb(dut, address, data=None, wait_limit=8):
    """One APB transfer; returns (read data, PSLVERR, wait states).

    The signals are driven and sampled on falling edges of REF, half a cycle from the rising
    edges that the logic samples.
    """
    await FallingEdge(dut.ref_clock)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = int(data is not None)
    dut.paddr.value = address
    dut.pwdata.value = 0 if data is None else data
    await FallingEdge(dut.ref_clock)
    dut.penable.value = 1

    # Wait while PREADY is low
    waits = 0
    while not int(dut.pready.value):
        waits += 1
        if waits > wait_limit:
            raise AssertionError(f"PREADY stayed low for {wait_limit} cycles of a transfer to address {address}")
        await FallingEdge(dut.ref_clock)
    value, error = int(dut.prdata.value), int(dut.pslverr.value)
    await FallingEdge(dut.ref_clock)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    return value, error, waits


async def write(dut, address, data):
    _, error, _ = await apb(dut, address, data)
    return error


async def read(dut, address):
    value, error, _ = await apb(dut, address)
    if error:
        raise AssertionError(f"read of address {address} answered with PSLVERR")
    return value


async def start(dut, cycles=4, clock=True, settle=True):
    """Start REF and hold reset for a few cycles; returns the release time in ps.

    With settle, it waits out the reset synchroniser, which holds PREADY low.
    """
    for name in ("fb", "phase_ok", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    dut.reset.value = 1
    if clock:
        Clock(dut.ref_clock, REF_PERIOD_PS, unit="ps").start()
    for _ in range(cycles):
        await RisingEdge(dut.ref_clock)
    await FallingEdge(dut.ref_clock)
    dut.reset.value = 0
    released = int(get_sim_time("ps"))
    if settle:
        for _ in range(3):
            await RisingEdge(dut.ref_clock)
    return released
