import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

REF_PS = 3200
WINDOW = 512
LONG_WINDOW = 1792


async def counts(dut, div_ps, windows, start_ps=0):
    dut.reset_n.value = 0
    dut.restart.value = 0
    dut.long_window.value = 0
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


async def restarted_window(dut, long_window):
    """Cycles from a restart to its window's count, and the count, with div at 3 ns."""
    div_ps = 3000
    dut.reset_n.value = 0
    dut.restart.value = 0
    dut.long_window.value = 0
    Clock(dut.clock, REF_PS, unit="ps").start(start_high=True)
    Clock(dut.div, div_ps, unit="ps").start()
    await Timer(5 * REF_PS, unit="ps")
    await FallingEdge(dut.clock)
    dut.reset_n.value = 1
    for _ in range(100):
        await RisingEdge(dut.clock)
    await FallingEdge(dut.clock)
    dut.restart.value = 1
    dut.long_window.value = long_window
    await FallingEdge(dut.clock)
    dut.restart.value = 0
    dut.long_window.value = 0
    lengths = []
    cycles = 0
    while len(lengths) < 2:
        await FallingEdge(dut.clock)
        cycles += 1
        if int(dut.done.value):
            lengths.append((cycles, int(dut.count.value)))
            cycles = 0
    return div_ps, lengths


@cocotb.test()
@cocotb.parametrize(long_window=[0, 1])
async def restart_aligns(dut, long_window):
    """A restart opens a full window from that edge, of the length it asks, and the next keeps it."""
    div_ps, lengths = await restarted_window(dut, long_window)
    window = LONG_WINDOW if long_window else WINDOW
    assert [cycles for cycles, _ in lengths] == [window, window], f"windows after restart took {lengths}"
    expected = window * REF_PS / div_ps
    wrong = [count for _, count in lengths if abs(count - expected) > 1]
    assert not wrong, f"counts {lengths}, expected {expected:.1f} within 1"
