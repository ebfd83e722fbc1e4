import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer, RisingEdge

REF_PS = 3200


async def start(dut):
    dut.reset_n.value = 0
    dut.enable.value = 0
    dut.load.value = 0
    dut.late.value = 0
    Clock(dut.clock, REF_PS, unit="ps").start(start_high=True)
    for _ in range(3):
        await FallingEdge(dut.clock)
    dut.reset_n.value = 1
    dut.enable.value = 1


async def signs(dut, pattern, cycles):
    for cycle in range(cycles):
        dut.late.value = pattern[cycle % len(pattern)]
        await RisingEdge(dut.clock)
        await FallingEdge(dut.clock)
    await ReadOnly()
    trim = int(dut.trim.value)
    await Timer(1, unit="ps")
    return trim


@cocotb.test()
async def late_raises_early_lowers(dut):
    """A pinned sign slews one code in 8 cycles towards balance; a balanced sign holds."""
    await start(dut)
    assert await signs(dut, [1], 80) == 32 + 10
    assert await signs(dut, [0], 160) == 32 + 10 - 20
    held = await signs(dut, [1, 0], 400)
    assert held == 22, f"balanced signs moved the trim to {held}"
    assert await signs(dut, [0], 8 * 40) == 0, "trim did not stop at code 0"
