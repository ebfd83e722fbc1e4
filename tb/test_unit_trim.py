import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer, RisingEdge

REF_PS = 3200


async def start(dut):
    dut.reset_n.value = 0
    dut.enable.value = 0
    dut.load.value = 0
    dut.late.value = 0
    dut.upper.value = 0
    Clock(dut.clock, REF_PS, unit="ps").start(start_high=True)
    for _ in range(3):
        await FallingEdge(dut.clock)
    dut.reset_n.value = 1
    dut.enable.value = 1


async def signs(dut, pattern, cycles):
    """Drives (late, upper) pairs from `pattern` in turn; returns the trim after `cycles`."""
    for cycle in range(cycles):
        late, upper = pattern[cycle % len(pattern)]
        dut.late.value = late
        dut.upper.value = upper
        await RisingEdge(dut.clock)
        await FallingEdge(dut.clock)
    await ReadOnly()
    trim = int(dut.trim.value)
    await Timer(1, unit="ps")
    return trim


@cocotb.test()
async def common_sign_slews(dut):
    """A sign pinned in both halves slews one code in 16 cycles either way and stops at the end."""
    await start(dut)
    assert await signs(dut, [(1, 0), (1, 1)], 160) == 32 + 10
    assert await signs(dut, [(0, 1), (0, 0)], 320) == 32 + 10 - 20
    assert await signs(dut, [(0, 0), (0, 1)], 16 * 30) == 0, "trim did not stop at code 0"


@cocotb.test()
@cocotb.parametrize(upper_late=[1, 0])
async def gradient_moves_nothing(dut, upper_late):
    """Halves leaning opposite ways, a DTC gain error, leave the trim, in either order and in blocks of 32."""
    await start(dut)
    mixed = [(upper_late, 1), (1 - upper_late, 0)]
    blocks = [(1 - upper_late, 0)] * 32 + [(upper_late, 1)] * 32
    assert await signs(dut, mixed, 640) == 32
    assert await signs(dut, blocks, 640) == 32


@cocotb.test()
async def balanced_holds(dut):
    await start(dut)
    held = await signs(dut, [(1, 0), (0, 1), (0, 0), (1, 1)], 640)
    assert held == 32, f"balanced signs moved the trim to {held}"
