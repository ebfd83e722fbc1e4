import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

REF_PS = 3200
GAIN_ONE = 64
START = 112 * GAIN_ONE


async def start(dut, mu_shift=4):
    dut.reset_n.value = 0
    dut.enable.value = 0
    dut.load.value = 0
    dut.start.value = START
    dut.mu_shift.value = mu_shift
    dut.late.value = 0
    dut.residue.value = 0
    Clock(dut.clock, REF_PS, unit="ps").start(start_high=True)
    for _ in range(3):
        await FallingEdge(dut.clock)
    dut.reset_n.value = 1
    await FallingEdge(dut.clock)
    dut.load.value = 1
    await FallingEdge(dut.clock)
    dut.load.value = 0
    dut.enable.value = 1


async def run(dut, true_gain, cycles, flips=0.0, seed=1):
    """Synthetic signs of a DTC whose ideal gain is `true_gain`: an edge is late
    when (g - ideal)(r - 1/2) > 0, with a share of signs drawn at random."""
    rng = random.Random(seed)
    flags = 0
    gains = []
    for _ in range(cycles):
        residue = rng.randrange(1 << 24)
        gain = int(dut.gain.value) / GAIN_ONE
        late = (gain - true_gain) * (residue / 2**24 - 0.5) > 0
        if rng.random() < flips:
            late = rng.random() < 0.5
        dut.residue.value = residue
        dut.late.value = int(late)
        await RisingEdge(dut.clock)
        await ReadOnly()
        flags += int(dut.range_flag.value)
        gains.append(int(dut.gain.value) / GAIN_ONE)
        await FallingEdge(dut.clock)
    return gains, flags


@cocotb.test()
@cocotb.parametrize(true_gain=[150.0, 80.0])
async def converges_both_ways(dut, true_gain):
    await start(dut)
    gains, flags = await run(dut, true_gain, 2000)
    assert abs(gains[-1] - true_gain) <= 1, f"g {gains[-1]:.2f}, ideal {true_gain}"
    assert flags == 0


@cocotb.test()
async def step_is_mu(dut):
    """One late sign with r above one half lowers g by exactly mu = 2^-4 code."""
    await start(dut)
    dut.residue.value = 3 << 22
    dut.late.value = 1
    await RisingEdge(dut.clock)
    await ReadOnly()
    assert int(dut.gain.value) == START - GAIN_ONE // 16, f"gain word {int(dut.gain.value)}"


@cocotb.test()
async def range_flag_with_flips(dut):
    """Ideal gain beyond full scale, 10 % of signs random: the leaky count still flags within 3 000 cycles."""
    await start(dut)
    gains, flags = await run(dut, 300.0, 3000, flips=0.10)
    assert gains[-1] > 255, f"g stopped at {gains[-1]:.2f}"
    assert flags >= 1, "range flag never raised"


@cocotb.test()
async def no_flag_below_full_scale(dut):
    await start(dut)
    gains, flags = await run(dut, 250.0, 4000, flips=0.10)
    assert flags == 0, f"range flag raised at g {gains[-1]:.2f}"
