import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer

REF_PS = 3200
TOP = 0x99999A
DEPTH = 2147484            # 0.5 % of 8.000 GHz in LSB of the word
HALF = 5000


async def start(dut, depth=DEPTH, half=HALF, word=TOP):
    dut.reset_n.value = 0
    dut.clear.value = 0
    dut.enable.value = 0
    dut.word.value = word
    dut.depth.value = depth
    dut.half_period.value = half
    Clock(dut.clock, REF_PS, unit="ps").start(start_high=True)
    for _ in range(3):
        await FallingEdge(dut.clock)
    dut.reset_n.value = 1
    await FallingEdge(dut.clock)
    dut.enable.value = 1


async def trace(dut, cycles):
    words = []
    for _ in range(cycles):
        await FallingEdge(dut.clock)
        await ReadOnly()
        words.append(int(dut.frac.value))
    await Timer(1, unit="ps")
    return words


def extremes(words):
    """Cycles of each top and each bottom after the ramp began."""
    tops = [i for i in range(1, len(words) - 1) if words[i] >= words[i - 1] and words[i] > words[i + 1]]
    bottoms = [i for i in range(1, len(words) - 1) if words[i] <= words[i - 1] and words[i] < words[i + 1]]
    return tops, bottoms


@cocotb.test()
async def end_points_and_period(dut):
    await start(dut)
    words = await trace(dut, 32 + 3 * 2 * HALF + 10)
    tops, bottoms = extremes(words)
    assert len(bottoms) == 3 and len(tops) >= 2, f"tops {tops}, bottoms {bottoms}"
    assert all(words[i] == TOP for i in tops), f"tops {[words[i] for i in tops]}"
    assert all(abs(words[i] - (TOP - DEPTH)) <= 1 for i in bottoms), f"bottoms {[words[i] for i in bottoms]}"
    assert max(words) == TOP and min(words) >= TOP - DEPTH - 1
    periods = [b - a for a, b in zip(bottoms, bottoms[1:])] + [b - a for a, b in zip(tops, tops[1:])]
    assert periods and all(period == 2 * HALF for period in periods), f"periods {periods}"
    assert all(b - a == HALF for a, b in zip(tops, bottoms)), "down ramp is not half the period"

    # Each step is depth / 5 000 = 429.5 LSB, rounded to the word
    steps = [words[i] - words[i + 1] for i in range(bottoms[0] - HALF + 1, bottoms[0] - 1)]
    assert min(steps) >= 429 and max(steps) <= 430, f"steps {min(steps)} to {max(steps)}"


@cocotb.test()
async def disable_finishes_period(dut):
    await start(dut)
    await trace(dut, 3 * HALF)
    dut.enable.value = 0
    words = await trace(dut, 2 * HALF)
    assert words[-1] == TOP and words[-HALF // 2:] == [TOP] * (HALF // 2), "did not stop at the top"
    bottom = words.index(min(words))
    rises = [b - a for a, b in zip(words[bottom:], words[bottom + 1:])]
    assert min(rises) >= 0, "went down again after the enable fell"


@cocotb.test()
async def clear_returns_at_once(dut):
    await start(dut)
    await trace(dut, HALF)
    dut.clear.value = 1
    words = await trace(dut, 3)
    assert words[-1] == TOP, f"word {words[-1]:#x} after clear"


@cocotb.test()
async def depth_limited_by_word(dut):
    """A spread deeper than the word stops at zero rather than wrapping."""
    word = 1000000
    await start(dut, depth=DEPTH, word=word)
    words = await trace(dut, 2 * HALF + 64)
    assert min(words) == 0 and max(words) == word, f"{min(words)} to {max(words)}"
