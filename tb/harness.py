import heapq
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.plant import Plant, PlantParams

REF_PS = 3200
HALF_PS = REF_PS // 2
DIV_HIGH_PS = 400          # div pulse width, shorter than the fastest band's period at modulus 26
SIGN_DELAY_PS = 500        # sampler's latched sign after REF rises, unless a case sets its own
FRAC_ONE = 1 << 24
GAIN_ONE = 1 << 6

CONTROLS = ("band", "range", "icp", "p", "code", "trim")
FLAGS = ("cp_en", "vhold", "hold_hi", "hold_lo", "fast")
OUTPUTS = CONTROLS + FLAGS + ("lock", "lol", "range_err", "search_err")

# REGISTER MAP (byte addresses)
CONTROL, FREQUENCY, DEPTH, RATE, MU, BAND, ICP, GAIN, TRIM, STATUS, LOOP, COUNTS, CHOSEN = (
    4 * index for index in range(13))
SSC_ENABLE, BYPASS, BAND_OVERRIDE, ICP_OVERRIDE, GAIN_OVERRIDE, TRIM_OVERRIDE = (1 << bit for bit in range(6))
RESTART = 1 << 8

# Sequencer states as the STATUS register reports them
STATES = ("bias", "release", "settle", "count", "calibrate", "close", "frequency", "track", "locked", "fail")


def value(signal):
    """Integer value of a signal, or None while any bit is unknown."""
    raw = signal.value
    return int(raw) if raw.is_resolvable else None


def figures_path():
    return Path(os.environ.get("LOGIC_OUT", ".")) / "figures.json"


def record_figure(name, number):
    path = figures_path()
    data = json.loads(path.read_text()) if path.exists() else {}
    data[name] = number
    path.write_text(json.dumps(data, indent=1) + "\n")


class SteppedPlant(Plant):
    """The model's plant, with one guard: a divider threshold that the VCO
    phase has already passed (a lower modulus arriving late in a slow cycle,
    or the noise step at the end of a call) is crossed at once without pulling
    the phase back to it, where the plant as landed stops on its own check."""

    def _segment(self, start, stop, controls, current, threshold):
        if self.phase >= threshold:
            return start, True
        return super()._segment(start, stop, controls, current, threshold)


class Harness:
    """The logic around the sampled plant: REF from a clock, div as edges at
    the plant's times, sign from the plant a fixed delay after REF rises."""

    def __init__(self, dut, params=None, seed=0, sign_delay_ps=SIGN_DELAY_PS):
        self.dut = dut
        self.params = PlantParams.typical() if params is None else params
        self.plant = SteppedPlant(self.params, seed=seed)
        self.sign_delay_ps = sign_delay_ps
        self.events = []            # (time ps, order, signal, value)
        self.order = 0
        self.cycle = 0
        self.released_ps = None
        self.div_times = []         # ps, every div rising edge driven
        self.drop_every = None      # drop one div edge in this many REF cycles, after `drop_after`
        self.drop_after = None
        self.dropped = 0
        self.last = {}
        self.watch = []             # callables run once a cycle with the outputs
        self.history = []

    # START
    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.sign.value = 0
        dut.div.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.pwrite.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        Clock(dut.ref, REF_PS, unit="ps").start(start_high=True)
        self.loop = cocotb.start_soon(self._run())
        for _ in range(reset_cycles):
            await FallingEdge(dut.ref)
        await Timer(HALF_PS // 4, unit="ps")
        dut.rst_n.value = 1
        self.released_ps = get_sim_time("ps")

    # APB
    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.ref)
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.pwrite.value = 1
        dut.psel.value = 1
        dut.penable.value = 0
        await RisingEdge(dut.ref)
        dut.penable.value = 1
        await RisingEdge(dut.ref)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.ref)
        dut.paddr.value = address
        dut.pwrite.value = 0
        dut.psel.value = 1
        dut.penable.value = 0
        await RisingEdge(dut.ref)
        dut.penable.value = 1
        await ReadOnly()
        data = value(dut.prdata)
        await RisingEdge(dut.ref)
        dut.psel.value = 0
        dut.penable.value = 0
        return data

    # PLANT LOOP
    def _push(self, time_ps, signal, level):
        self.order += 1
        heapq.heappush(self.events, (time_ps, self.order, signal, level))

    async def _run(self):
        dut = self.dut
        handles = [(name, getattr(dut, name)) for name in OUTPUTS]
        sign_driven = None
        while True:
            await FallingEdge(dut.ref)
            await ReadOnly()
            falling_ps = get_sim_time("ps")
            outputs = {name: value(handle) for name, handle in handles}
            self.last = outputs
            for check in self.watch:
                check(self, outputs)

            controls = {name: outputs[name] for name in CONTROLS}
            controls.update({name: outputs[name] for name in FLAGS})
            unknown = [name for name, level in controls.items() if level is None]
            if unknown:
                raise AssertionError(f"cycle {self.cycle}: unknown outputs to the plant {unknown}")
            self.history.append(controls)
            try:
                out = self.plant.step(controls)
            except ArithmeticError as error:
                (Path(os.environ.get("LOGIC_OUT", ".")) / "controls.json").write_text(json.dumps(self.history))
                raise AssertionError(f"cycle {self.cycle}: plant stopped ({error}) with controls {controls}, "
                                     f"vctrl {self.plant.filter.vctrl:.4f} V, bias {self.plant.bias:.4f}") from None
            self.out = out

            rising_ps = falling_ps - HALF_PS
            for edge in out.div_edges:
                if self._drop():
                    continue
                at = rising_ps + round(edge * 1e12)
                self._push(at, dut.div, 1)
                self._push(at + DIV_HIGH_PS, dut.div, 0)
                self.div_times.append(at)
            # The sampler holds its decision, so only a change needs an event.
            if int(out.sign) != sign_driven:
                sign_driven = int(out.sign)
                self._push(rising_ps + REF_PS + self.sign_delay_ps, dut.sign, sign_driven)
            self.cycle += 1

            # Events up to just before the next falling edge
            horizon = falling_ps + REF_PS
            now = falling_ps
            first = True
            while self.events and self.events[0][0] < horizon:
                at, _, signal, level = heapq.heappop(self.events)
                if at > now or first:
                    await Timer(max(at - now, 1), unit="ps")
                    now = get_sim_time("ps")
                    first = False
                signal.value = level

    def _drop(self):
        if self.drop_every is None or self.cycle < self.drop_after:
            return False
        due = (self.cycle - self.drop_after) // self.drop_every + 1
        if due > self.dropped:
            self.dropped += 1
            return True
        return False

    # WAITING
    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.ref)
        await ReadOnly()

    async def until(self, condition, limit):
        """Cycles until condition(outputs) holds, or None after `limit` cycles."""
        for waited in range(limit):
            await FallingEdge(self.dut.ref)
            await ReadOnly()
            if condition(self.last):
                return waited + 1
        return None

    def internal(self, name):
        return value(getattr(self.dut, name))

    def state(self):
        code = value(self.dut.sequencer.state)
        return STATES[code] if code is not None and code < len(STATES) else code

    def gain_codes(self):
        return value(self.dut.gain) / GAIN_ONE

    def now_ps(self):
        return get_sim_time("ps")

    def time_us(self):
        return (get_sim_time("ps") - self.released_ps) * 1e-6


def ideal_gain(params, fraction):
    """DTC codes a VCO period at N = 25 + a."""
    return 1 / (params.f_ref * (25 + fraction)) / params.dtc_lsb
