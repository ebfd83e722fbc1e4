import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

REF_PS = 3200
WINDOW = 512


async def counts(dut, div_ps, windows, start_ps=0):
    dut.reset_n.value = 0
    dut.restart.value = 0
    dut.div.value = 0
    Clock(dut.clock, REF_PS, unit="ps").start(start_high=True)
    await Timer(start_ps + 7, unit="ps")
    if div_ps:
        Clock(dut.div, div_ps, unit="ps").start()
    await Timer(5 * REF_PS, unit="ps")
    await FallingEdge(dut.clock)
    dut.reset_n.value = 1
    for _ in range(8):
        await RisingEdge(dut.clock)
    seen = []
    while len(seen) < windows:
        await FallingEdge(dut.clock)
        if int(dut.done.value):
            seen.append(int(dut.count.value))
    return seen


# KNOWN FREQUENCIES
# A window of 512 REF cycles holds 512 f_div / f_ref edges; the first window
# starts at an arbitrary phase, so only the ones after it are judged.
@cocotb.test()
@cocotb.parametrize(ratio=[0.97, 0.985, 1.0, 1.015, 1.5, 0.25], start_ps=[0, 1234])
async def known_frequency(dut, ratio, start_ps):
    div_ps = 2 * round(REF_PS / ratio / 2)
    seen = await counts(dut, div_ps, 5, start_ps)
    expected = WINDOW * REF_PS / div_ps
    wrong = [count for count in seen[1:] if abs(count - expected) > 1]
    assert not wrong, f"div at {ratio} x f_ref: counts {seen}, expected {expected:.2f} within 1"
    mean = sum(seen[1:]) / len(seen[1:])
    assert abs(mean - expected) <= 0.5, f"mean count {mean:.2f}, expected {expected:.2f}"


@cocotb.test()
async def no_div(dut):
    seen = await counts(dut, None, 3)
    assert seen == [0, 0, 0], f"counts with div stopped: {seen}"


@cocotb.test()
async def restart_aligns(dut):
    """A restart opens a full window from that edge."""
    div_ps = 3000
    dut.reset_n.value = 0
    dut.restart.value = 0
    Clock(dut.clock, REF_PS, unit="ps").start(start_high=True)
    Clock(dut.div, div_ps, unit="ps").start()
    await Timer(5 * REF_PS, unit="ps")
    await FallingEdge(dut.clock)
    dut.reset_n.value = 1
    for _ in range(100):
        await RisingEdge(dut.clock)
    await FallingEdge(dut.clock)
    dut.restart.value = 1
    await FallingEdge(dut.clock)
    dut.restart.value = 0
    cycles = 0
    while True:
        await FallingEdge(dut.clock)
        cycles += 1
        if int(dut.done.value):
            break
    assert cycles == WINDOW, f"first window after restart took {cycles} cycles"
    expected = WINDOW * REF_PS / div_ps
    assert abs(int(dut.count.value) - expected) <= 1, f"count {int(dut.count.value)}, expected {expected:.1f}"
